arihold datasheet
=================

arihold is a self-biased ring PLL for SKY130 at 1.8 V that multiplies a 50 MHz
reference by N = 8 to 16 (even) to 400 to 800 MHz. This edition covers the
first transistor cut of the analog blocks, the controller pll_ctrl and the loop
model. The noise budget, the layout and the controller's place-and-route flow
are not built yet. Every figure below comes from schematic simulation unless it
says otherwise.

Operation
---------

The tri-state PFD drives two replica-biased charge pumps. Each pump segment
keeps its sink and source running and steers them, with the PFD's true and
complement outputs, into the output while on and into a dump node near the
output while off, so no switch opens onto the output from a node at a rail.
The integral pump (two unit segments) charges C1 (68 pF at tt, cap_mim_m3_1)
through the transmission-gate hold switch and dumps into VBP. The proportional
pump (M = N/2 unit segments) drives VX, the reference input of the bias
generator, and dumps into VCB. VX is connected to VCB, a follower of VCTRL,
through M parallel res_high_po units, so Ip R is the same for every N and the
proportional charge never reaches C1. The bias generator's
replica and amplifier set VBN so that a ring half-stage with its load gate at VX
swings down to VX, and the VBP output stage of M segments copies that level
onto the ring's load gates. The frequency falls as VCTRL rises.

The ring has three differential stages with symmetric loads and a 4-bit binary
band bank on each of its six nodes (band 0 is the fastest). An off capacitor's
plate is held at VBP through a long-channel keeper. START is sampled on the
rising edge of REF, and the resulting RUN releases the ring, the TSPC divide-by-2
and the counter together, so the first FB edge follows the releasing REF edge
by N VCO periods plus a fixed delay.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - 1.8 V analog supply and ground
   * - REF
     - in
     - 50 MHz reference
   * - CLKOUT
     - out
     - 400 to 800 MHz core clock, drives 200 fF
   * - FB
     - out
     - divided clock
   * - WIDE
     - out
     - set by a phase error over 0.25 ns since the last WIDE_CLR
   * - WIDE_CLR
     - in
     - clears WIDE and holds it clear while high
   * - BAND0 to BAND3
     - in
     - band code, 0 is the fastest band
   * - DIVM0 to DIVM2
     - in
     - M - 4, also selects the proportional segments
   * - PUMP_EN
     - in
     - low holds the PFD in reset, so both pumps are off
   * - HOLD
     - in
     - high opens the hold switch
   * - PRESET
     - in
     - high ties VCTRL to VPRE
   * - PD
     - in
     - high powers down the bias generator, ring and buffers
   * - START
     - in
     - low stops the ring and resets the dividers; its rise takes effect on the next REF edge
   * - CLK_EN
     - in
     - CLKOUT enable, glitch-free
   * - VCTRL
     - analog
     - control voltage on C1, brought out for test and for the benches

Results against the specification
---------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - Run and source
     - Status
   * - lock_phase
     - 200 ps at most
     - 9.3
     - 23.0
     - 11.1
     - loop bench, settling run (schematic; ring, buffers and dividers behavioural)
     - met
   * - lock_freq
     - 0.1% at most
     - 0.0015
     - 0.0015
     - 0.0040
     - loop bench, settling run (schematic; ring, buffers and dividers behavioural)
     - met
   * - leak_drift
     - 25% at most
     - 1.12
     - 5.85
     - 1.48
     - loop bench, settling run (schematic; ring, buffers and dividers behavioural)
     - met
   * - power
     - 16 mW at most, tt
     - 3.97
     - 
     - 
     - loop bench, transistor run (schematic, every block as transistors)
     - met
   * - spur
     - -32 dBc at most
     - -45.6
     - -50.2
     - -63.1
     - loop bench, transistor run (schematic, every block as transistors)
     - met
   * - pump_mismatch
     - 10% at most over 10 samples
     - 7.87
     - 8.00
     - 9.63
     - pump bench (schematic, ten fixed-seed mismatch samples; sign-off takes them at tt_025C_1v80, the ss and ff figures are from signoff sim at those corners)
     - met

The figures are from ``signoff sim signoff/arihold.toml loop`` and ``... pump``
at each corner on the code of commit e30e13c. ``.ci/run`` on a clean clone of
commit 4fa3515, which changed only documents since, gave the same figures for
every row that sign-off runs, ended SIGNOFF OPEN and took 16.5 minutes on this
machine (8 cores), the loop bench 11.1 to 16.4 minutes a corner within it. The
loop bench's time-out went from 40 to 60 minutes after that run, as a guard
against a hung run on the slower CI machine. In this edition ``.ci/run`` on a clean clone of commit b8b2962, with the same
analog cells, gave exactly these figures in 19 minutes on this machine. Kept bands and loop gains at the
lock point, from the loop bench's own oscillator runs and its start run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - band kept for 800 MHz
     - 2
     - 1
     - 6
   * - KVCO at 800 MHz (MHz/V)
     - -1398
     - -1919
     - -959
   * - ring in the loop, pumps off, 30 to 50 ns after the release (MHz)
     - 801.6
     - 786.4
     - 797.9
   * - start delay past N VCO periods (ns)
     - 1.44
     - 1.38
     - 1.17
   * - current found with the pumps off (nA)
     - -0.02
     - -0.06
     - 0.02
   * - injected current found (nA, 50 injected)
     - 50.6
     - 52.9
     - 50.7

