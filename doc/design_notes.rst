Design notes
============

Each entry records a failure met while the blocks were designed, its cause and
the fix. The runs named here are schematic simulations at the corner given.

Ring loads at twice the minimum length left no control window
-------------------------------------------------------------

With the symmetric loads at L = 0.3 um the ring drew 42 uA at VCTRL = 0.8 V
(tt_025C_1v80) and did not oscillate. The pfet_01v8 threshold rises steeply with
length in the kit's model (a W = 4 um device carries 74 uA at L = 0.15 um and
5.5 uA at L = 0.3 um for a 1.0 V gate drive), so the loads were nearly off over
the whole window. The loads, the input pair and the replica now use L = 0.15 um.
Only the tails keep L = 0.3 um. The flicker-noise benefit of longer loads is
given up.

The VBP output stage followed the segment count
------------------------------------------------

In the first bias cell a disabled VBP segment cut only its tail. Its diode loads
stayed on VBP and its input device still sank current, so VBP read 0.52 V with
four segments and 0.73 V with eight at VCTRL = 0.68 V. Each segment now has a
pfet enable in its load supply and an nfet enable in its tail, and the replica
carries always-on copies of both so that the drops match.

Segment code decoded wrongly
----------------------------

The first decoder gave S4 = DIVM0 and not DIVM1 and not DIVM2, so M = 8 enabled
seven segments. S4 is now the OR of the three bits, built as a NAND of their
complements.

Replica amplifier starved at the top of the window
--------------------------------------------------

The bias amplifier's tail was first gated by VCTRL to make it self-biased. At
VCTRL = 1.0 V its current fell to almost nothing, the start-up pull-up won, and
VBN rose to 1.6 V with the ring running fast. The tails of both amplifiers in
the bias cell now come from a res_high_po reference.

Weak tuning in the middle of the window
---------------------------------------

At tt_025C_1v80 band 4 runs from 939 MHz at VCTRL = 0.4 V to 708 MHz at 0.8 V,
a relative gain near 0.5 /V at the preset point against the 2.2 to 3 /V that the
plan assumed. The minimum-length loads are velocity saturated, so the stage
delay follows the load current only weakly until the loads approach threshold,
where the gain rises to about 2 /V. The ring was kept and the loop was designed
from the measured gains.

The proportional path through VBP changed sign over the corners
---------------------------------------------------------------

The plan injected the proportional pump into VBP, with the VBP stage's 1/gm as
the loop resistor. With VBN held at its bias point, the loop bench's oscillator
runs measured the ring's gain to VBP alone as +1835 MHz/V at tt_025C_1v80 in
band 2 and -590 MHz/V at ss_105C_1v71 in band 1 at VCTRL = 0.627 V, so the
proportional path would have turned into positive feedback there. The gain to
VBP alone is also strongly nonlinear (at ss_105C_1v71 in band 0 it reads 555
MHz/V below the bias point and 3345 MHz/V above it), so no loop resistor on
VBP alone can be trusted. The proportional pump now drives VX, the
bias generator's reference input, which sits at the far end of an M-unit
res_high_po resistor from a follower of VCTRL. VX feeds the replica and its
amplifier, so a kick moves VBN and VBP together as VCTRL would, with the static
gain's sign at every corner. The follower returns the proportional current, so
none of it reaches C1, and Ip R stays constant over N because the resistor has
M units in parallel. The integral pump went from four segments to two to keep
the zero near a seventh of the crossover.

Pump mismatch, three attempts
-----------------------------

The pump_mismatch row (10% over ten mismatch samples) was missed by the first
two cuts. The first pumps, with W = 0.42 um sinks at L = 0.5 um, reached 19.5%
in the second of two samples. Sinks of 1 x 1.2 um and sources of 3 x 1.2 um
brought the worst of four samples to 13.9% with the four-segment integral pump,
and 11.0% of ten at tt_025C_1v80 with two segments (12.4% once the segments
steered their current). The third cut quadrupled the gate area at the same W/L:
sinks of 2 x 2.4 um and sources of 6 x 2.4 um, with the VNP diode and the
amplifier's tail mirror taken to L = 2.4 um alike. The pump bench (signoff sim,
schematic, ten samples a corner) then gave 7.9%, 8.0% and 9.6% at
tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89.

Pump replica loop with too little gain
--------------------------------------

