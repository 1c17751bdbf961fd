bias generator and pumps waking from 50 us of standby
.include ../analog/pll.spice

.param vlock=0.69 t_entry=195n t_wake=50.195u
VDDA vdda 0 {vdd}

* REF, ten cycles before standby and from 0.2 us before the wake, 100 ps edges
VREFA refa 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 10)
VREFB refsrc refa pulse(0 {vdd} {t_wake-210n} 100p 100p 9.9n 20n 30)
RREF refsrc ref 200

* Controls on the REF falling edges: standby entry at t_entry, PD low at t_wake, START 16 cycles
* later, released by the next REF edge, then HOLD low and PUMP_EN high on the falling edge after
VPD pdsrc 0 pwl(0 0 {t_entry} 0 {t_entry+100p} {vdd} {t_wake} {vdd} {t_wake+100p} 0)
VHOLD holdsrc 0 pwl(0 0 {t_entry} 0 {t_entry+100p} {vdd} {t_wake+340n} {vdd} {t_wake+340.1n} 0)
VSTART startsrc 0 pwl(0 0 {t_wake+320n} 0 {t_wake+320.1n} {vdd})
RPD pdsrc pd 500
RHOLD holdsrc hold 500
RSTART startsrc start 500
VPUMP pump_en 0 0
VPRESET preset 0 0
VCLKEN clk_en 0 0
VWCLR wide_clr 0 0
VDIVM0 divm0 0 0
VDIVM1 divm1 0 0
VDIVM2 divm2 0 {vdd}
VB0 band0 0 0
VB1 band1 0 0
VB2 band2 0 0
VB3 band3 0 0
VB4 band4 0 0
VB5 band5 0 0

XPLL vdda 0 ref clkout fb wide wide_clr band0 band1 band2 band3 band4 band5 divm0 divm1 divm2
+ pump_en hold preset pd start clk_en vctrl pll
CLOAD clkout 0 200f
CFB fb 0 20f
.ic v(vctrl)={vlock}

.control
set num_threads=1
option method=trap
tran 100p 50.55u 0 2u

* Read the locked values before standby, with the ring stopped because its running average
* moves VBP by well under 0.1 mV
meas tran vx_lock avg v(xpll.vx) from=150n to=190n
meas tran vcb_lock avg v(xpll.vcb) from=150n to=190n
meas tran vbn_lock avg v(xpll.vbn) from=150n to=190n
meas tran vbp_lock avg v(xpll.vbp) from=150n to=190n
meas tran vctrl_lock avg v(vctrl) from=150n to=190n

* Read the wake values when PUMP_EN would rise, 340 ns after PD falls
meas tran vx_wake find v(xpll.vx) at=50.535u
meas tran vcb_wake find v(xpll.vcb) at=50.535u
meas tran vbn_wake find v(xpll.vbn) at=50.535u
meas tran vbp_wake avg v(xpll.vbp) from=50.53u to=50.535u
meas tran vctrl_wake find v(vctrl) at=50.535u
meas tran vx_standby find v(xpll.vx) at=50.19u
meas tran vcb_standby find v(xpll.vcb) at=50.19u
meas tran vctrl_standby find v(vctrl) at=50.19u
meas tran vcb_swing pp v(xpll.vcb) from=5u to=50.19u

* Time the settling of the bias and pump references after PD falls, to 5 mV of the value
* 315 ns later, just before the ring starts
meas tran vbn_end find v(xpll.vbn) at=50.51u
meas tran vbp_end find v(xpll.vbp) at=50.51u
meas tran vnpi_end find v(xpll.xpi.vnp) at=50.51u
meas tran vpbi_end find v(xpll.xpi.vpb) at=50.51u
meas tran vnpp_end find v(xpll.xpp.vnp) at=50.51u
meas tran vpbp_end find v(xpll.xpp.vpb) at=50.51u
let dvbn = abs(v(xpll.vbn) - vbn_end)
let dvbp = abs(v(xpll.vbp) - vbp_end)
let dvnpi = abs(v(xpll.xpi.vnp) - vnpi_end)
let dvpbi = abs(v(xpll.xpi.vpb) - vpbi_end)
let dvnpp = abs(v(xpll.xpp.vnp) - vnpp_end)
let dvpbp = abs(v(xpll.xpp.vpb) - vpbp_end)
meas tran tvbn when dvbn=5m fall=last from=50.195u to=50.51u
meas tran tvbp when dvbp=5m fall=last from=50.195u to=50.51u
meas tran tvnpi when dvnpi=5m fall=last from=50.195u to=50.51u
meas tran tvpbi when dvpbi=5m fall=last from=50.195u to=50.51u
meas tran tvnpp when dvnpp=5m fall=last from=50.195u to=50.51u
meas tran tvpbp when dvpbp=5m fall=last from=50.195u to=50.51u

let settle_vbn_ns = (tvbn - 50.195u) * 1e9
let settle_vbp_ns = (tvbp - 50.195u) * 1e9
let settle_vnpi_ns = (tvnpi - 50.195u) * 1e9
let settle_vpbi_ns = (tvpbi - 50.195u) * 1e9
let settle_vnpp_ns = (tvnpp - 50.195u) * 1e9
let settle_vpbp_ns = (tvpbp - 50.195u) * 1e9
let dvx_mv = (vx_wake - vx_lock) * 1e3
let dvbn_mv = (vbn_wake - vbn_lock) * 1e3
let dvbp_mv = (vbp_wake - vbp_lock) * 1e3
let dvctrl_mv = (vctrl_wake - vctrl_lock) * 1e3
echo "wake: locked VX $&vx_lock VCB $&vcb_lock VBN $&vbn_lock VBP $&vbp_lock VCTRL $&vctrl_lock"
echo "wake: end of standby VX $&vx_standby VCB $&vcb_standby VCTRL $&vctrl_standby"
echo "wake: at PUMP_EN VX $&vx_wake VCB $&vcb_wake VBN $&vbn_wake VBP $&vbp_wake VCTRL $&vctrl_wake"
let vcb_swing_mv = vcb_swing * 1e3
echo "vcb_standby_pp_mv = $&vcb_swing_mv"
echo "dvx_mv = $&dvx_mv"
echo "dvbn_mv = $&dvbn_mv"
echo "dvbp_mv = $&dvbp_mv"
echo "dvctrl_mv = $&dvctrl_mv"
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbp_ns = $&settle_vbp_ns"
echo "settle_vnp_int_ns = $&settle_vnpi_ns"
echo "settle_vpb_int_ns = $&settle_vpbi_ns"
echo "settle_vnp_prop_ns = $&settle_vnpp_ns"
echo "settle_vpb_prop_ns = $&settle_vpbp_ns"
.endc
.end
