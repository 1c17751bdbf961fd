counter divide-by-M bench
.include ../analog/counter.spice

.param tck=2.5n
.param tckstart=26.25n

* supply the counter alone, the drivers on their own
VCNT vdd_cnt 0 {vdd}
VAUX vdd_aux 0 {vdd}

* drive REF at 50 MHz, rising at 5 ns
VREF ref_src 0 pulse(0 {vdd} 4.975n 50p 50p 9.95n 20n)
RREF ref_src ref 500

* raise START on a falling REF edge and drop it near the end
VSTART start_src 0 pwl(0 0 14.975n 0 15.025n {vdd} 134.975n {vdd} 135.025n 0)
RSTART start_src start 500

* start CK 1.25 ns after the releasing REF edge, as the ring would
* The inverter has the sizes of the div2 output stage that drives CK.
VCKIN ck_src 0 pulse({vdd} 0 {tckstart-25p} 50p 50p {tck/2-50p} {tck})
RCK ck_src ck_in 500
XDRVP ck ck_in vdd_aux vdd_aux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVN ck ck_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CCKW ck 0 3f $ wire from div2, as in the div2 cell

* set DIVM
VD0 divm0_src 0 0
VD1 divm1_src 0 0
VD2 divm2_src 0 0
RD0 divm0_src divm0 500
RD1 divm1_src divm1 500
RD2 divm2_src divm2 500

XDUT ck ref start divm0 divm1 divm2 fb run vdd_cnt 0 counter

* load FB with the PFD and the logic, RUN with the ring and div2
CFB fb 0 20f
CRUN run 0 15f

.option method=trap

.control
set num_threads=1
set errors = 0

* read the supply
op
let vsup = v(vdd_cnt)
set vsup = "$&vsup"

* run every M at 400 MHz, then M = 8 at higher clock rates
set ckmax = 0
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  setplot const
  let divm = $run
  let fck = 0.4
  if $run gt 4
    let divm = 4
    let fck = 0.4+0.1*($run - 4)
    if $run gt 8
      let fck = 0.8+0.2*($run - 8)
    end
  end
  let m = divm+4
  let period = 1e-9/fck
  let width = period/2-50e-12
  let tstep = period/50
  let tstart = 26.225e-9
  let tend = 170e-9
  if $run gt 4
    let tend = tstart+(3*m+3)*period
  end
  let bit0 = $vsup*(divm-2*floor(divm/2))
  let bit1 = $vsup*(floor(divm/2)-2*floor(divm/4))
  let bit2 = $vsup*floor(divm/4)
  alter @vd0[dc] = $&bit0
  alter @vd1[dc] = $&bit1
  alter @vd2[dc] = $&bit2
  alter @vckin[pulse] = [ $vsup 0 $&tstart 50e-12 50e-12 $&width $&period ]
  set mtext = "$&m"
  set ftext = "$&fck"
  tran $&tstep $&tend
  let vmid = 0.5*$vsup
  let vlow = 0.1*$vsup

  * find RUN, the first CK edge after it, and three FB edges
  let trun = -1
  let tck0 = -1
  let fb1 = -1
  let fb2 = -1
  let fb3 = -1
  let fbfall = -1
  meas tran trun when v(run)=$&vmid rise=1
  meas tran tck0 when v(ck)=$&vmid rise=1 from=$&trun
  meas tran fb1 when v(fb)=$&vmid rise=1 from=$&trun
  meas tran fb2 when v(fb)=$&vmid rise=2 from=$&trun
  meas tran fb3 when v(fb)=$&vmid rise=3 from=$&trun
  meas tran fbfall when v(fb)=$&vmid fall=1 from=$&fb1
  let found = (trun gt 0) and (tck0 gt trun) and (fb1 gt tck0) and (fb2 gt fb1) and (fb3 gt fb2) and (fbfall gt fb1)

  * count CK periods from the first CK edge to the edge that raised FB
  let tckfb = -1
  if found
    meas tran tckfb when v(ck)=$&vmid rise=last from=$&tck0 to=$&fb1
  end
  let cycles = (tckfb-tck0)/period
  let delay_ns = (fb1-tckfb)*1e9
  let later_delay_ns = (fb2-tck0-2*m*period)*1e9
  let period_ns = (fb3-fb2)*1e9
  let first_period_ns = (fb2-fb1)*1e9
  let high_cycles = (fbfall-fb1)/period

  * check FB low before the first edge
  let fbreset = 99
  let t1 = 6e-9
  let t2 = tck0+period
  meas tran fbreset max v(fb) from=$&t1 to=$&t2

  let cycles_ok = found and (tckfb gt 0) and (abs(cycles-m) lt 0.01)
  let period_ok = found and (abs(period_ns/(m*period*1e9)-1) lt 0.005) and (abs(first_period_ns/(m*period*1e9)-1) lt 0.005)
  let delay_ok = abs(later_delay_ns-delay_ns) lt 0.05*period*1e9
  let pass = cycles_ok and period_ok and delay_ok and (fbreset lt vlow) and (high_cycles gt 0.5)
  echo "counter M = $mtext at $ftext GHz: pass $&pass, first edge after $&cycles CK periods plus $&delay_ns ns (later edges $&later_delay_ns ns), FB period $&period_ns ns, FB high $&high_cycles CK periods, FB before release $&fbreset V"

  * record the 400 MHz figures
  if $run lt 5
    if pass = 0
      let errors_now = $errors+1
      set errors = "$&errors_now"
    end
    if m = 4
      set period4 = "$&period_ns"
      set cycles4 = "$&cycles"
      set found4 = "$&found"
    end
    if m = 8
      set period8 = "$&period_ns"
      set cycles8 = "$&cycles"
      set delay8 = "$&delay_ns"
      set found8 = "$&found"
      let run_delay_ns = (trun-25e-9)*1e9
      set rundelay = "$&run_delay_ns"

      * measure power over three FB periods
      let idd = 0
      let t2 = fb2+3*m*period
      meas tran idd avg i(vcnt) from=$&fb2 to=$&t2
      let power_uw = -idd*$vsup*1e6
      set power = "$&power_uw"

      * check FB held low after START falls, with CK still running
      let trunfall = -1
      let fbafter = 99
      meas tran trunfall when v(run)=$&vmid fall=1 from=$&fb3
      let t1 = trunfall+1e-9
      meas tran fbafter max v(fb) from=$&t1 to=$&tend
      let stop_ok = (trunfall gt 130e-9) and (fbafter lt vlow)
      set stopok = "$&stop_ok"
      echo "counter: RUN falls at $&trunfall s, FB at most $&fbafter V after it"
    end
  end

  * keep the highest clock rate that passes at M = 8
  if $run gt 4
    if pass = 0
      break
    end
    set ckmax = $ftext
  end
end

if $found4 = 1
  echo "fb_period_m4_ns = $period4"
  echo "first_edge_cycles_m4 = $cycles4"
else
  echo "counter: M = 4 measurement failed"
end
if $found8 = 1
  echo "fb_period_m8_ns = $period8"
  echo "first_edge_cycles_m8 = $cycles8"
  echo "fb_delay_ns = $delay8"
  echo "run_delay_ns = $rundelay"
  echo "power_uw = $power"
  echo "stop_ok = $stopok"
else
  echo "counter: M = 8 measurement failed"
end
echo "m_errors = $errors"
echo "ck_max_ghz = $ckmax"
.endc
.end
