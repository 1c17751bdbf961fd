* arihold PLL top level

.subckt pll VDDA VSSA REF CLKOUT FB WIDE WIDE_CLR BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 DIVM0 DIVM1 DIVM2
+ PUMP_EN HOLD PRESET PD START CLK_EN VCTRL

* phase detector
XPFD REF FB PUMP_EN WIDE_CLR UP UPB DN DNB WIDE VDDA VSSA pfd

* integral pump, four fixed segments onto C1 through the hold switch, zero near a seventh of the crossover
* Its replica references VCB, the follower of VCTRL, so that the replica load draws nothing
* from C1 and PD leaves the reference in place, and its idle current is steered into VCB too.
XPI UP UPB DN DNB PUMPI VCB VCB PD VDDA VDDA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VSSA pump

* proportional pump, M segments, into the bias generator's reference VX
* its idle current is steered into VCB, the follower that VX returns to
XPP UP UPB DN DNB VX VX VCB PD VDDA VDDA VDDA VDDA S4 S5 S6 S7 VDDA VSSA pump

* filter and hold
XHOLD PUMPI VCTRL VPRE HOLD PRESET VDDA VSSA hold

* bias generator
XBIAS VCTRL VX VCB VBN VBP VPRE PD DIVM0 DIVM1 DIVM2 S4 S5 S6 S7 VDDA VSSA bias

* oscillator and buffers
XRING VBN VBP RUN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 OUTP OUTN VDDA VSSA ring
XBUFO OUTP OUTN CLK_EN PD CLKOUT VDDA VSSA outbuf
XBUFD OUTP OUTN VDDA PD CKDIV VDDA VSSA outbuf

* feedback divider
XDIV2 CKDIV RUN CKHALF CKHALFB VDDA VSSA div2
XCNT CKHALF REF START DIVM0 DIVM1 DIVM2 FB RUN VDDA VSSA counter
.ends pll
