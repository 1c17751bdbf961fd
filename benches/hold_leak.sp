Hold cell leakage, pedestal, preset and switch drop
.include ../analog/hold.spice

.param vmid=0.9 rail=0 vpre_source=1.4 hold_rise=1u hold_width=11u preset_rise=1 idrop=10u

* Cell under test
Vsupply vdd 0 {vdd}
X1 pump vctrl vpre hold preset vdd 0 hold

* Pump emulation
Vmid mid 0 {vmid*(1-rail)+vdd*rail}
Rpump mid pump 1meg
Cpump pump 0 50f $ integral pump output, estimate
Cload vctrl 0 10f $ bias amplifier input, estimate

* Preset source
Vpre_source pre_source 0 {vpre_source}
Rpre pre_source vpre 5k

* Controls
Vhold_source hold_source 0 pulse(0 {vdd} {hold_rise} 100p 100p {hold_width} 1)
Rhold hold_source hold 500
Vpreset_source preset_source 0 pulse(0 {vdd} {preset_rise} 100p 100p 1 2)
Rpreset preset_source preset 500

* Closed hold switch under a steady pump current
Vsupply_drop vdd_drop 0 {vdd}
X2 pump_drop vctrl_drop vpre_drop 0 0 vdd_drop 0 hold
Vforce vctrl_drop 0 0.9
Ipump_drop 0 pump_drop {idrop}
Vpre_drop vpre_drop 0 0.9

.option method=trap reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20

.control
set num_threads=1
set drop_fails = 0
set leak_fails = 0
set preset_fails = 0

* Sweep the drop with the pump current each way
echo "hold_leak: switch drop at 10 uA each way, VCTRL 0.3 to 1.4 V"
set drop_worst = 0
set drop_low = 0
set drop_mid = 0
set drop_high = 0
foreach current 10u -10u
  alterparam idrop = $current
  reset
  dc vforce 0.3 1.4 0.01
  let drop = abs(v(pump_drop) - v(vctrl_drop)) * 1000
  let drop_peak = vecmax(drop)
  if drop_peak > $drop_worst
    set drop_worst = "$&drop_peak"
  end
  let low = -1
  let mid = -1
  let high = -1
  meas dc low find drop at=0.5
  meas dc mid find drop at=0.9
  meas dc high find drop at=1.3
  if low < 0 | mid < 0 | high < 0
    echo "hold_leak: a drop measurement failed"
    let count = $drop_fails + 1
    set drop_fails = "$&count"
  end
  if low > $drop_low
    set drop_low = "$&low"
  end
  if mid > $drop_mid
    set drop_mid = "$&mid"
  end
  if high > $drop_high
    set drop_high = "$&high"
  end
end

* Hold at each VCTRL with VPRE above and below
set leak_worst = 0
set rise_worst = 0
set fall_worst = 0
set follow_worst = 0
set supply_worst = 0
foreach level 0.5 0.9 1.3
  set worst_here = 0
  foreach offset 0.5 -0.5
    echo "hold_leak: leakage and pedestal at VCTRL $level V, VPRE offset $offset V"
    let source = $level + $offset
    alterparam vmid = $level
    alterparam rail = 0
    alterparam vpre_source = "$&source"
    alterparam hold_rise = 1u
    alterparam hold_width = 11u
    alterparam preset_rise = 1
    reset

    * Read the leakage as the current in C1's plates, as a series 0 V source there would
    save all @c.x1.xc1a.c1[i] @c.x1.xc1b.c1[i] @c.x1.xc1c.c1[i] @c.x1.xc1d.c1[i]
    tran 10n 13u
    let into_c1 = @c.x1.xc1a.c1[i] + @c.x1.xc1b.c1[i] + @c.x1.xc1c.c1[i] + @c.x1.xc1d.c1[i]
    let follow = v(pump) - v(vctrl)
    let leak = 1
    let follow_mean = 1
    let supply = 1
    let before_rise = -999
    let after_rise = -999
    let before_fall = -999
    let after_fall = -999
    meas tran leak avg into_c1 from=4u to=11.5u
    meas tran follow_mean avg follow from=4u to=11.5u
    meas tran supply avg i(vsupply) from=4u to=11.5u
    meas tran before_rise find v(vctrl) at=0.99u
    meas tran after_rise find v(vctrl) at=1.5u
    meas tran before_fall find v(vctrl) at=11.99u
    meas tran after_fall find v(vctrl) at=12.5u
    if leak = 1 | follow_mean = 1 | supply = 1 | before_rise = -999 | after_rise = -999 | before_fall = -999 | after_fall = -999
      echo "hold_leak: a hold measurement failed"
      let count = $leak_fails + 1
      set leak_fails = "$&count"
    end

    * Keep the worst of each figure
    let leak_na = leak * 1e9
    if abs(leak_na) > abs($worst_here)
      set worst_here = "$&leak_na"
    end
    if abs(leak_na) > $leak_worst
      let magnitude = abs(leak_na)
      set leak_worst = "$&magnitude"
    end
    let rise_mv = (after_rise - before_rise) * 1000
    let fall_mv = (after_fall - before_fall) * 1000
    if abs(rise_mv) > abs($rise_worst)
      set rise_worst = "$&rise_mv"
    end
    if abs(fall_mv) > abs($fall_worst)
      set fall_worst = "$&fall_mv"
    end
    let follow_mv = abs(follow_mean) * 1000
    if follow_mv > $follow_worst
      set follow_worst = "$&follow_mv"
    end
    let supply_ua = -supply * 1e6
    if supply_ua > $supply_worst
      set supply_worst = "$&supply_ua"
    end
    echo "hold_leak: leak $&leak_na nA, pedestal $&rise_mv mV rising, $&fall_mv mV falling"
  end
  if $level = 0.5
    set leak_low = "$worst_here"
  end
  if $level = 0.9
    set leak_mid = "$worst_here"
  end
  if $level = 1.3
    set leak_high = "$worst_here"
  end
