* Hold and preset switches with C1

.subckt hold PUMP VCTRL VPRE HOLD PRESET VDD VSS

* Store VCTRL on C1
XC1A VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ four plates give 60 pF at the low cap corner
XC1B VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ as XC1A
XC1C VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ as XC1A
XC1D VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=92 l=92 $ as XC1A

* Buffer the control inputs
XMNH1 hold_n HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches the hold gates in tens of ps
XMPH1 hold_n HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
XMNH2 hold_p hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNH1
XMPH2 hold_p hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPH1
XMNP1 preset_n PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ preset timing is loose
XMPP1 preset_n PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
XMNP2 preset_p preset_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNP1
XMPP2 preset_p preset_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMPP1

* Connect the pump to C1
* The hold pfet can be at minimum L because an open switch sees only the buffer's error. Between
* about 0.85 and 1.05 V at ss_n40C_1v71 neither device conducts well, since Vtn plus |Vtp| exceeds VDD.
XMNS1 PUMP hold_n VCTRL VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ under 10 mV at 10 uA below 0.75 V
XMPS1 PUMP hold_p VCTRL VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries 1 to 1.4 V, larger costs pedestal

* Cancel the pfet's channel charge
* The dummy, switched in antiphase with both ends on VCTRL, takes back most of the charge the hold
* pfet leaves on C1 at either edge. Nearly all of that charge lands on C1, not on PUMP.
XMPD1 VCTRL hold_n VCTRL VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two thirds of XMPS1 balances the two edges

* Drive PUMP from the buffer while held
XMNS2 PUMP hold_p follow VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ carries only the pump's off-leakage
XMPS2 PUMP hold_n follow VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMNS2

* Tie VCTRL to VPRE
* The preset pfet is at 0.25 um because VPRE may sit 0.5 V from VCTRL while open, where a
* minimum-length pfet leaks nanoamps.
XMNS3 VPRE preset_p VCTRL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 5% of the 5 kohm source at 0.6 V
XMPS3 VPRE preset_n VCTRL VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ about 0.5 kohm at 1.1 V, typical

* Set the reference current
* The buffer has no power-down, since standby relies on it.
XRREF1 VDD ref1 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ eight legs of 80 um give 1.5 to 2.2 uA
XRREF2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XRREF8 ref7 bias_n VSS sky130_fd_pr__res_high_po w=0.35 l=80 $ as XRREF1
XMNR1 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, long L for output resistance
XMNR2 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, four to one
XMNR3 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, four to one
XMNR4 bias_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, four to one

* Derive the bias voltages
XMNB1 bias_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMPB1 bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror unit, long L for output resistance
XMNB2 cascode_p bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit
XMPB2 cascode_p cascode_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode leaves 0.14 to 0.27 V on XMPF1
XMPB3 cascode_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror unit
XMNB3 cascode_n cascode_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode leaves 0.1 to 0.19 V on XMNM1

* Compare VCTRL with the buffer output
* Both pairs are needed because neither alone spans 0.3 to 1.4 V at 1.71 V.
XMNT tail_n bias_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror unit, a quarter of the reference
XMNI1 top1 VCTRL tail_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion for the lowest input
XMNI2 top2 follow tail_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMNI1
XMPT tail_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror unit, a quarter of the reference
XMPI1 bottom1 VCTRL tail_p VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ minimum L for the lowest |Vtp|
XMPI2 bottom2 follow tail_p VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMPI1

* Fold both pairs into one output
XMPF1 top1 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet mirror unit, a quarter of the reference
XMPF2 top2 bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPF1
XMPC1 mirror cascode_p top1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for output swing to 1.4 V
XMPC2 follow cascode_p top2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPC1
XMNC1 mirror cascode_n bottom1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for output swing to 0.3 V
XMNC2 follow cascode_n bottom2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNC1
XMNM1 bottom1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for output resistance
XMNM2 bottom2 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMNM1
XCF follow VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF puts unity gain well below the folding poles

* Add wire loads
CWV VCTRL VSS 20f $ wire, about 200 um of met3 between the plates
CWP PUMP VSS 5f $ wire, about 50 um of met2
CWE VPRE VSS 3f $ wire, about 30 um of met2 to the port
CWF follow VSS 3f $ wire, about 30 um of met1
CWH hold_p VSS 3f $ wire, about 30 um of met1
CWN hold_n VSS 3f $ wire, about 30 um of met1
CWR preset_p VSS 3f $ wire, about 30 um of met1
CWQ preset_n VSS 3f $ wire, about 30 um of met1

.ends hold
