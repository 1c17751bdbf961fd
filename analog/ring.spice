* arihold ring oscillator with band bank

.subckt ring_stage INP INN OUTP OUTN VBN VBP VDD VSS
* symmetric loads, minimum L because the long-channel pfet_01v8 threshold leaves no window;
* every device is twice the bias replica's half-stage, so the replica still sets the swing
* while the stage drives its fixed wire and buffer load faster
XLN1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLN2 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP1 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLP2 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
XIN1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 2x min L against supply pushing and for flicker
XTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ring_stage

* unit capacitor, 1.35 um square, about 4.5 fF at tt
.subckt ring_unit TOP BOT
XC TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1.35 l=1.35
.ends ring_unit

* binary weights as arrays of the unit, so that the ratios hold at every corner
.subckt ring_cap2 TOP BOT
XA TOP BOT ring_unit
XB TOP BOT ring_unit
.ends ring_cap2

.subckt ring_cap4 TOP BOT
XA TOP BOT ring_cap2
XB TOP BOT ring_cap2
.ends ring_cap4

.subckt ring_cap8 TOP BOT
XA TOP BOT ring_cap4
XB TOP BOT ring_cap4
.ends ring_cap8

.subckt ring_cap16 TOP BOT
XA TOP BOT ring_cap8
XB TOP BOT ring_cap8
.ends ring_cap16

.subckt ring_cap32 TOP BOT
XA TOP BOT ring_cap16
XB TOP BOT ring_cap16
.ends ring_cap32

.subckt ring_bank NODE B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBIAS VSS
* capacitors, top plate on the ring node
XC0 NODE BOT0 ring_unit
XC1 NODE BOT1 ring_cap2
XC2 NODE BOT2 ring_cap4
XC3 NODE BOT3 ring_cap8
XC4 NODE BOT4 ring_cap16
XC5 NODE BOT5 ring_cap32

* Bottom-plate switches. An on switch's RC must stay near a twentieth of the stage delay at the
* fastest band that uses it: at about 65 ps a 4-unit bit behind a minimum switch lowered the swing
* and ran the ring faster than with the bit off. Slower bits get less width per fF, because every
* fF of switch on an off plate adds to the fastest band's load.
* Bit 5 at 3.7 um still ran code 32 faster than code 31 at ss_105C_1v71, so its width is doubled.
* It is drawn as two fingers around one drain, which keeps the off plate's junction at the old
* switch's and adds only gate overlap to the fastest band.
XS0 BOT0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1 BOT1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
XS2 BOT2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.18 l=0.15 ad=0.34 as=0.34 pd=2.94 ps=2.94
XS3 BOT3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.85 l=0.15 ad=0.54 as=0.54 pd=4.28 ps=4.28
XS4 BOT4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.77 l=0.15 ad=0.8 as=0.8 pd=6.12 ps=6.12
XS5 BOT5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=7.4 l=0.15 ad=1.07 as=2.15 pd=7.98 ps=15.96

* Keepers hold an off plate near VBP, where its swing forward-biases no junction.
* A floating plate charged through the switch junction instead and drifted the
* frequency by 0.4% over 300 ns. At L = 2 um the plate still floats at speed.
XK0 BOT0 B0B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1 BOT1 B1B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2 BOT2 B2B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK3 BOT3 B3B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK4 BOT4 B4B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK5 BOT5 B5B VBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bottom-plate wiring comes from the extracted layout (layout/ring.py)
.ends ring_bank

.subckt ring VBN VBP RUN B0 B1 B2 B3 B4 B5 OUTP OUTN VDD VSS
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
XBI4P B4B B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI4N B4B B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XBI5P B5B B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBI5N B5B B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* band bank on every output
XBA1 A1 B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank
XBZ1 Z1 B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank
XBA2 A2 B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank
XBZ2 Z2 B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank
XBA3 OUTP B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank
XBZ3 OUTN B0 B1 B2 B3 B4 B5 B0B B1B B2B B3B B4B B5B VBP VSS ring_bank

* stop, holds A1 low against the doubled loads while RUN is low
XRUNN RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRUNP RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSTOP A1 RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* node wiring comes from the extracted layout (layout/ring.py)
.ends ring