end

* Preset from either rail, with C1 from the charge delivered
set settle_worst = 0
set c1_pf = 0
foreach target 0.6 1.1
  foreach start 0 1
    echo "hold_leak: preset to $target V from rail $start"
    alterparam vmid = 0
    alterparam rail = $start
    alterparam vpre_source = $target
    alterparam hold_rise = 0.5u
    alterparam hold_width = 1
    alterparam preset_rise = 1u
    reset
    tran 10n 20u
    let settle = -1
    if $start = 0
      let edge = $target - 0.01
      meas tran settle when v(vctrl)=edge rise=1
    else
      let edge = $target + 0.01
      meas tran settle when v(vctrl)=edge fall=1
    end
    let charge = 0
    let begin = -999
    let finish = -999
    let preset_current = (v(pre_source) - v(vpre)) / 5k
    meas tran charge integ preset_current from=0.9u to=20u
    meas tran begin find v(vctrl) at=0.9u
    meas tran finish find v(vctrl) at=20u
    if settle < 0 | charge = 0 | begin = -999 | finish = -999
      echo "hold_leak: preset to $target V from rail $start did not settle within 19 us"
      let count = $preset_fails + 1
      set preset_fails = "$&count"
    else
      let settle_us = (settle - 1.00005u) * 1e6
      if settle_us > $settle_worst
        set settle_worst = "$&settle_us"
      end
      let capacitance = charge / (finish - begin) * 1e12
      set c1_pf = "$&capacitance"
      echo "hold_leak: settled within 10 mV in $&settle_us us, C1 $&capacitance pF"
    end
  end
end

* Report the figures whose measurements all succeeded
if $drop_fails = 0
  let drop_low = $drop_low
  let drop_mid = $drop_mid
  let drop_high = $drop_high
  let drop_max = $drop_worst
  echo "drop_0v5_mv = $&drop_low"
  echo "drop_0v9_mv = $&drop_mid"
  echo "drop_1v3_mv = $&drop_high"
  echo "drop_max_mv = $&drop_max"
end
if $leak_fails = 0
  let leak_low = $leak_low
  let leak_mid = $leak_mid
  let leak_high = $leak_high
  let leak_max = $leak_worst
  let rise = $rise_worst
  let fall = $fall_worst
  let pedestal = abs(rise)
  if abs(fall) > pedestal
    let pedestal = abs(fall)
  end
  let follow_error = $follow_worst
  let supply = $supply_worst
  echo "leak_0v5_na = $&leak_low"
  echo "leak_0v9_na = $&leak_mid"
  echo "leak_1v3_na = $&leak_high"
  echo "leak_max_na = $&leak_max"
  echo "pedestal_rise_mv = $&rise"
  echo "pedestal_fall_mv = $&fall"
  echo "pedestal_mv = $&pedestal"
  echo "follow_error_mv = $&follow_error"
  echo "supply_ua = $&supply"
end
if $c1_pf > 0
  let c1 = $c1_pf
  echo "c1_pf = $&c1"
end
if $preset_fails = 0
  let settle = $settle_worst
  echo "preset_settle_us = $&settle"
end
let failures = $drop_fails + $leak_fails + $preset_fails
if failures > 0
  echo "hold_leak: $&failures cases failed, their figures are not printed"
end
.endc

.end