The transistor run (every block as transistors, started in lock with FB about
50 to 100 ps late) counted 16 VCO periods in each of its nine FB periods at
every corner. FB against REF over its ten cycles, in ps:

.. list-table::
   :header-rows: 1

   * - Corner
     - FB - REF at each REF edge (ps)
     - walk, first and last three cycles (ps a cycle)
   * - tt_025C_1v80
     - 48 4 11 25 34 40 48 51 54 53
     - -7.8, 1.8
   * - ss_105C_1v71
     - 84 38 18 -6 -26 -39 -47 -51 -53 -52
     - -30.1, -1.7
   * - ff_n40C_1v89
     - 45 22 10 1 -9 -12 -14 -15 -15 -15
     - -14.7, -0.1

The logic rows come from the logic bench, which runs pll_ctrl on the
SystemVerilog models with the tt parameter set (model with logic): 23 cases, no
failure, and no unknown output after reset in the Icarus reset test. The pll_ctrl
user guide lists the cases, the registers and the sequences.

The rows not listed above stand on the pending list, which gives the reason for
each: range_low, range_high, band_overlap, temperature_margin and top_margin
(oscillator bench), wake_error (hold bench), relock, relock_phase,
bandwidth_min, bandwidth_max and peaking (model bench), leak_reading (leak
bench), model_agreement, jitter (noise budget) and the flow rows. The stretch
row spur_prediction has no bench yet.

Second cut, not in this edition
-------------------------------

A second cut of the analog blocks repaired the design review's findings T1 to
T5: a six-bit bank of unit capacitors on a ring stage of twice the size, the
pump unit current from VDD through 21 pieces of the loop resistor's res_high_po
piece, C2 in M switched units, and a VCB follower and resistor units kept alive
in standby. It was merged and then taken out of analog/ again, because the loop
bench's transistor run could not start in lock on it at ss_105C_1v71 (spur -26.3
dBc with the 4-bit ring, -30.3 dBc at tt with the six-bit ring). The oscillator,
hold, model and leak benches were written and run on it. Their figures, all on
the schematic under ``signoff sim`` unless noted, are given here for the next
cut and are not this edition's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - Run
   * - Iu Ru (mV)
     - 162.9
     - 160.3
     - 170.5
     - pump deck through benches/rundeck
   * - pump mismatch, worst of 10 samples (%)
     - 6.39
     - 5.96
     - 7.39
     - pump bench
   * - wake error after 50 us at 105 C (%)
     - 0.016
     - 0.047
     - 0.008
     - hold bench, 4-bit ring
   * - lowest and highest -3 dB bandwidth over N (MHz)
     - 2.17, 2.23
     - 2.15, 2.23
     -
     - model bench, six-bit ring
   * - largest peaking (dB)
     - 0.77
     - 0.61
     -
     - model bench, six-bit ring
   * - relock (us) and largest phase error after lock (ns)
     - 1.14, 0.134
     - 1.30, 0.229
     -
     - model bench, six-bit ring
   * - leak reading, worst error (%)
     - 38.8
     - not measured
     - 50.2
     - leak bench, six-bit ring; every reading but the one across temperature within 9.5%

On the six-bit bank at ss_105C_1v71 the oscillator's own runs gave 116 MHz for
the slowest band at 0.85 V, 1699 MHz for the fastest at 0.45 V, a smallest
overlap of 90.7% and 1045.5 MHz in band 0 at VPRE (30.7% above 800 MHz), read
from the waveforms of a stepped run that stopped in its temperature cases. The
design notes give the failures met on the way.

Block benches
-------------

The block benches are plain ngspice decks in ``benches/`` that ``make blocks``
runs outside sign-off at the three corners of the specification and at the
crossings ss_n40C_1v71 and ff_105C_1v71. The figures below are from those decks
on the schematic, without mismatch. The counter's START clear was added after
its bench had run at the five corners. The counter bench was run again at
tt_025C_1v80 alone and gave the same figures.

.. list-table:: PFD (benches/pfd.sp), 15 fF on each pump output
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - ss_n40C_1v71
     - ff_105C_1v71
   * - reset pulse (ps), 150 to 300 planned
     - 211
     - 268
     - 172
     - 270
     - 213
   * - WIDE threshold (ns), 0.25 planned
     - 0.248
     - 0.348
     - 0.187
     - 0.342
     - 0.227
   * - worst gain error from 2 to 20 ps (ps)
     - 1.96
     - 2.10
     - 2.01
     - 1.87
     - 2.13
   * - power at 50 MHz in lock (uW)
     - 56
     - 52
     - 61
     - 49
     - 57