A 46 kohm resistor from the replica node to VREF kept the replica loop stable
without a large capacitor, but its loop gain was near 20 and the pumps
mismatched by 11% at VCTRL = 0.6 V. The resistor is now 500 kohm and VPB carries
3.7 pF to VDD as the dominant pole. The nominal mismatch is at most 4.8% over
0.45 to 1.0 V.

Pump bench compared two instances
---------------------------------

The first pump bench measured the up current of one instance and the down
current of another, so the mismatch of their separate VNP bias chains counted
as up/down mismatch (35% in one sample). The bench now switches one instance
between up and down.

Band bank plates drifted the frequency
--------------------------------------

The first band bank switched each capacitor's bottom plate to ground and held an
off plate up with a weak pfet keeper to VDD. An off plate swings above VDD with
the ring, the keeper's junction clamps it, and its DC level relaxes for hundreds
of ns. In the first transistor loop run (tt_025C_1v80) the ring ran 1.7% slow
at the control voltage found by the oscillator runs and crept back over 200 ns,
so the run started in lock drifted to 940 ps of phase error. Two fixes failed
before the one kept. Transmission gates on the node side put their channel
resistance in series with the capacitor at mid-rail, and the ring stopped
oscillating in bands 8 and 15. A floating plate with no keeper drifted by 0.4%
over 300 ns. The off plate is now held at VBP by an nfet keeper of L = 2 um,
where its swing forward-biases no junction. The frequency settles within 60 ns
of the ring starting and then moves by less than 0.2%.

Replica load drew 100 nA from C1
--------------------------------

With the pumps off, the loop bench's behavioural run found 103 nA flowing out
of C1. The integral pump's replica load, 500 kohm from the replica node to
VREF, had VCTRL as VREF, so any offset of the replica node drove current into
the filter. The integral pump now takes VBP, the bias cell's buffered copy of
VCTRL, as its reference. The pumps-off current then read 0.16 nA.

Oscillator runs caught the start-up transient
---------------------------------------------

The first oscillator runs of the loop bench timed five periods from the third
rising edge after the ring started, and read up to 1.7% high against the
running ring. The runs now time five periods starting 10 ns after the ring
starts.

Transistor run started off frequency
------------------------------------

In the loop the ring ran 0.18% (tt_025C_1v80) to 0.84% (ss_105C_1v71) slower
than the oscillator runs had found at the same VCTRL, so the transistor run that
starts 100 ps from lock walked to 220 ps and 1 ns of phase error while the loop
pulled the frequency in. The bench's check that the phase error shrinks failed
although the correction had the right sign. The start run now measures the
ring's frequency in the loop with the pumps off and moves the starting VCTRL by
the difference over KVCO, and the check now requires the cycle-to-cycle walk of
FB to fall to under half its starting value.

The moved starting VCTRL then cost a whole VCO period. In the CI run the
transistor run's ring started 1.16 ns later than the start run's, because the
output buffers' enable latches power up in whatever state the operating point
gives, and one of them swallowed the first pulse. The first comparison came
1.3 ns late instead of 100 ps. The transistor run now starts from the start
run's operating point, with the same VCTRL, and pulls the remaining frequency
error in as it runs.

Pump switches shared charge with the filter
-------------------------------------------

In the transistor runs VCTRL rose by 0.4 to 0.8 mV over the first five
comparisons at every corner, against a lagging FB that needs it to fall. A PFD
and integral-pump deck with C1 replaced by a source at 0.68 V (the deck that is
now benches/pump_charge.sp, run on the old pump at tt_025C_1v80, schematic)
found +9.6 fC a comparison at zero phase error, and zero net charge only with
FB 500 ps late. Each segment's switches opened onto OUT from
source nodes parked at the rails: the pfet source node sat near VDD and gave up
about 1.1 V of its charge, more than the nfet side took. The loop settled at a
static phase offset instead, 166 ps at ss_105C_1v71 in the settling run.

Each segment now steers its current: the source runs all the time, into OUT
while its switch is on and into a dump node through a matching switch driven by
the complement while it is off. The integral pump dumps into VBP, the buffered
copy of VCTRL, and the proportional pump into VCB, the follower that VX returns
to. benches/pump_charge.sp on the final pump (``benches/rundeck`` at
tt_025C_1v80, schematic) finds +1.07 fC at zero phase error, zero net charge at
about 60 ps, and a slope of 16 fC/ns. In the loop bench (signoff sim at each corner,
schematic, with the start run of that time) VCTRL no longer rises first. The
settling run's phase error fell to 9, 22 and 11 ps (tt, ss, ff), from 55, 166
and 60 ps in the run just before, and the spur to -42.0, -42.2 and -42.8 dBc,
from -33.4, -23.3 and -30.3 dBc in the CI run of commit 1bf43be. The pump
bench's worst mismatch over ten samples went from 11.0% to 12.4% at
tt_025C_1v80; "Pump mismatch, three attempts" above gives the third attempt on that row.

