* div2 TSPC divide-by-2

.subckt div2 CK RUN Q QB VDD VSS

* invert RUN
XMN0 runb RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static signal
XMP0 runb RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges

* sample the fed-back output while CK is low
XMP1 s1 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair charges x in half a 2 GHz cycle
XMP2 x CK s1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair charges x in half a 2 GHz cycle
XMN1 x n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges x before y evaluates

* precharge y while CK is low, evaluate on the rising edge
* The series RUN pfet keeps the precharge off in reset, so the pull-down
* below can hold y low and n3 high whatever the level of CK.
XMP3 s2 runb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair precharges y in half a 2 GHz cycle
XMP4 y CK s2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair precharges y in half a 2 GHz cycle
XMN2 y x s3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ discharges y before n3 turns x off
XMN3 s3 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ discharges y before n3 turns x off
XMN4 y runb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only

* drive n3 while CK is high
XMP5 n3 y VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the output inverter and stage 1
XMN5 n3 y s4 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair matches the pfet
XMN6 s4 CK VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair matches the pfet

* buffer the outputs
XMP6 Q n3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the counter clock input and wire
XMN7 Q n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
XMP7 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, QB is lightly loaded
XMN8 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, QB is lightly loaded

* add wire loads
CW1 x VSS 0.3f $ wire, about 3 um of li1
CW2 y VSS 0.3f $ wire, about 3 um of li1
CW3 n3 VSS 0.5f $ wire, about 5 um of met1 with the feedback
CW4 CK VSS 1f $ wire, about 10 um of met1 to the four clocked gates
CW5 Q VSS 3f $ wire, about 30 um of met1 to the counter

.ends div2
