pfd block bench
.include ../analog/pfd.spice

* Supply
VDD vdd 0 {vdd}

* REF and FB through 500 ohm, 50 ps edges
VREF refsrc 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
VFB fbsrc 0 pulse(0 {vdd} 2n 50p 50p 9.95n 20n)
RREF refsrc ref 500
RFB fbsrc fb 500

* Controls from the logic, 50 ps edges
VEN ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
VCLR clrsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
REN ensrc en 500
RCLR clrsrc clr 500

XPFD ref fb en clr up upb dn dnb wide vdd 0 pfd

* Pump switch gates on the outputs, one logic input on WIDE
CUP up 0 15f
CUPB upb 0 15f
CDN dn 0 15f
CDNB dnb 0 15f
CWIDE wide 0 5f

.option method=trap
.control
set num_threads=1
let vsup = @vdd[dc]
let vhalf = vsup / 2
set vs = "$&vsup"
set vh = "$&vhalf"
set fails = 0

* Run the locked case
echo "pfd: lock at 50 MHz"
tran 2p 101n 0 10p
if time[length(time) - 1] lt 0.999 * 101n
  set fails = 1
  echo "pfd: transient stopped early"
end
let upr = 1e30
let upf = 1e30
let dnr = 1e30
let dnf = 1e30
let ubf = 1e30
let ubr = 1e30
let dbf = 1e30
let dbr = 1e30
let iavg = 1e30
meas tran upr when v(up)=$vh rise=5
meas tran upf when v(up)=$vh fall=5
meas tran dnr when v(dn)=$vh rise=5
meas tran dnf when v(dn)=$vh fall=5
meas tran ubf when v(upb)=$vh fall=5
meas tran ubr when v(upb)=$vh rise=5
meas tran dbf when v(dnb)=$vh fall=5
meas tran dbr when v(dnb)=$vh rise=5
meas tran iavg avg i(vdd) from=41n to=101n
let bad = (upr gt 1e29) + (upf gt 1e29) + (dnr gt 1e29) + (dnf gt 1e29) + (ubf gt 1e29) + (ubr gt 1e29) + (dbf gt 1e29) + (dbr gt 1e29) + (iavg gt 1e29)
if bad gt 0
  set fails = 1
  echo "pfd: lock measurements failed"
else
  let reset_pulse_ps = 1e12 * ((upf + dnf) / 2 - (upr + dnr) / 2)
  let skew1 = 1e12 * (upr - ubf)
  let skew2 = 1e12 * (upf - ubr)
  let skew3 = 1e12 * (dnr - dbf)
  let skew4 = 1e12 * (dnf - dbr)
  echo "pfd: complement skews $&skew1 $&skew2 $&skew3 $&skew4 ps (UP rise, UP fall, DN rise, DN fall)"
  let complement_skew_ps = abs(skew1)
  foreach skew skew2 skew3 skew4
    if abs($skew) gt complement_skew_ps
      let complement_skew_ps = abs($skew)
    end
  end
  let power_uw = -1e6 * iavg * vsup
  echo "reset_pulse_ps = $&reset_pulse_ps"
  echo "complement_skew_ps = $&complement_skew_ps"
  echo "power_uw = $&power_uw"
end

* Hold the pumps off while REF and FB run, then enable on a REF falling edge
echo "pfd: PUMP_EN low for four cycles, FB 1 ns late"
alter @vfb[pulse] = [ 0 $vs 3n 50p 50p 9.95n 20n ]
alter @ven[pwl] = [ 0 0 92n 0 92.05n $vs ]
tran 2p 141n 0 10p
if time[length(time) - 1] lt 0.999 * 141n
  set fails = 1
  echo "pfd: transient stopped early"
end
let upmax = 1e30
let dnmax = 1e30
let up1r = 1e30
let up1f = 1e30
let dn1r = 1e30
let dn1f = 1e30
let up2r = 1e30
let up2f = 1e30
let dn2r = 1e30
let dn2f = 1e30
meas tran upmax max v(up) from=0.6n to=92n
meas tran dnmax max v(dn) from=0.6n to=92n
meas tran up1r when v(up)=$vh rise=1
meas tran up1f when v(up)=$vh fall=1
meas tran dn1r when v(dn)=$vh rise=1
meas tran dn1f when v(dn)=$vh fall=1
meas tran up2r when v(up)=$vh rise=2
meas tran up2f when v(up)=$vh fall=2
meas tran dn2r when v(dn)=$vh rise=2
meas tran dn2f when v(dn)=$vh fall=2
let bad = (upmax gt 1e29) + (dnmax gt 1e29) + (up1r gt 1e29) + (up1f gt 1e29) + (dn1r gt 1e29) + (dn1f gt 1e29) + (up2r gt 1e29) + (up2f gt 1e29) + (dn2r gt 1e29) + (dn2f gt 1e29)
if bad gt 0
  set fails = 1
  echo "pfd: enable measurements failed"
else
  let disabled_peak_v = upmax
  if dnmax gt upmax
    let disabled_peak_v = dnmax
  end
  let first_edge_ns = 1e9 * up1r
  let first_diff_ps = 1e12 * ((up1f - up1r) - (dn1f - dn1r))
  let settled_diff_ps = 1e12 * ((up2f - up2r) - (dn2f - dn2r))
  let first_error_ps = first_diff_ps - settled_diff_ps
  echo "disabled_peak_v = $&disabled_peak_v"
  echo "first_edge_ns = $&first_edge_ns"
  echo "first_diff_ps = $&first_diff_ps"
  echo "first_error_ps = $&first_error_ps"
end
alter @ven[pwl] = [ 0 0 0.5n 0 0.55n $vs ]

