outbuf block bench
.include ../analog/outbuf.spice

* Supply for both buffers
VDD vdd 0 {vdd}

* Ring outputs through 1 kohm, high at VDD, low level set by the control voltage
VP psrc 0 pulse(0.5 {vdd} 1n 150p 150p 475p 1.25n) ac 1
VN nsrc 0 pulse({vdd} 0.5 1n 150p 150p 475p 1.25n)
RP psrc inp 1k
RN nsrc inn 1k

* Controls from the logic, 50 ps edges
VEN ensrc 0 pwl(0 {vdd} 1n {vdd})
VPD pdsrc 0 pwl(0 0 1n 0)
REN ensrc en 500
RPD pdsrc pd 500

* CLKOUT buffer into the pad load, divider buffer into the TSPC input
XCLK inp inn en pd clkout vdd 0 outbuf
XDIV inp inn vdd pd ckdiv vdd 0 outbuf
CCLK clkout 0 200f
CDIV ckdiv 0 10f

.option method=trap
.control
set num_threads=1
let vsup = @vdd[dc]
let vhalf = vsup / 2
let vlo10 = vsup / 10
let vhi90 = 0.9 * vsup
set vs = "$&vsup"
set vh = "$&vhalf"
set v10 = "$&vlo10"
set v90 = "$&vhi90"
set fails = 0

* Measure duty cycle and power from 400 to 800 MHz at both ring swings
echo "outbuf: duty cycle"
set duty_min = 100
set duty_max = 0
set duty_worst = 50
set div_worst = 50
set power_max = 0
foreach fmhz 400 600 800
  if $fmhz eq 400
    set edge = 250p
  end
  if $fmhz eq 600
    set edge = 200p
  end
  if $fmhz eq 800
    set edge = 150p
  end
  foreach low 0.5 1.1
    let per = 1e-6 / $fmhz
    let pw = per / 2 - $edge
    let tstop = 1n + 14 * per
    let tstep = per / 100
    set per = "$&per"
    set pw = "$&pw"
    set tstop = "$&tstop"
    set tstep = "$&tstep"
    alter @vp[pulse] = [ $low $vs 1n $edge $edge $pw $per ]
    alter @vn[pulse] = [ $vs $low 1n $edge $edge $pw $per ]
    tran $tstep $tstop 0 $tstep
    if time[length(time) - 1] lt 0.999 * $tstop
      set fails = 1
      echo "outbuf: transient stopped early"
    end
    let r6 = 1e30
    let r11 = 1e30
    let iavg = 1e30
    meas tran r6 when v(clkout)=$vh rise=6
    meas tran r11 when v(clkout)=$vh rise=11
    meas tran iavg avg i(vdd) from=$&r6 to=$&r11
    let bad = (r6 gt 1e29) + (r11 gt 1e29) + (iavg gt 1e29)
    let high = 0
    let dhigh = 0
    set high = 0
    set dhigh = 0
    foreach k 6 7 8 9 10
      let rk = 1e30
      let fk = 1e30
      let drk = 1e30
      let dfk = 1e30
      meas tran rk when v(clkout)=$vh rise=$k
      meas tran fk when v(clkout)=$vh fall=$k
      meas tran drk when v(ckdiv)=$vh rise=$k
      meas tran dfk when v(ckdiv)=$vh fall=$k
      let bad = bad + (rk gt 1e29) + (fk gt 1e29) + (drk gt 1e29) + (dfk gt 1e29)
      let sum = $high + fk - rk
      set high = "$&sum"
      let sum = $dhigh + dfk - drk
      set dhigh = "$&sum"
    end
    let d6 = 1e30
    let d11 = 1e30
    meas tran d6 when v(ckdiv)=$vh rise=6
    meas tran d11 when v(ckdiv)=$vh rise=11
    let bad = bad + (d6 gt 1e29) + (d11 gt 1e29)
    if bad gt 0
      set fails = 1
      echo "outbuf: duty measurement failed at $fmhz MHz, low level $low V"
    else
      let duty = 100 * $high / (r11 - r6)
      let dduty = 100 * $dhigh / (d11 - d6)
      let fout = 5e-6 / (r11 - r6)
      let power = -1e6 * iavg * vsup
      echo "outbuf: $fmhz MHz, low level $low V: CLKOUT $&fout MHz duty $&duty %, divider buffer duty $&dduty %, power $&power uW"
      if duty lt $duty_min
        set duty_min = "$&duty"
      end
      if duty gt $duty_max
        set duty_max = "$&duty"
      end
      if abs(duty - 50) gt abs($duty_worst - 50)
        set duty_worst = "$&duty"
      end
      if abs(dduty - 50) gt abs($div_worst - 50)
        set div_worst = "$&dduty"
      end
      if ($fmhz eq 800) & (power gt $power_max)
        set power_max = "$&power"
      end
    end
  end
