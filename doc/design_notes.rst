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

Pump sources too weak for the first reference current
------------------------------------------------------

The first resistor reference for the pump unit current used one res_high_po
unit of w = 0.5 um and l = 18 um per loop resistor unit and set about 8.5 uA a
segment, so that Iu Ru came to 0.117 V with the 16 kohm unit. The pump bench
(``benches/rundeck`` at tt_025C_1v80, schematic) gave 17.0 uA up and 7.9 uA down
for the two-segment integral pump at VCTRL = 0.6 V. The replica amplifier had
driven VPB down to 0.44 V, and a w = 6 um, l = 2.4 um pfet_01v8 source still
carried only about 4 uA, because its threshold is high at that length. The loop
resistor unit is now two pieces of w = 0.5 um and l = 18 um in series (29.3
kohm with its gate at tt), and the unit current is about 4 uA, so the sources
and sinks keep the gate area that holds pump_mismatch.

Standby left the bias generator to restart from nothing
-------------------------------------------------------

In the first cut, PD switched off the VCTRL follower and the proportional
resistor, and the pump floor kept dumping into VCB, so VCB and VX fell to
0.03 V in standby and took about 1 us to return (design review of the first
transistor cut, finding T5, a wake transient at ss_105C_1v71 on the
schematic). Now the follower's tail and a 9 uA load stay on in power-down, the
four fixed resistor units stay connected, and PD cuts each pump's reference
and sources, so VCB and VX sit at the held VCTRL less the follower's offset at
low current. The integral pump's replica and dump node moved from VBP, which
PD clamps to VDD, to VCB. ``benches/wake.sp`` (``benches/rundeck`` at
ss_105C_1v71, schematic, VCTRL held at 0.69 V) gives VX 14 mV below the held
VCTRL at the end of 50 us of standby, and 3.8 uV from its locked value when
PUMP_EN would rise, 340 ns after PD falls.

Loop model
----------

These failures were met while the loop model was fitted and joined to
pll_ctrl. Figures are from the model fit's block runs (schematic) at
tt_025C_1v80 unless an entry says otherwise.

Model fit too slow on the whole pll
   A ring timing run through the whole pll took 109 s for 100 ns of
   transient, because the PFD, the counter and both pumps stay in the matrix.
   The fit's ring runs now leave out the PFD, the pumps and the hold cell,
   which are idle there (about 15 s a band), and only the tuning sweep keeps
   div2 and the counter for the start delay.

Band bank not additive in 1/f
   With f proportional to 1 / (1 + sum of the bits' loads), the single-bit
   bands predicted band 15 at 222 MHz at VPRE against 188.5 MHz measured, an
   error of 17.9%. The ring model now raises the load to an exponent p fitted on
   the all-ones code (1.43 after the bias merge), and code 7 checks it: 369.5 MHz
   measured, 2.3% from the model.

Pump up and down currents apart in the loop's own configuration
   With the first-cut pumps the fit's operating points, taken with the pump
   outputs held at VCTRL = VPRE = 0.679 V and the replicas referenced as in the
   pll (VBP for the integral pump, VX for the proportional one), gave 22.9 uA
   up and 13.3 uA down for the integral pump, 53% apart. The pump bench did not
   see it because it referenced both pumps to VCTRL. The re-centred pumps, with
   the integral pump referenced to VCB, give 1.7% (integral) and 0.5%
   (proportional). The model averages the two currents.

Bias pole fit collapsed to zero
   After a 5 uA step into VX the ring's frequency falls with the time constant
   of R C2 (8.3 ns at M = 8), overshoots by about 9% and recovers over about
   30 ns as the VCB follower takes the current. A two-pole fit over 60 ns had
   no better answer than a bias pole of zero (17.5% worst error). The pole is
   now fitted over the first 20 ns only, giving 0.33 ns with a 5.4% worst
   error, and the follower's recovery is left out of the model.

Preset resistance from a moving VPRE
   The first fit held VCTRL 50 mV above VPRE with a source that followed VPRE,
   and read the preset switch's resistance from its current. At ss_105C_1v71
   the loaded VPRE buffer and the source ran away together and the current
   came out positive (261 uA into VCTRL), so the fit stopped. The resistance
   is now the real part of the probe hold cell's impedance at 1 kHz with
   PRESET high.

Model never locked with the controller
   In the first wake bench the band search wrote unknown codes and the loop
   never locked (Icarus, hand-made tt set). DIVM was unknown until pll_ctrl
   left reset, so R = Ru / M put a NaN into VX that stayed in the state, and
   the bench's reset started low with no edge, so pll_ctrl's feedback counter
   never reset. The filter and pump models now keep the last known segment
   count, and the bench drives reset low from an unknown at time 0.

Model ring slow at ss_105C_1v71
   The loop bench's model agreement at ss_105C_1v71 (signoff sim, schematic)
   gave 218.55% against the 20% limit: started from band 1 at 0.6258 V with
   the loop's 2 ns step, the model's first phase error was -3.996 ns and the
   transistors' -1.960 ns, a ring about 10% slower in the model. At
   tt_025C_1v80 the same comparison gave 12.3%. The fit's ring runs leave out
   the pumps and hold cell and force VCTRL with a source, which also puts the
   fit's start delay at 3.38 ns against the loop bench's 1.44 ns at tt. Not
   mended yet: the fit's ring runs must keep the pumps on VX and VCB.
