* arihold replica bias generator

.subckt bias_gate_nor2 A B Y VDD VSS
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 Y B MID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_gate_nor2

.subckt bias_gate_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias_gate_inv

.subckt bias_gate_nand2 A B Y VDD VSS
XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1 Y A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2 MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends bias_gate_nand2

.subckt bias_vbp_segment VBN EN ENB VBP VDD VSS
* a quarter of a ring half-stage, same L so VBP matches VCTRL
XEN TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1 VBP VBP TOP VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
XL2 VBP VBP TOP VDD sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84
XIN VBP VDD MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XENN MID EN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTAIL TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.3 ad=0.36 as=0.36 pd=3.08 ps=3.08
.ends bias_vbp_segment

.subckt bias_rx_segment A B MID EN ENB VDD VSS
* one unit of the proportional resistor, three res_high_po pieces and a gate, about 44 kohm at tt
* The pump's reference is built of the same pieces, so keep their size and orientation alike.
XRA A P1 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XRB P1 P2 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XRC P2 MID VSS sky130_fd_pr__res_high_po w=0.5 l=18
XN MID EN B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP MID ENB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_rx_segment

.subckt bias_c2_segment VX EN VSS
* one unit of C2, about 0.2 pF; the switch's 1 kohm adds 0.2 ns against a 9 ns pole
XC VX BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS BOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_c2_segment

.subckt bias VCTRL VX VCB VBN VBP VPRE PD DIVM0 DIVM1 DIVM2 S4 S5 S6 S7 VDD VSS
* VX is the replica's reference, fed by the proportional pump; VCB is the follower of VCTRL that
* VX returns to through the M resistor units, and takes the pumps' idle current.
* In power-down the follower stays on at low current, so VCB and VX hold the held VCTRL
* and the replica loop restarts from its own reference at the wake.
* power-down rails
XPDI PD PDB VDD VSS bias_gate_inv

* replica half-stage, sized as a ring stage
XRL1 REP REP RTOP VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XRL2 REP VX RTOP VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* four segment enables in parallel, so the replica carries the same drop as a segment
XREN RTOP PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRIN REP VDD RMID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRENN RMID PDB RTAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT RTAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* amplifier tails, fixed current so the amplifier works over the whole window
XBB BBIAS BBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBR BBIAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100

* replica amplifier, pfet input at min L so it works up to VDD - |Vtp| - 0.25 V
XAT ATAIL BBIAS ATOP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAPD ATOP PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA1 VBN VX ATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 AMIR REP ATAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAM1 AMIR AMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAM2 VBN AMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole on VBN, with the tails' own gate load
XCC VBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* start-up, a weak pull-up that the amplifier overrides
XSU VBN PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps
XPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* segment code, M = 4 + DIVM segments
XD0I DIVM0 D0B VDD VSS bias_gate_inv
XO12 DIVM1 DIVM2 N12 VDD VSS bias_gate_nor2
XS4 D0B N12 S4 VDD VSS bias_gate_nand2
XS5 N12 S5 VDD VSS bias_gate_inv
XA01 DIVM0 DIVM1 A01B VDD VSS bias_gate_nand2
XD2I DIVM2 D2B VDD VSS bias_gate_inv
XS6 A01B D2B S6 VDD VSS bias_gate_nand2
XS7 D2B S7 VDD VSS bias_gate_inv

* segment enables, active low, off in power-down
XE4 S4 PDB E4B VDD VSS bias_gate_nand2
XE4I E4B E4 VDD VSS bias_gate_inv
XE5 S5 PDB E5B VDD VSS bias_gate_nand2
XE5I E5B E5 VDD VSS bias_gate_inv
XE6 S6 PDB E6B VDD VSS bias_gate_nand2
XE6I E6B E6 VDD VSS bias_gate_inv
XE7 S7 PDB E7B VDD VSS bias_gate_nand2
XE7I E7B E7 VDD VSS bias_gate_inv

