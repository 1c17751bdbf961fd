* arihold replica-biased charge pump

.subckt pump_segment UP UPB DN DNB EN VNP VPB OUT DUMP VDD VSS
* Current steering: each source runs all the time, into OUT while its switch is on and into
* DUMP, held near OUT, while it is off. The source nodes then stay near OUT and share no charge
* with it when a switch turns on.
* unit sink and source, long L for output resistance; 4.8 um2 and 14.4 um2 of gate keep the
* up/down difference under 10% over ten mismatch samples at every corner
XNS NSRC VNP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNE NSW EN NSRC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ segment enable, wide for a small drop
XNW OUT UP NSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min size, least charge into OUT
XND DUMP UPB NSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as XNW, so NSW sits alike in both states
XPS PSRC VPB PEN VDD sky130_fd_pr__pfet_01v8 w=6 l=2.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPE PEN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ segment enable, wide for a small drop
XPW OUT DNB PSRC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XNW for the pfet's mobility
XPD DUMP DN PSRC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same as XPW

* enable inverter
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pump_segment

.subckt pump UP UPB DN DNB OUT VREF DUMP VBN E0 E1 E2 E3 E4 E5 E6 E7 VDD VSS
* UP sinks from OUT and DN sources into it; UPB and DNB are their complements from the PFD.
* VREF is the level the replica holds the sources at; DUMP takes the idle current.
* sink bias from VBN, one twelfth of a ring tail
XB1 BMIR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2 BMIR BMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10
XB3 VNP BMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10
XB4 VNP VNP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice a sink at the same L, so each sink carries half

* current floor, keeps UP alive when VBN has collapsed
XFL VDD VNP VSS sky130_fd_pr__res_high_po w=0.35 l=150

* replica branch, switches on, node held at VREF by the amplifier
XRNS RNSRC VNP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNE RNSW VDD RNSRC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRNW REP VDD RNSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPS RPSRC VPB RPEN VDD sky130_fd_pr__pfet_01v8 w=6 l=2.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPE RPEN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRPW REP VSS RPSRC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* replica load to VREF, sets the pole at REP well above the one at VPB
XRX REP VREF VSS sky130_fd_pr__res_high_po w=0.35 l=540

* amplifier tail from the floor-inclusive sink bias
XT1 TMIR VNP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same L as the sinks
XT2 TMIR TMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10
XT3 ATAIL TMIR VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.10 ps=3.10

* replica amplifier, pfet input at min L for headroom at the top of the window
XA1 VPB VREF ATAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 AMIR REP ATAIL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAM1 AMIR AMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAM2 VPB AMIR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* dominant pole of the replica loop
XCP VPB VDD sky130_fd_pr__cap_mim_m3_1 w=43 l=43

* eight unit segments
XS0 UP UPB DN DNB E0 VNP VPB OUT DUMP VDD VSS pump_segment
XS1 UP UPB DN DNB E1 VNP VPB OUT DUMP VDD VSS pump_segment
XS2 UP UPB DN DNB E2 VNP VPB OUT DUMP VDD VSS pump_segment
XS3 UP UPB DN DNB E3 VNP VPB OUT DUMP VDD VSS pump_segment
XS4 UP UPB DN DNB E4 VNP VPB OUT DUMP VDD VSS pump_segment
XS5 UP UPB DN DNB E5 VNP VPB OUT DUMP VDD VSS pump_segment
XS6 UP UPB DN DNB E6 VNP VPB OUT DUMP VDD VSS pump_segment
XS7 UP UPB DN DNB E7 VNP VPB OUT DUMP VDD VSS pump_segment

* wire
* about 100 um of met2 to the filter
CWOUT OUT VSS 10f
* about 50 um of met2 to the dump node's driver
CWDUMP DUMP VSS 5f
.ends pump