Loop bench over its time-out in CI
----------------------------------

The CI run of the first submission stopped the loop bench at ff_n40C_1v89 after
the 40 minutes set for it; the same bench took 23 minutes on this machine. The
bench ran fifteen oscillator runs one after another (8.5 minutes), a start run
of 2.5 reference cycles (4 minutes) and the transistor run of 12.75 cycles (12
minutes). Each ngspice run spends 10 to 50 s reading the kit's models before it
simulates. Now:

- the band search runs with VCTRL following VPRE, so no run is needed first to
  find VPRE, and the search's own runs at the kept band and the next one are
  reused instead of being run again;
- the secant search starts from the kept band's search run, and stops at 0.1%
  of the target instead of 0.02%, well inside the frequency the start run
  corrects afterwards;
- the VBN and VBP gains come from one-sided steps about a forced base point,
  three runs side by side instead of four;
- the oscillator runs stop after five periods past an 8 ns settling time;
- every deck uses KLU, which cut the transistor run by about 20% in a
  100 ns trial (tt_025C_1v80: 257 s against 329 s, the same 4138 time points);
- the transistor run has the ten cycles of its window and the release cycle,
  not twelve, and the settling run starts beside the start run.

The bench then took 9.9, 9.7 and 14.2 minutes (tt, ss, ff) under signoff sim,
the three corners side by side on this machine.

Output buffers powered up either way
------------------------------------

The retiming flip-flops of both output buffers take whatever state the
operating point gives, and one that powers up disabled swallows the ring's
first pulses. The transistor runs now start with both buffers' flip-flops set
through .ic, as they are in lock.

Oscillator runs timed the ring before the bias generator settled
----------------------------------------------------------------

After the ring starts, VBP dips by 8 mV and the ring runs up to 15% fast for
some 30 ns at ss_105C_1v71 while the bias generator settles (transistor run,
schematic). The oscillator runs time the ring 8 ns after its start, so they read
it fast, and the in-loop frequency with the pumps off came 0.8% below them at
ss_105C_1v71. The start run now times the ring from 30 to 50 ns after the
release, the transistor run starts at the VCTRL that this frequency gives, and
its REF edges sit on the first FB edge that the start run gave, scaled to the
moved frequency. The oscillator runs themselves still time the ring 8 ns after
its start, so the band, VCTRL and gains they give carry that error; the loop
bench corrects only the starting VCTRL. The oscillator bench, not built yet,
must time the ring after the bias generator has settled (its pending row says
so).

Transistor loop too slow for a full leakage run
-----------------------------------------------

The bias cell with two pumps and the ring took 2.9 ms of CPU per Newton
iteration and about 150 iterations per nanosecond at a 25 ps step limit. A
whole-transistor run of 1.5 us at tt_025C_1v80 had not finished after 26
minutes and was stopped, and the later transistor run of 16 reference cycles
took 16 to 20 minutes a corner. The settling and the leakage windows would need
well over an hour a corner. The loop bench therefore uses the two runs that the
specification allows past 30 minutes a corner. The settling run, with the ring,
buffers and dividers behavioural and fitted to the bench's own oscillator runs
at that corner, gives the lock figures and the leakage windows. The transistor
run of every block, started in lock, gives the count, the sign of the
correction, the spur and the power.

Block cells
-----------

These failures were met while the PFD, output buffer, dividers and hold cell
were designed on their own block decks.

PFD output stage hung on the flip-flop
   The pass gate feeding UPB loaded the flip-flop output, giving 460 ps clock
   to output and a 700 ps reset pulse. An inverter now isolates the flip-flop
   before the split into the true and complement paths.

PFD static offset from a lone wire load
   A wire capacitor on UP alone gave 3 to 4 ps of UP minus DN offset. All four
   pump outputs now carry the same wire load.

PFD gates sensitive to input order
   The reset gate's stack order and an AOI difference detector made the WIDE
   threshold differ by 100 ps between signs. The pull-downs are now split into
   two stacks of opposite order, and each side has its own NAND with the same
   input order. The signs now differ by 8 to 18 ps.