end
echo "duty_pct = $duty_worst"
echo "duty_min_pct = $duty_min"
echo "duty_max_pct = $duty_max"
echo "duty_div_pct = $div_worst"
echo "power_uw = $power_max"

* Find the highest clock that still gives a full swing at the right frequency
echo "outbuf: speed"
set fmax = 0
set stop = 0
foreach fmhz 1100 1300 1600 2000
  set pass = 1
  foreach low 0.5 1.1
    let per = 1e-6 / $fmhz
    let pw = per / 2 - 100p
    let tstop = 1n + 24 * per
    let tstep = per / 100
    let tfrom = 1n + 14 * per
    set per = "$&per"
    set pw = "$&pw"
    set tstop = "$&tstop"
    set tstep = "$&tstep"
    set tfrom = "$&tfrom"
    alter @vp[pulse] = [ $low $vs 1n 100p 100p $pw $per ]
    alter @vn[pulse] = [ $vs $low 1n 100p 100p $pw $per ]
    tran $tstep $tstop 0 $tstep
    if time[length(time) - 1] lt 0.999 * $tstop
      set fails = 1
      echo "outbuf: transient stopped early"
    end
    let vmin = 1e30
    let vmax = 1e30
    let r1 = 1e30
    let r2 = 1e30
    meas tran vmin min v(clkout) from=$tfrom to=$tstop
    meas tran vmax max v(clkout) from=$tfrom to=$tstop
    meas tran r1 when v(clkout)=$vh rise=10
    meas tran r2 when v(clkout)=$vh rise=20
    let bad = (vmin gt 1e29) + (vmax gt 1e29) + (r1 gt 1e29) + (r2 gt 1e29)
    if bad gt 0
      set pass = 0
      echo "outbuf: $fmhz MHz, low level $low V: no clock"
    else
      let fout = 10e-6 / (r2 - r1)
      echo "outbuf: $fmhz MHz, low level $low V: CLKOUT $&fout MHz from $&vmin V to $&vmax V"
      if (vmin gt $v10) | (vmax lt $v90) | (abs(fout - $fmhz) gt 0.01 * $fmhz)
        set pass = 0
      end
    end
  end
  if ($pass eq 1) & ($stop eq 0)
    set fmax = $fmhz
  else
    set stop = 1
  end
end
echo "fmax_mhz = $fmax"

* Toggle EN at several clock phases at 800 MHz and look for short pulses
echo "outbuf: enable and disable mid-stream"
alter @vp[pulse] = [ 0.5 $vs 1n 150p 150p 475p 1.25n ]
alter @vn[pulse] = [ $vs 0.5 1n 150p 150p 475p 1.25n ]
alter @ven[pwl] = [ 0 0 5.37n 0 5.42n $vs 11.93n $vs 11.98n 0 17.11n 0 17.16n $vs 23.78n $vs 23.83n 0 29.52n 0 29.57n $vs 35.05n $vs 35.1n 0 ]
tran 12.5p 40n 0 12.5p
if time[length(time) - 1] lt 0.999 * 40n
  set fails = 1
  echo "outbuf: transient stopped early"
