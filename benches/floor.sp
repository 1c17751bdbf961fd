pump current pulls a collapsed VCTRL back into the window
.include ../analog/pfd.spice
.include ../analog/pump.spice
.include ../analog/bias.spice
.include ../analog/hold.spice

VDDA vdda 0 {vdd}
VREF refsrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
RREF refsrc ref 200
VPUMP pump_en 0 {vdd}
VZERO zero 0 0
VPD pd 0 0
VDIVM2 divm2 0 {vdd}

* the ring is stopped at this VCTRL, so FB stays low and UP stays on
XPFD ref zero pump_en zero up upb dn dnb wide vdda 0 pfd
XPI up upb dn dnb pumpi vcb vcb pd vdda vdda vdda vdda 0 0 0 0 vdda 0 pump
XPP up upb dn dnb vx vx vcb pd vdda vdda vdda vdda s4 s5 s6 s7 vdda 0 pump
XHOLD pumpi vctrl vpre zero zero vdda 0 hold
XBIAS vctrl vx vcb vbn vbp vpre pd 0 0 divm2 s4 s5 s6 s7 vdda 0 bias
.ic v(vctrl)={vdd}

.control
set num_threads=1
option method=trap
tran 1n 15u 0 2n
meas tran vbn_start find v(vbn) at=0.2u
meas tran t_window when v(vctrl)=1.0 fall=1
meas tran t_preset when v(vctrl)=v(vpre) fall=1
echo "vbn_start_v = $&vbn_start"
echo "floor_recovery_us = $&t_window"
echo "floor_to_vpre_us = $&t_preset"
.endc
.end