PFD gain rose near zero phase error
   Output chains slower than the reset pulse shortened the later flip-flop's
   pulse, giving a slope of up to 1.45 and 13 ps of gain error at 20 ps
   (ss_105C_1v71). A balanced, faster output chain brought the slope to 1.09 to
   1.10.

WIDE threshold spread over the corners
   An RC delay of res_high_po and MIM gave a threshold of 0.18 to 0.39 ns. An
   eight-inverter delay line with a coincidence NAND gives 0.19 to 0.35 ns.

PFD reset pulse long at the cold slow corner
   ss_n40C_1v71 gave 304 ps against the 300 ps plan. Resizing brought the range
   over the five corners to 172 to 270 ps.

Output buffer enable passed with no clock
   The synchroniser's power-down clear stored a 1 in its master, so EN passed
   as soon as PD fell. The master now clears through a NAND with PD inverted,
   and OUT starts on the third clock edge after PD falls.

CLKOUT duty low at the cold slow corner
   The 200 fF load rose slowly and the duty cycle was 47.7% at ss_n40C_1v71.
   The final pfet went from 12 to 14 um, giving 49.1 to 50.9%.

Divider resets disagreed with the clock level
   A counter flip-flop that reset both latches low, and a div2 that forced only
   its output, could produce an edge with no clock when released while the
   clock was high. The master now resets high and the slave low, and div2 holds
   its internal node low with a RUN-gated pfet in series with the precharge.
   These were found while writing the netlists and confirmed by the benches'
   releases at either clock level.

Hold switch drop near 1 V
   A hold pfet at L = 0.25 um dropped 35 to 44 mV at 10 uA near VCTRL = 1.1 V.
   L = 0.15 um brought the drop to at most 10.6 mV except at ss_n40C_1v71. A
   dummy pfet of two thirds the width cancels the larger pfet's charge, keeping
   the pedestal at or below 0.17 mV.

C1 short at the low capacitor corner
   Four plates of 87 um gave 54 pF at ff. Plates of 92 um give 60.4 pF.

Hold buffer headroom
   A cascode bias at L = 4 um left 0.36 V on the top current sources at 105 C
   and a 2.2 mV follow error at 1.5 V. L = 2 um keeps the error at 1.2 mV or
   less from 0.3 to 1.4 V.

Inline comments
---------------

An asterisk after a device on the same line stops ngspice with "unknown
parameter (*)". Inline notes use a dollar sign.

Band bank too coarse, with no room for layout at the top
--------------------------------------------------------

The first cut's 4-bit bank stepped by up to 24% between adjacent codes, and its
fastest band reached only about 950 MHz at ss_105C_1v71 at VPRE, against the
1040 MHz that an extracted ring needs in the schematic. The bank now has six
binary bits, and the ring stage is twice the bias replica's half-stage. The
figures below come from ngspice runs of the schematic (bias generator, ring,
both output buffers and div2, VCTRL at VPRE, timed from 40 ns after the start)
made while the bank was sized, outside sign-off.

- Six bits of 1 um unit MIM capacitors on the first-cut stage ran at 750 MHz in
  code 0 at ss_105C_1v71, slower than the 4-bit bank (900 MHz in the same run).
  The off plates' switches, keepers and bottom plates add about as much as the
  node's own load, and the same stage with no bank ran at 1745 MHz.
- Doubling every stage device, with the bank's switches cut to about 0.1 um a
  unit, gave 1292 MHz in code 0 at ss_105C_1v71, but code 63 still ran at
  528 MHz at ff_n40C_1v89 with VCTRL at 1.0 V, so range_low would fail.
- A 1.25 um unit gave 1166 MHz and 365 MHz. The control window then had to end
  at 0.85 V (next entry), where code 63 at ff_n40C_1v89 ran at 471 MHz.
- A 1.5 um unit gave 345 MHz in code 63 at ff_n40C_1v89 with VCTRL at 0.85 V,
  and 324 MHz once its switches were widened (next entries but one), with
  995 MHz in code 0 at ss_105C_1v71, under the 1040 MHz needed.
- The 1.35 um unit kept gives 1069 MHz in code 0 at ss_105C_1v71 at VPRE, in
  the sweep of the osc bench's run at that corner. Its code 63 at ff_n40C_1v89
  has not been run; scaling from the 1.5 um runs puts it near 375 MHz at 0.85 V.

Both ends are now held by rows (top_margin at ss_105C_1v71, range_low), and the
osc bench gives the figures of record.

Ring stops near the top of the pumps' compliance
------------------------------------------------

