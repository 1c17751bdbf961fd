* arihold ring oscillator with band bank

.subckt ring_stage INP INN OUTP OUTN VBN VBP VDD VSS
* symmetric loads, minimum L because the long-channel pfet_01v8 threshold leaves no window
XLN1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XLN2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XLP1 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XLP2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* input pair, sized for full switching at the smallest swing
XIN1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 2x min L against supply pushing
XTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ring_stage

.subckt ring_bank NODE B0 B1 B2 B3 B0B B1B B2B B3B VBIAS VDD VSS
* binary caps of about 10 fF a unit
XC0 NODE BOT0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC1A NODE BOT1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC1B NODE BOT1 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XC2 NODE BOT2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XC3A NODE BOT3 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XC3B NODE BOT3 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* bottom-plate switches, width in step with the cap so the RC stays under 10 ps
XS0 BOT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 BOT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 BOT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 BOT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Keepers hold an off plate near VBP, where its swing forward-biases no junction.
* A floating plate charged through the switch junction instead and drifted the
* frequency by 0.4% over 300 ns. At L = 2 um the plate still floats at speed and settles within 60 ns.
XK0 BOT0 B0B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1 BOT1 B1B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 BOT2 B2B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3 BOT3 B3B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_bank

.subckt ring VBN VBP RUN B0 B1 B2 B3 OUTP OUTN VDD VSS
* three stages, crossed at the last
X1 A1 Z1 A2 Z2 VBN VBP VDD VSS ring_stage
X2 A2 Z2 OUTP OUTN VBN VBP VDD VSS ring_stage
X3 OUTP OUTN Z1 A1 VBN VBP VDD VSS ring_stage

* band code complements
XBI0P B0B B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI0N B0B B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI1P B1B B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI1N B1B B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI2P B2B B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI2N B2B B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI3P B3B B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI3N B3B B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* band bank on every output
XBA1 A1 B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank
XBZ1 Z1 B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank
XBA2 A2 B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank
XBZ2 Z2 B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank
XBA3 OUTP B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank
XBZ3 OUTN B0 B1 B2 B3 B0B B1B B2B B3B VBP VDD VSS ring_bank

* stop, holds A1 low while RUN is low
XRUNN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUNP RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSTOP A1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire, about 40 um of met1 a node
CWA1 A1 VSS 4f
CWZ1 Z1 VSS 4f
CWA2 A2 VSS 4f
CWZ2 Z2 VSS 4f
CWA3 OUTP VSS 4f
CWZ3 OUTN VSS 4f
.ends ring