.. list-table:: Output buffer (benches/outbuf.sp), two instances, 200 fF on CLKOUT
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - ss_n40C_1v71
     - ff_105C_1v71
   * - CLKOUT duty cycle, worst from 400 to 800 MHz (%)
     - 50.2
     - 50.9
     - 49.1
     - 49.1
     - 50.2
   * - power of both at 800 MHz (uW)
     - 1801
     - 1575
     - 2101
     - 1493
     - 1746
   * - highest frequency tested with full swing (MHz)
     - 2000
     - 2000
     - 2000
     - 1600
     - 2000

.. list-table:: Dividers (benches/div2.sp, benches/counter.sp)
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - ss_n40C_1v71
     - ff_105C_1v71
   * - div2 highest working input (GHz)
     - 4.0
     - 3.0
     - 4.5
     - 3.0
     - 4.5
   * - counter FB period at M = 4 and 8, 400 MHz clock (ns)
     - 10, 20
     - 10, 20
     - 10, 20
     - 10, 20
     - 10, 20
   * - first FB edge after release (clock periods, M = 4 and 8)
     - 4, 8
     - 4, 8
     - 4, 8
     - 4, 8
     - 4, 8
   * - counter power at M = 8, 400 MHz (uW)
     - 107
     - 99
     - 117
     - 94
     - 105

.. list-table:: Hold cell with C1 (benches/hold_leak.sp), at 105 C for the leakage
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - C1 (pF)
     - 68.0
     - 76.0
     - 60.4
   * - worst hold-node leakage at 105 C, VCTRL 0.5 to 1.3 V (nA), 1.5 planned
     - 0.15
     - 0.29
     - 0.14
   * - worst pedestal (mV), 0.5 planned
     - 0.14
     - 0.11
     - 0.17

At ff_105C_1v71 the hold bench reads 0.75 nA, in the case where VPRE is held 0.5 V above VCTRL = 1.3 V and so sits above the 1.71 V supply.

The hold cell misses two of its own targets. The preset settles in 1.5 to
2.0 us from a 5 kohm source instead of about 1 us, and at ss_n40C_1v71 the
closed hold switch drops up to 162 mV at 10 uA near VCTRL = 0.9 V, where the
nfet and pfet thresholds add up to more than the supply.

The floor bench (``benches/floor.sp``, run by ``make blocks``, not by sign-off) starts
the PFD, pumps, bias generator and hold cell with VCTRL at VDD and FB stopped.
At tt_025C_1v80 (``benches/rundeck`` on the code of commit e30e13c, schematic)
VBN still sits at 0.56 V with VCTRL at VDD, UP stays on, and the pump current
pulls VCTRL down to 1.0 V in 7.8 us and to VPRE in 9.2 us. The other corners
were not run.

Crossings
---------

``make crossings`` runs the block decks at the crossings that the
specification's ranges allow. The figures below are from its run on the
first-cut cells of this edition (``signoff sim benches/crossings.toml``,
schematic, no mismatch). The pump bench's run at the crossings had not finished
when this edition was closed and is not recorded.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v71
     - ff_105C_1v71
     - ff, 25 C, 1.8 V, R and C high
     - ss, 25 C, 1.8 V, R and C low
   * - PFD reset pulse (ps), 150 to 300 planned
     - 270
     - 212
     - 189
     - 241
   * - WIDE threshold (ns), 0.25 planned
     - 0.342
     - 0.227
     - 0.205
     - 0.313
   * - CLKOUT duty cycle, worst (%)
     - 49.0
     - 50.4
     - 49.4
     - 50.3
   * - output buffer current with PD high (nA)
     - 0.2
     - 3747
     - 151
     - 1.0
   * - div2 highest working input (GHz)
     - 3.0
     - 4.5
     - 4.5
     - 3.5
   * - counter highest clock (GHz)
     - 0.8
     - 1.4
     - 1.6
     - 1.0
   * - hold switch drop at 10 uA, worst (mV)
     - 162
     - 4.4
     - 5.9
     - 20.0
   * - hold-node leakage, worst (nA)
     - 0.004
     - 0.81
     - 0.004
     - 0.004
   * - pedestal (mV)
     - 0.10
     - 0.14
     - 0.13
     - 0.15
   * - preset settling (us)
     - 7.06
     - 1.53
     - 2.00
     - 1.86

Every block kept working at the crossings. The known misses of the hold cell
grow at ss_n40C_1v71: the closed switch drops 162 mV near VCTRL = 0.9 V and the
preset takes 7.1 us to settle. The WIDE threshold is 0.34 ns at the cold slow
crossing, and the output buffers draw 3.7 uA with PD high at ff_105C_1v71.
These stand on the pending list.

Run times
---------

The loop bench took 9.9, 9.7 and 14.2 minutes at tt_025C_1v80, ss_105C_1v71 and
ff_n40C_1v89 under ``signoff sim`` on this machine (8 cores), the three corners
side by side with a floor deck, each corner using at most three cores at a time.
Before the changes that the design notes list, it took 23 minutes at
ff_n40C_1v89 on this machine, and in CI it ran past its 40-minute time-out. The
transistor run of the release cycle and ten reference cycles is the longest
part (8 to 11 minutes). A whole transistor run of the settling and the leakage
windows was not made, because 1.5 us at tt_025C_1v80 had not finished after 26
minutes.