At tt_025C_1v80 in code 0 with VCTRL at 1.0 V the ring started, then its
differential swing shrank to under 1 mV by 80 ns while the frequency crept
up (schematic, bias generator and loads as in the loop). The loads are then
within about 0.1 V of their threshold, and the stage's small-signal gain falls
to about 2, which three stages cannot sustain. The swing of OUTP over 38 to
50 ns and over 88 to 100 ns after the start, in code 0:

======================  ========  ==============  ==============
Corner                  VCTRL     Early (V p-p)   Late (V p-p)
======================  ========  ==============  ==============
ss_105C_1v71            0.85 V    0.355           0.332
ss_105C_1v71            0.90 V    0.275           0.246
ss_105C_1v71            0.95 V    0.215           0.173
tt_025C_1v80            0.85 V    0.250           0.250
tt_025C_1v80            0.90 V    0.169           0.162
======================  ========  ==============  ==============

The control window is now 0.45 to 0.85 V, and the osc bench fails a run whose
OUTP swing falls under 100 mV after the settling time. The pumps and the hold
cell need not serve lock points above 0.85 V.

Oscillator runs at the top of the window settle slowly
------------------------------------------------------

In code 0 at 1.0 V (tt_025C_1v80) the period still moved by 0.84% between the
first and second half of its timing window 40 ns after the start. VBP follows
VCTRL through its 2 pF decoupling with a time constant of tens of ns: after a
step of VCTRL from 0.69 to 0.45 V at ss_105C_1v71, VBP was still moving 40 ns
later. The osc bench therefore checks that the period has stopped moving, and
runs a point again with twice the settling time when it has not.

Bank switches too small for their capacitors
--------------------------------------------

The first osc bench run of the 1.5 um unit bank (signoff sim at ss_105C_1v71,
schematic, stopped after 33 of 192 sweep points) read 1072 MHz in code 0 at
VPRE and 1093 MHz in code 4, so adding bit 2 made the ring faster, and code 8
ran faster than code 7. The switches had been cut to about 0.014 um per fF to
keep the off plates light, which put about 65 ps of RC behind bit 2's 27 fF
against a stage delay near 190 ps. An ngspice run of codes 0, 3 and 4 (same
corner and schematic) showed bit 2's grounded plate still swinging by 0.22 V
peak to peak and the ring node's swing falling from 0.66 to 0.44 V, so the
lossy load ran the ring faster instead of slower. The switches are now sized
from the stage delay at the fastest band that first uses each bit, from about
0.06 um per fF in bit 0 to 0.02 um per fF in bit 5.

Band chosen cold needs VCTRL above the window when hot
------------------------------------------------------

The osc bench run at ss_105C_1v71 (signoff sim, schematic, stopped in its
temperature cases) found VPRE at 0.691 V at 105 C and 0.513 V at -40 C, with
the process and supply of that corner. The band search at -40 C keeps bands 11,
8, 5, 3 and 1 for N = 8 to 16, which run at 412 to 821 MHz at VPRE there. At
105 C those bands reach their targets only above VCTRL = 0.85 V (band 1 runs at
840 MHz at 0.85 V against 800 MHz, band 11 at 470 MHz against 400 MHz), where
the ring is close to stopping (see "Ring stops near the top of the pumps'
compliance"). The same run at -40 C and VCTRL = 0.85 V saw periods of 14 to
16 ns that wandered from cycle to cycle. The reverse direction holds: the bands
kept at 105 C (19, 13, 9, 7 and 4) reach their targets at -40 C near 0.41 to
0.43 V. The temperature_margin row cannot be met while VPRE moves by 0.18 V
over temperature and the ring stops near 0.9 V. VPRE and the stage's gain at
low load current are the open items, and the bank's step size does not help.

Most significant bit ran the ring faster
----------------------------------------

In the same run code 32 ran at 270.4 MHz at VPRE against 261.4 MHz in code 31.
The bit 5 switch has about 0.017 um per fF, the least of the bank, and its RC
weakens the 32-unit capacitor as the 65 ps behind bit 2 did in the earlier cut.
The largest step elsewhere is 9.4% (code 3 to 4), and adjacent bands still
overlap by 91% of the narrower span, so the search still lands within one step.
The bit 5 switch needs about twice its width, at the cost of about 4 fF on the
fastest band's nodes.

The bit 5 switch is now 7.4 um, drawn as two fingers on either side of one drain.
The off plate then sees the drain junction of the old 3.7 um switch, and the
fastest band gains only the second finger's gate overlap. In the osc bench run
at ss_105C_1v71 (signoff sim, schematic) every code ran slower than the code
below it at both ends of the control window. Code 32 ran at 445.8 MHz against
475.0 MHz in code 31 at 0.45 V, and code 16 at 785.0 MHz against 804.5 MHz in
code 15. Code 0 at VPRE (0.6906 V) ran at 1045.5 MHz, so top_margin fell from
33.7% to 30.7%, against its floor of 30%.

Loop bench stopped in its lock-point fit with the new ring
----------------------------------------------------------

signoff sim of the loop bench at tt_025C_1v80 on the six-bit ring (schematic)
kept band 12 at 809.4 MHz at VPRE (0.679 V) and found 800.74 MHz at VCTRL =
0.6865 V, then stopped: the VBN and VBP gains from its forced-bias runs give
-546 MHz/V against the -1242 MHz/V that its secant runs measured, outside the
bench's factor-of-two guard. Those oscillator runs still time the ring 8 ns
after its start and take the VBN and VBP slopes from the operating point with
the ring stopped, and the doubled ring pulls VBP further once it runs, so the
fit's two halves no longer agree. The loop figures (lock_phase, lock_freq,
leak_drift, spur, power) were not produced with this ring. The oscillator runs
of the loop bench need the osc bench's settled timing before the fit is judged
again.

