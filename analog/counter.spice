* counter loadable divide-by-M

* Static master-slave flip-flop, rising edge, asynchronous reset to Q low.
* The master is reset high through RN and the slave low through R, so the
* two latches agree in reset at either level of the clock.
.subckt counter_dffr D CKP CKN R RN Q QN VDD VSS

* pass D while the clock is low
XMN1 ma CKN D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light latch node
XMP1 ma CKP D VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x to pass a full high

* latch the master, reset high
XMP2 mb ma VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair, equal edges
XMP3 mb RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pair, equal edges
XMN2 mb ma s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMN3 s1 RN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP4 s2 mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMP5 ma CKN s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMN4 ma CKP s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMN5 s3 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* pass the master while the clock is high
XMN6 sa CKP mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light latch node
XMP6 sa CKN mb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x to pass a full high

* latch the slave, reset low
XMP7 s4 R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives the output logic
XMP8 Q sa s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair drives the output logic
XMN7 Q sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the output logic
XMN8 Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset only
XMP9 s5 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMP10 sa CKP s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMN9 sa CKN s6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XMN10 s6 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper

* invert the output
XMP11 QN Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN11 QN Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* add wire loads
CW1 mb VSS 0.3f $ wire, about 3 um of li1
CW2 Q VSS 0.5f $ wire, about 5 um of met1 to the logic

.ends counter_dffr

* AND-OR-invert, Y = not (A1 A2 + B1 B2)
.subckt counter_aoi22 A1 A2 B1 B2 Y VDD VSS
XMN1 Y A1 s1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMN2 s1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMN3 Y B1 s2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMN4 s2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP1 s3 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP2 s3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP3 Y B1 s3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP4 Y B2 s3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
.ends counter_aoi22

.subckt counter CK REF START DIVM0 DIVM1 DIVM2 FB RUN VDD VSS

* retime START on the rising edge of REF
XMP1 refn REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN1 refn REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop load
XMP2 refp refn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN2 refp refn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop load
XMP0 startn START VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN0 startn START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one reset load
* START low clears RUN at once, so no power-up state can leave the ring running
XSTART START refp refn startn START run_q run_qn VDD VSS counter_dffr

* drive RUN and the local reset
XMP3 RUN run_qn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ring, div2 and five resets
XMN3 RUN run_qn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
XMP4 reset RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five reset inputs
XMN4 reset RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges

* buffer the clock
XMP5 ckn CK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five flip-flops, keeps div2 load small
XMN5 ckn CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges
XMP6 ckp ckn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives five flip-flops
XMN6 ckp ckn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges

* arm after the first clock edge
* The first edge after reset loads the count as a terminal count would,
* so the first FB edge comes M edges after it.
XARM VDD ckp ckn reset RUN arm arm_n VDD VSS counter_dffr

* decode the terminal count, C = 2
* The count runs up from the inverse of DIVM to 2, which is exactly
* DIVM + 4 states, so the load value needs no adder.
XMP7 tcn c2n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XMP8 tcn c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XMP9 tcn c0n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XMN7 tcn c2n s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide for the three-high stack
XMN8 s1 c1 s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide for the three-high stack
XMN9 s2 c0n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide for the three-high stack
XMP10 tc tcn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN10 tc tcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flip-flop load

* load on the terminal count or before arming
XMP11 load tcn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three gates and an inverter
XMP12 load arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives three gates and an inverter
XMN11 load tcn s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for the series stack
XMN12 s3 arm VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x for the series stack
XMP13 loadn load VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives three gates
XMN13 loadn load VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pfet for equal edges

* carry into bit 2
XMP14 carryn c1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XMP15 carryn c0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, parallel pull-up
XMN14 carryn c1 s4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMN15 s4 c0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
XMP16 carry carryn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for equal edges
XMN16 carry carryn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate load

* form the incremented bits, inverted
XSUM1 c1 c0n c1n c0 sum1n VDD VSS counter_aoi22
XSUM2 c2 carryn c2n carry sum2n VDD VSS counter_aoi22

* select the load value, the inverse of DIVM
XNEXT0 load DIVM0 loadn c0 next0 VDD VSS counter_aoi22
XNEXT1 load DIVM1 loadn sum1n next1 VDD VSS counter_aoi22
XNEXT2 load DIVM2 loadn sum2n next2 VDD VSS counter_aoi22

* count
XC0 next0 ckp ckn reset RUN c0 c0n VDD VSS counter_dffr
XC1 next1 ckp ckn reset RUN c1 c1n VDD VSS counter_dffr
XC2 next2 ckp ckn reset RUN c2 c2n VDD VSS counter_dffr

* retime FB
XFB tc ckp ckn reset RUN fb_q fb_qn VDD VSS counter_dffr
XMP17 FB fb_qn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the PFD, the logic and wire
XMN17 FB fb_qn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet for equal edges

* add wire loads
CW1 ckn VSS 4f $ wire, about 40 um of met1 along five flip-flops
CW2 ckp VSS 4f $ wire, about 40 um of met1 along five flip-flops
CW3 reset VSS 3f $ wire, about 30 um of met1 along five flip-flops
CW4 RUN VSS 8f $ wire, about 80 um of met2 to the ring and div2
CW5 load VSS 1f $ wire, about 10 um of met1 to three gates
CW6 loadn VSS 1f $ wire, about 10 um of met1 to three gates
CW7 FB VSS 5f $ wire, about 50 um of met2 to the PFD and the logic
CW8 CK VSS 1f $ wire, about 10 um of met1 at the input

.ends counter