* VBP output stage, eight segments on the same code as the proportional pump
XV0 VBN PDB PD VBP VDD VSS bias_vbp_segment
XV1 VBN PDB PD VBP VDD VSS bias_vbp_segment
XV2 VBN PDB PD VBP VDD VSS bias_vbp_segment
XV3 VBN PDB PD VBP VDD VSS bias_vbp_segment
XV4 VBN E4 E4B VBP VDD VSS bias_vbp_segment
XV5 VBN E5 E5B VBP VDD VSS bias_vbp_segment
XV6 VBN E6 E6B VBP VDD VSS bias_vbp_segment
XV7 VBN E7 E7B VBP VDD VSS bias_vbp_segment

* VBP decoupling against ring kickback
XCBP VBP VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VCTRL follower, the return path of the proportional current, so none of it reaches C1
XFT FTAIL BBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1 FOUT VCTRL FTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XF2 FMIR VCB FTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFM1 FMIR FMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFM2 FOUT FMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFO VCB FOUT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load of about 140 uA, enough to source the largest proportional pulse
XFL VCB BBIAS FTOP2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XFPD2 FTOP2 PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* standby load of about 9 uA, keeps VCB at VCTRL while PD is high
XFLS VCB BBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFCC FOUT VCB sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XFCL VCB VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* proportional resistor, M parallel units so that Ip R stays constant over N
* on in power-down too, so VX stays at VCB
XRX0 VCB VX R0 VDD VSS VDD VSS bias_rx_segment
XRX1 VCB VX R1 VDD VSS VDD VSS bias_rx_segment
XRX2 VCB VX R2 VDD VSS VDD VSS bias_rx_segment
XRX3 VCB VX R3 VDD VSS VDD VSS bias_rx_segment
XRX4 VCB VX R4 S4 S4B VDD VSS bias_rx_segment
XRX5 VCB VX R5 S5 S5B VDD VSS bias_rx_segment
XRX6 VCB VX R6 S6 S6B VDD VSS bias_rx_segment
XRX7 VCB VX R7 S7 S7B VDD VSS bias_rx_segment
XS4I S4 S4B VDD VSS bias_gate_inv
XS5I S5 S5B VDD VSS bias_gate_inv
XS6I S6 S6B VDD VSS bias_gate_inv
XS7I S7 S7B VDD VSS bias_gate_inv

* C2, M units on the same code as the resistor, so Ru C2 / M and the third pole stay put
XC20 VX VDD VSS bias_c2_segment
XC21 VX VDD VSS bias_c2_segment
XC22 VX VDD VSS bias_c2_segment
XC23 VX VDD VSS bias_c2_segment
XC24 VX S4 VSS bias_c2_segment
XC25 VX S5 VSS bias_c2_segment
XC26 VX S6 VSS bias_c2_segment
XC27 VX S7 VSS bias_c2_segment

* band-search preset, always on because standby leakage depends on it
* The pfet's drop is multiplied by 1 + 90/500 with a divider across its gate, so VPRE rises
* about 1.4 mV/K. The ring's frequency at a fixed VCTRL rises with temperature, and a
* band kept at one extreme then locks within the control window at the other.
XPR1 PREA PREG VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
XPRM1 VDD PREG VSS sky130_fd_pr__res_high_po w=0.35 l=500
XPRM2 PREG PREA VSS sky130_fd_pr__res_high_po w=0.35 l=90
XPR2 PREA VPREREF VSS sky130_fd_pr__res_high_po w=0.35 l=56
XPR3 VPREREF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=124

* preset buffer, pfet-input follower with a push stage
XBT BTAIL BBIAS BTOP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBPD BTOP PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1 BOUT1 VPREREF BTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2 BMIR VPRE BTAIL VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBM1 BMIR BMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBM2 BOUT1 BMIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBO VPRE BOUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBL VPRE BBIAS BTOP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBCC BOUT1 VPRE sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XBOFF BOUT1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keep VPRE at the reference in power-down
XPRK VPREREF VPRE VSS sky130_fd_pr__res_high_po w=0.35 l=30

* wire
* about 200 um of met2 to the ring and pumps
CWVBN VBN VSS 20f
* about 200 um of met2 to the ring loads
CWVBP VBP VSS 20f
.ends bias
