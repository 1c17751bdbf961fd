div2 divide-by-2 bench
.include ../analog/div2.spice
.include ../analog/counter.spice

.param tck=1.25n
.param tdel=0.5n
.param trun1={tdel+4.25*tck}
.param tstop1={tdel+24.5*tck}
.param trun2={tdel+28.75*tck}

* supply div2 alone, the drivers and loads on their own
VDIV vdd_div 0 {vdd}
VAUX vdd_aux 0 {vdd}

* drive CK from an inverter sized like the output buffer's last stage
VCKIN ck_src 0 pulse({vdd} 0 {tdel} 50p 50p {tck/2-50p} {tck})
RCK ck_src ck_in 500
XDRVP ck ck_in vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRVN ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release RUN once with CK high and once with CK low
VRUN run_src 0 pwl(0 0 {trun1-25p} 0 {trun1+25p} {vdd} {tstop1-25p} {vdd} {tstop1+25p} 0 {trun2-25p} 0 {trun2+25p} {vdd})
RRUN run_src run 500

XDUT ck run q qb vdd_div 0 div2

* load Q with the counter, held in reset
VREF ref_src 0 pulse(0 {vdd} 0.1n 50p 50p 10n 20n)
RREF ref_src ref 500
RSTART start 0 500
XLOAD q ref start 0 0 0 fb run_load vdd_aux 0 counter
CFB fb 0 20f
CRUN run_load 0 15f

.option method=trap

.control
set num_threads=1
set fmax = 0
set powerok = 0

* read the supply
op
let vsup = v(vdd_div)
set vsup = "$&vsup"

* sweep the clock frequency in GHz
foreach f 0.3 0.5 0.8 1.0 1.3 1.7 2.0 2.5 3.0 3.5 4.0 4.5 5.0 6.0
  setplot const
  let period = 1e-9/$f
  let width = period/2-50e-12
  let tstep = period/50
  let tdel = 0.5e-9
  let trun1 = tdel+4.25*period
  let tstop1 = tdel+24.5*period
  let trun2 = tdel+28.75*period
  let tend = tdel+54*period
  let ta = trun1-25e-12
  let tb = trun1+25e-12
  let tc = tstop1-25e-12
  let td = tstop1+25e-12
  let te = trun2-25e-12
  let tf = trun2+25e-12
  alter @vckin[pulse] = [ $vsup 0 $&tdel 50e-12 50e-12 $&width $&period ]
  alter @vrun[pwl] = [ 0 0 $&ta 0 $&tb $vsup $&tc $vsup $&td 0 $&te 0 $&tf $vsup ]
  tran $&tstep $&tend
  let vmid = 0.5*$vsup
  let vhigh = 0.9*$vsup
  let vlow = 0.1*$vsup

  * check Q low in reset
  let qreset1 = 99
  let qreset2 = 99
  let t1 = tdel
  meas tran qreset1 max v(q) from=$&t1 to=$&trun1
  let t1 = tstop1+2*period+0.2e-9
  meas tran qreset2 max v(q) from=$&t1 to=$&trun2
  let reset_ok = (qreset1 lt vlow) and (qreset2 lt vlow)

  * find the first Q edge after each release
  let ck1 = -1
  let q1 = -1
  let ck2 = -1
  let q2 = -1
  meas tran ck1 when v(ck)=$&vmid rise=1 from=$&trun1
  meas tran q1 when v(q)=$&vmid rise=1 from=$&trun1
  meas tran ck2 when v(ck)=$&vmid rise=1 from=$&trun2
  meas tran q2 when v(q)=$&vmid rise=1 from=$&trun2
  let delay1 = q1-ck1
  let delay2 = q2-ck2
  let found = (ck1 gt 0) and (q1 gt 0) and (ck2 gt 0) and (q2 gt 0)
  let first_ok = found and (delay1 gt 0) and (delay1 lt period) and (delay2 gt 0) and (delay2 lt period)

  * check eight full-swing Q periods after the second release
  let rise_a = -1
  let rise_b = -1
  let fall_a = -1
  let fall_b = -1
  let t1 = trun2+4*period
  meas tran rise_a when v(q)=$&vhigh rise=1 from=$&t1
  meas tran rise_b when v(q)=$&vhigh rise=9 from=$&t1
  meas tran fall_a when v(q)=$&vlow fall=1 from=$&t1
  meas tran fall_b when v(q)=$&vlow fall=9 from=$&t1
  let rise_error = abs((rise_b-rise_a)/(16*period)-1)
  let fall_error = abs((fall_b-fall_a)/(16*period)-1)
  let found = (rise_a gt 0) and (rise_b gt 0) and (fall_a gt 0) and (fall_b gt 0)
  let period_ok = found and (rise_error lt 0.01) and (fall_error lt 0.01)

  * check the duty cycle of one Q period
  let up = -1
  let down = -1
  meas tran up when v(q)=$&vmid rise=1 from=$&t1
  meas tran down when v(q)=$&vmid fall=1 from=$&up
  let duty = (down-up)/(2*period)
  let duty_ok = (up gt 0) and (down gt up) and (duty gt 0.3) and (duty lt 0.7)

  let pass = reset_ok and first_ok and period_ok and duty_ok
  let delay1_ps = delay1*1e12
  let delay2_ps = delay2*1e12
  echo "div2 at $f GHz: pass $&pass (reset $&reset_ok, first edge $&first_ok, period $&period_ok, duty $&duty_ok), first-edge delays $&delay1_ps and $&delay2_ps ps"

  * measure power and delay at 0.8 GHz
  if $f = 0.8
    let idd = 0
    let t2 = rise_a+16*period
    meas tran idd avg i(vdiv) from=$&rise_a to=$&t2
    let power_uw = -idd*$vsup*1e6
    let power_ok = (idd lt 0) and (rise_a gt 0) and pass
    set power = "$&power_uw"
    set qdelay = "$&delay2_ps"
    set powerok = "$&power_ok"
  end

  if pass = 0
    break
  end
  set fmax = $f
end

echo "f_max_ghz = $fmax"
if $powerok = 1
  echo "power_uw = $power"
  echo "q_delay_ps = $qdelay"
else
  echo "div2: power measurement at 0.8 GHz failed"
end
.endc
.end