* Sweep small FB delays for the dead zone, one edge pair each
echo "pfd: dead zone sweep"
set gain_err = 0
set dead = 0
set diff_m5 = 0
set diff_p5 = 0
foreach lag -20 -10 -5 -2 2 5 10 20
  let tfb = 2n + $lag * 1p
  set tfb = "$&tfb"
  alter @vfb[pulse] = [ 0 $vs $tfb 50p 50p 9.95n 20n ]
  tran 1p 4.5n 0 5p
  if time[length(time) - 1] lt 0.999 * 4.5n
    set fails = 1
    echo "pfd: transient stopped early"
  end
  let upr = 1e30
  let upf = 1e30
  let dnr = 1e30
  let dnf = 1e30
  meas tran upr when v(up)=$vh rise=1
  meas tran upf when v(up)=$vh fall=1
  meas tran dnr when v(dn)=$vh rise=1
  meas tran dnf when v(dn)=$vh fall=1
  let bad = (upr gt 1e29) + (upf gt 1e29) + (dnr gt 1e29) + (dnf gt 1e29)
  if bad gt 0
    set fails = 1
    echo "pfd: dead zone measurement failed at $lag ps"
  else
    let diff = 1e12 * ((upf - upr) - (dnf - dnr))
    echo "pfd: FB $lag ps late gives UP - DN = $&diff ps"
    if $lag eq -5
      set diff_m5 = "$&diff"
    end
    if $lag eq 5
      set diff_p5 = "$&diff"
    end
    let worst = abs(diff - $lag)
    if worst gt $gain_err
      set gain_err = "$&worst"
    end
    if diff * $lag lt 0.5 * $lag * $lag
      let mag = abs($lag)
      if mag gt $dead
        set dead = "$&mag"
      end
    end
  end
end
let slope = ( $diff_p5 - $diff_m5 ) / 10
echo "gain_error_ps = $gain_err"
echo "gain_near_zero = $&slope"
echo "deadzone_ps = $dead"

* Show single WIDE cases, each from a cleared flag
echo "pfd: WIDE cases"
foreach lag 150 400 -150 -400
  let tfb = 2n + $lag * 1p
  set tfb = "$&tfb"
  alter @vfb[pulse] = [ 0 $vs $tfb 50p 50p 9.95n 20n ]
  tran 2p 5n 0 20p
  if time[length(time) - 1] lt 0.999 * 5n
    set fails = 1
    echo "pfd: transient stopped early"
  end
  let wv = 1e30
  meas tran wv find v(wide) at=4.9n
  if wv gt 1e29
    set fails = 1
    echo "pfd: WIDE measurement failed at $lag ps"
  else
    let flag = wv gt $vh
    if $lag gt 0
      echo "wide_up_{$lag}ps = $&flag"
    else
      let mag = -$lag
      echo "wide_dn_{$&mag}ps = $&flag"
    end
  end
end

* Clear a set flag, then hold it clear through a wide difference
echo "pfd: WIDE_CLR clears and holds"
alter @vfb[pulse] = [ 0 $vs 2.4n 50p 50p 1n 2n ]
alter @vclr[pwl] = [ 0 $vs 0.5n $vs 0.55n 0 3.8n 0 3.85n $vs 6.8n $vs 6.85n 0 ]
tran 2p 8n 0 20p
if time[length(time) - 1] lt 0.999 * 8n
  set fails = 1
  echo "pfd: transient stopped early"
end
let wset = 1e30
let wclr = 1e30
let whold = 1e30
let wrel = 1e30
meas tran wset find v(wide) at=3.7n
meas tran wclr find v(wide) at=4.3n
meas tran whold max v(wide) from=4.3n to=6.8n
meas tran wrel find v(wide) at=7.9n
let bad = (wset gt 1e29) + (wclr gt 1e29) + (whold gt 1e29) + (wrel gt 1e29)
if bad gt 0
  set fails = 1
  echo "pfd: WIDE_CLR measurements failed"
else
  let flag = wset gt $vh
  echo "wide_before_clear = $&flag"
  let flag = wclr gt $vh
  echo "wide_after_clear = $&flag"
  let flag = whold gt $vh
  echo "wide_during_clear = $&flag"
  let flag = wrel gt $vh
  echo "wide_after_release = $&flag"
end
alter @vclr[pwl] = [ 0 $vs 0.5n $vs 0.55n 0 ]

* Bisect the WIDE threshold for each sign
echo "pfd: WIDE threshold search"
set search_fails = 0
foreach sign 1 -1
  set lower = 0.05
  set upper = 0.6
  repeat 9
    let mid = ( $lower + $upper ) / 2
    set mid = "$&mid"
    let tfb = 2n + $sign * $mid * 1n
    set tfb = "$&tfb"
    alter @vfb[pulse] = [ 0 $vs $tfb 50p 50p 9.95n 20n ]
    tran 2p 5n 0 20p
    if time[length(time) - 1] lt 0.999 * 5n
      set fails = 1
      echo "pfd: transient stopped early"
    end
    let wv = 1e30
    meas tran wv find v(wide) at=4.9n
    if wv gt 1e29
      set search_fails = 1
    end
    if wv gt $vh
      set upper = $mid
    else
      set lower = $mid
    end
  end
  let thr = ( $lower + $upper ) / 2
  if $sign gt 0
    set thr_up = "$&thr"
  else
    set thr_dn = "$&thr"
  end
end
if $search_fails gt 0
  set fails = 1
  echo "pfd: WIDE threshold search failed"
else
  let thr = ( $thr_up + $thr_dn ) / 2
  echo "wide_threshold_up_ns = $thr_up"
  echo "wide_threshold_dn_ns = $thr_dn"
  echo "wide_threshold_ns = $&thr"
end
echo "measure_failures = $fails"
.endc
.end
