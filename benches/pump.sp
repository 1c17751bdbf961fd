pump up and down currents across the control window
.include ../analog/bias.spice
.include ../analog/pump.spice

VDDA vdda 0 {vdd}
VCTRL vctrl 0 0.6
VPD pd 0 0
VDIVM2 divm2 0 {vdd}
XBIAS vctrl vx vcb vbn vbp vpre pd 0 0 divm2 s4 s5 s6 s7 vdda 0 bias

* integral pump of four segments and proportional pump at M = 8, one switch on at a time
* Both are referenced as in the loop: the integral pump to VCB, the proportional pump to the
* bias generator's VX, and both steer their idle current into VCB.
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VIOUT iout 0 0.6
VPOUT pout 0 0.6
XPI up upb dn dnb iout vcb vcb pd vdda vdda vdda vdda 0 0 0 0 vdda 0 pump
XPP up upb dn dnb pout vx vcb pd vdda vdda vdda vdda s4 s5 s6 s7 vdda 0 pump

* test current into VX, for the loop resistor
ITEST 0 vx 0

.control
set num_threads=1
op
let supply = v(vdda)
set supply = "$&supply"

* unit current and loop resistor at VPRE
let vpre = v(vpre)
set vpre = "$&vpre"
alter vctrl dc=$vpre
alter viout dc=$vpre
alter vpout dc=$vpre
op
let vx_mv = v(vx) * 1e3
set vx_mv = "$&vx_mv"
alter itest dc=1u
op
let ru_kohm = (v(vx) * 1e3 - $vx_mv) * 8
set ru_kohm = "$&ru_kohm"
alter itest dc=0
alter vup dc=$supply
alter vupb dc=0
op
let iu_ua = -i(viout) / 4 * 1e6
let iu_ru_mv = iu_ua * $ru_kohm
echo "vpre_v = $vpre"
echo "iu_ua = $&iu_ua"
echo "ru_kohm = $ru_kohm"
echo "iu_ru_mv = $&iu_ru_mv"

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
