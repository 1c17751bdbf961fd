pump charge a comparison against FB delay, integral pump into a held VCTRL
.include ../analog/bias.spice
.include ../analog/pump.spice
.include ../analog/pfd.spice

VDDA vdda 0 {vdd}
VCTRL vctrl 0 0.68
VPD pd 0 0
VDIVM2 divm2 0 {vdd}
XBIAS vctrl vx vcb vbn vbp vpre pd 0 0 divm2 s4 s5 s6 s7 vdda 0 bias

* REF and FB at 50 MHz, FB late by dly; C1 replaced by a source at VCTRL that takes the charge
.param dly=0
VREF ref 0 pulse(0 {vdd} 5n 100p 100p 10n 20n)
VFB fb 0 pulse(0 {vdd} {5n+dly} 100p 100p 10n 20n)
VPEN pump_en 0 {vdd}
VWC wide_clr 0 0
XPFD ref fb pump_en wide_clr up upb dn dnb wide vdda 0 pfd
VOUT iout 0 0.68
XPI up upb dn dnb iout vcb vcb pd vdda vdda vdda vdda 0 0 0 0 vdda 0 pump

.control
set num_threads=1
option method=trap
* positive charge flows into the filter and raises VCTRL
foreach d 0 100p 200p 300p -100p
  alterparam dly=$d
  reset
  tran 10p 100n 0 20p
  meas tran q integ i(vout) from=40n to=100n
  let qc = q/3*1e15
  echo "charge_fc = $&qc with FB late by $d"
end
.endc
.end