end
set runts = 0
set pulses = 0
set k = 1
set more = 1
while $more eq 1
  let rk = 1e30
  let fk = 1e30
  meas tran rk when v(clkout)=$vh rise=$k
  meas tran fk when v(clkout)=$vh fall=$k
  if (rk gt 1e29) | (fk gt 1e29)
    set more = 0
  else
    let width = fk - rk
    if width lt 0.4 * 1.25n
      let count = $runts + 1
      set runts = "$&count"
      echo "outbuf: short pulse at $&rk s, width $&width s"
    end
    set pulses = $k
    let next = $k + 1
    set k = "$&next"
  end
end
set k = 1
set more = 1
while $more eq 1
  let rk = 1e30
  meas tran rk when v(clkout)=$v10 rise=$k
  if rk gt 1e29
    set more = 0
  else
    let next = $k + 1
    set k = "$&next"
  end
end
let low_count = $k - 1
set k = 1
set more = 1
while $more eq 1
  let rk = 1e30
  meas tran rk when v(clkout)=$v90 rise=$k
  if rk gt 1e29
    set more = 0
  else
    let next = $k + 1
    set k = "$&next"
  end
end
let high_count = $k - 1
let partial = abs(low_count - high_count)
let runt_count = $runts + partial
let dpeak1 = 1e30
let dpeak2 = 1e30
meas tran dpeak1 max v(clkout) from=16n to=17n
meas tran dpeak2 max v(clkout) from=28.5n to=29.5n
if (dpeak1 gt 1e29) | (dpeak2 gt 1e29) | ($pulses lt 10)
  set fails = 1
  echo "outbuf: enable measurements failed"
else
  let disabled_peak_v = dpeak1
  if dpeak2 gt dpeak1
    let disabled_peak_v = dpeak2
  end
  echo "outbuf: $pulses full pulses, $&low_count rises past 10 %, $&high_count rises past 90 %"
  echo "runt_count = $&runt_count"
  echo "enabled_pulses = $pulses"
  echo "disabled_peak_v = $&disabled_peak_v"
end
alter @ven[pwl] = [ 0 $vs 1n $vs ]

* Power down for 10 ns with the ring running, then start again
echo "outbuf: power-down"
alter @vpd[pwl] = [ 0 0 3n 0 3.05n $vs 13n $vs 13.05n 0 ]
tran 12.5p 25n 0 12.5p
if time[length(time) - 1] lt 0.999 * 25n
  set fails = 1
  echo "outbuf: transient stopped early"
end
let pdpeak = 1e30
let restart = 1e30
meas tran pdpeak max v(clkout) from=5n to=13n
meas tran restart when v(clkout)=$vh rise=1 td=13n
if (pdpeak gt 1e29) | (restart gt 1e29)
  set fails = 1
  echo "outbuf: power-down measurements failed"
else
  let restart_ns = 1e9 * (restart - 13n)
  echo "pd_out_peak_v = $&pdpeak"
  echo "pd_restart_ns = $&restart_ns"
end

* Take the static supply current in power-down, both buffers
alter @vpd[pwl] = [ 0 $vs 1n $vs ]
op
let pd_current_na = -1e9 * i(vdd)
echo "pd_current_na = $&pd_current_na"
alter @vpd[pwl] = [ 0 0 1n 0 ]

* Find the input capacitance of one buffer at both input states
echo "outbuf: input capacitance"
set cmax = 0
foreach start 0.5 $vs
  alter @vp[pulse] = [ $start $vs 1n 150p 150p 475p 1.25n ]
  ac lin 1 100meg 100meg
  let cin = abs(imag(i(vp))) / (2 * pi * 100e6) / 2
  let cin_ff = 1e15 * real(cin)
  echo "outbuf: INP at $start V: $&cin_ff fF a pin"
  if cin_ff gt $cmax
    set cmax = "$&cin_ff"
  end
end
echo "cin_ff = $cmax"
echo "measure_failures = $fails"
.endc
.end
