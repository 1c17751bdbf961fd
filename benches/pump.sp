pump up and down currents across the control window
.include ../analog/bias.spice
.include ../analog/pump.spice

VDDA vdda 0 {vdd}
VCTRL vctrl 0 0.6
VPD pd 0 0
VDIVM2 divm2 0 {vdd}
XBIAS vctrl vx vcb vbn vbp vpre pd 0 0 divm2 s4 s5 s6 s7 vdda 0 bias

* integral pump of two segments and proportional pump at M = 8, one switch on at a time
* the switches' complements held opposite, the idle current steered into VCTRL's source
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VIOUT iout 0 0.6
VPOUT pout 0 0.6
XPI up upb dn dnb iout vctrl vctrl vbn vdda vdda 0 0 0 0 0 0 vdda 0 pump
XPP up upb dn dnb pout vctrl vctrl vbn vdda vdda vdda vdda s4 s5 s6 s7 vdda 0 pump

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"
foreach vc 0.45 0.6 0.8 1.0
  alter vctrl dc=$vc
  alter viout dc=$vc
  alter vpout dc=$vc
  alter vup dc=$supply
  alter vupb dc=0
  alter vdn dc=0
  alter vdnb dc=$supply
  op
  let iup_int = i(viout)
  let iup_prop = i(vpout)
  set iup_int = "$&iup_int"
  set iup_prop = "$&iup_prop"
  alter vup dc=0
  alter vupb dc=$supply
  alter vdn dc=$supply
  alter vdnb dc=0
  op
  let idn_int = i(viout)
  let idn_prop = i(vpout)
  echo "pump_point $vc $iup_int $&idn_int $iup_prop $&idn_prop"
end
.endc
.end
