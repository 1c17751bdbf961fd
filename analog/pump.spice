* arihold replica-biased charge pump

.subckt pump_segment UP UPB DN DNB EN PDB VNP VPB OUT DUMP VDD VSS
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

* enable, off in power-down
XIP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIP2 ENB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 ENB EN INMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 INMID PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pump_segment

.subckt pump UP UPB DN DNB OUT VREF DUMP PD E0 E1 E2 E3 E4 E5 E6 E7 VDD VSS
* UP sinks from OUT and DN sources into it; UPB and DNB are their complements from the PFD.
* VREF is the level the replica holds the sources at; DUMP takes the idle current.
* PD high cuts the reference and every source, so no idle current reaches DUMP in standby.
XPDI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Set the unit current from the loop resistor's own unit
* The sink bias is VDD less a diode drop across NREF pieces of the res_high_po piece (w = 0.5 um,
* l = 18 um, same orientation) of which the bias cell builds each unit of the proportional
* resistor, three pieces a unit. Iu Ru = 3 (VDD - Vgs) / NREF then does not follow the sheet
* resistance. The loop crossover is fc = Iu Ru Kr fREF / (2 pi). NREF = 21 puts Iu Ru near
* 0.164 V, for fc = 1.6 MHz at Kr = 1.23 /V, the geometric mean of the ring's Kr at VPRE over
* the corners (1.05, 1.53 and 1.15 /V at tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89).
* The diode is one sink, so each sink carries the reference current. Nothing here comes from
* VBN, so UP keeps its current when VBN has collapsed and no separate floor is needed.
XREN RT0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 mV at 5 uA
XR1 RT0 RT1 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR3 RT2 RT3 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR4 RT3 RT4 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR8 RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR9 RT8 RT9 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR10 RT9 RT10 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR11 RT10 RT11 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR12 RT11 RT12 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR13 RT12 RT13 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR14 RT13 RT14 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR15 RT14 RT15 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR16 RT15 RT16 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR17 RT16 RT17 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR18 RT17 RT18 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR19 RT18 RT19 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR20 RT19 RT20 VSS sky130_fd_pr__res_high_po w=0.5 l=18
XR21 RT20 VNP VSS sky130_fd_pr__res_high_po w=0.5 l=18
XB4 VNP VNP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one sink
XBOFF VNP PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica branch, switches on, node held at VREF by the amplifier
XRNS RNSRC VNP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNE RNSW VDD RNSRC VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRNW REP VDD RNSW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPS RPSRC VPB RPEN VDD sky130_fd_pr__pfet_01v8 w=6 l=2.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRPE RPEN PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XRPW REP VSS RPSRC VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* replica load to VREF, sets the pole at REP well above the one at VPB
XRX REP VREF VSS sky130_fd_pr__res_high_po w=0.35 l=540

* amplifier tail, twice the unit current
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
XS0 UP UPB DN DNB E0 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS1 UP UPB DN DNB E1 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS2 UP UPB DN DNB E2 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS3 UP UPB DN DNB E3 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS4 UP UPB DN DNB E4 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS5 UP UPB DN DNB E5 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS6 UP UPB DN DNB E6 PDB VNP VPB OUT DUMP VDD VSS pump_segment
XS7 UP UPB DN DNB E7 PDB VNP VPB OUT DUMP VDD VSS pump_segment

* wire
* about 100 um of met2 to the filter
CWOUT OUT VSS 10f
* about 50 um of met2 to the dump node's driver
CWDUMP DUMP VSS 5f
.ends pump