Oscillator bench over its time-out
----------------------------------

The first whole osc bench run (signoff sim at ss_105C_1v71, schematic) was
stopped by its 60 minute time-out in the temperature cases. The probe took 5
minutes, the 198-point sweep 33 minutes at two ngspice processes, and the band
searches at -40 C 4 minutes. The temperature cases then reran points at -40 C
and VCTRL = 0.85 V with up to nine times the run length, because the ring there
gave too few periods. The time-out is now 150 minutes. The bench is far from
the 10 minutes a corner aimed at, because each of its about 260 runs must time
the ring 40 ns after its start, and runs at the top of the window need 80 ns.

Oscillator bench in long stepped runs
-------------------------------------

The osc bench now keeps the ring running and steps the band code inside one
transient, in Gray order so that one plate moves at a time. The 40 ns start-up
is paid once a run (80 ns at VCTRL of 0.8 V and above), each code step waits two
periods (one more per extra bit that moves, and four times as long at the top of
the window), and the frequency comes from the next four periods when their two
halves agree within 0.5%. Points that fail the check run again with twice the
settling time, and points with too few periods or too coarse a time step run
again with a new estimate.

Three findings set this form, all from ngspice runs at tt_025C_1v80 in code 0
or 8 (schematic):

- At 30 steps a period code 0 at VCTRL = 0.6 V read 1716.55 MHz against
  1721.46 MHz at 50 steps, 0.29% low, so the bench keeps 50 steps a period.
- After a 0.05 V VCTRL step (0.6 to 0.65 V, code 8) the period moved from
  898.5 ps to 937 ps over the first 18 ns and was still moving, because VBP
  follows VCTRL through the bias decoupling. Each VCTRL level therefore gets a
  run of its own, whose start-up settles the bias in less time than a step.
- With a 0.2% tolerance on four periods, 6 of 64 codes at 0.45 V and 24 of 64
  at 0.85 V failed the check at ss_105C_1v71. At 0.85 V the period still moved
  by up to 11% a few periods after a code step, where the bias current is low.

Runs side by side are split by frequency, one run for each octave below the
fastest point at a VCTRL, and long runs are split in two, so that up to three
ngspice processes end together. The run at ss_105C_1v71 still took 14.6
minutes for the 128 span points and 19.9 minutes up to the end of the band
searches, on a machine shared with other ngspice runs (load average 9 to 12 on
8 cores). Each time step of the ring, bias, buffers and divider costs about
10 ms, and the spans alone need about 160,000 steps at 50 a period. That run
then stopped in its temperature cases on a band that it had not measured at
VPRE at the other temperature, which is now measured first. Its figures above
were read from the run's own waveforms. It has not been rerun, and neither
tt_025C_1v80 nor ff_n40C_1v89 has been run with this bench.

The temperature cases take the band that the search keeps at each extreme and
run it at the other on a 50 mV VCTRL grid near the VCTRL that its VPRE
frequency and the corner's slope predict, reaching further along the grid up to
1.0 V while the ring runs. A case whose band does not reach its frequency
anywhere the ring runs is printed with the furthest VCTRL at which it runs and
counts as no margin in vctrl_margin_pct.
