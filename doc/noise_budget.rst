Noise budget
============

The noise budget estimates the loop's integrated jitter from 10 kHz to 25 MHz
at 800 MHz (N = 16), the figure ``noise.jitter_ps`` that the jitter row holds
to 15 ps. ngspice has no periodic noise analysis and its devices are silent in
transient, so no simulation here shows random jitter. Every figure in this
document is an estimate. The ring's impulse sensitivity function (ISF) comes
from charge kicks in a transient, the device noise from ``.noise`` at bias
points, and the loop's shaping from the fitted loop model. All runs are of the
schematic. The ring's schematic has had no estimated wire loads since the ring
was drawn.

The bench is ``benches/noise.py`` (``[[bench]] name = "noise"``), and the budget
itself is ``model/noise.py``. You run it at one corner with::

   make noise CORNER=tt_025C_1v80

which runs ``signoff sim signoff/arihold.toml noise --corner NAME`` and draws
``doc/plots/phase_noise.png`` from the run's ``noise_budget.json`` with
``doc/plots/phase_noise.py``.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Noise
     - Reaches the output through
   * - ring devices
     - ``.noise`` of the current into a ring node, with the ring held at 16
       bias points through one cycle
     - the ISF, then 1 / (1 + G)
   * - bias generator and loop resistor
     - ``.noise`` of VBN and VBP, with the replica amplifier, the VBP stage,
       the VCTRL follower, the resistor units and C2
     - the ring's sensitivities to VBN and VBP, then 1 / (1 + G)
   * - integral and proportional pumps
     - ``.noise`` of each pump's output current with both sources switched in,
       and with both switched out
     - C1 or R and C2, the bias pole and the ring, then 1 / (1 + G)
   * - reference
     - -150 dBc/Hz flat at 50 MHz (assumed)
     - N G / (1 + G)
   * - PFD and dividers
     - 3 ps rms (allowance, not simulated)
     - added in quadrature

G is the loop model's open-loop gain at N = 16 (see the loop model guide,
section Loop equations), built from ``loop.parts`` of ``model/loop.py``. The
budget checks at every frequency that its product of parts equals
``loop.open_loop``.

Runs
----

The bench makes six ngspice runs a corner, two at a time, and three short
operating-point runs ahead of them:

#. An operating point of the bias generator, ring, buffers, pumps and hold
   cell, with the idle PFD left out and its outputs holding the pumps off as
   in the fit's block runs. The search and kick runs start from it with a
   ``.nodeset`` on every node.
#. The band search at VPRE, by successive approximation over the six band bits
   as pll_ctrl does, then the final code and the next slower one; the band
   nearer 800 MHz is kept. A trial that gives fewer than two periods by the time
   a ring at 800 MHz would have given them reads as too slow, which is its
   answer. VCTRL is set from the kept band's frequency with a slope of 1 /V, so
   the ring lands within about 2% of 800 MHz, and the kept band is timed again
   there.
#. The loop model fit's block runs (``blocks_deck`` of ``model/fit.py``): pump
   currents, R and C2 at M = 4 and 8, C1 and the PFD's reset pulse. Their
   transient stops after the PFD probe, because the budget takes nothing from
   the wake from standby that follows it.
#. The kick run. The same circuit runs beside an unkicked copy of itself, and
   every figure is read from the difference of the two, which removes the slow
   settling of VBP after the ring's start, so the kicks start 20 ns after it.
   24 kicks of 1 fC, alternately positive and negative, go into OUTP 5.618
   periods apart, so that they fall at phases spread over the cycle. The
   period is the one that the search run timed in the kept band at the kick
   run's VCTRL. Counted in periods of 800 MHz, a ring 0.9% faster took steps of
   0.67 of a cycle, and its kicks fell in three clusters. The phase
   step of each kick is the change in the edge offset between the two rings,
   from a line through the settled edges on either side (from three periods
   after a kick to a tenth of a period before the next, whose charge can move
   an edge still crossing). Then the kicked ring's VBN and VBP take 5 mV series steps of 10 ns
   in turn, 10 ns apart, and its VX a 5 uA current step for the bias pole.
   The kicked side's own bias answers each step a little, so the frequency
   change and both lines' moves in the two windows are solved together for
   the ring's sensitivities K_N and K_P.
#. The ring noise run. A copy of the ring has its six nodes held by sources at
   16 bias points through one cycle of the unkicked ring, and VBN and VBP from
   sources at their running means. ``.noise`` gives the current into OUTP from
   1 kHz to 1 GHz at each point.
#. The bias and pump noise run: the bias generator loaded by a stopped ring,
   with VCTRL held at the lock by a plain source as C1 holds it, and both
   pumps with their outputs held and sensed. It gives the spectra of
   VBN, VBP and VBN + VBP, each pump's current with both sources in and out,
   and VBN and VBP at VCTRL 10 mV either side of the lock. Kr at the lock is
   -(K_N dVBN/dVCTRL + K_P dVBP/dVCTRL) / f. A 10 mV step of VCTRL in a
   transient reads about 40% higher for tens of ns while the VCTRL follower
   recovers, so the static slope is used.

ngspice finds every operating point afresh, and for the block runs and the
bias and pump noise run each one took seconds of gmin stepping, once for
every ``op``, ``ac`` and ``.noise`` in the deck. A first run of the same
circuit finds its operating point once with KLU and prints every node, and the
deck then starts from those values with a ``.nodeset`` on every node that no
source sets. Both noise runs use ngspice's default sparse solver, because KLU
breaks ``.noise``.

The ring's stages are the ring's instances of a cell with INP, INN, OUTP and
OUTN ports. A flat extracted ring has no such instances, so the bench then
traces the stages back from the ring's OUTP and OUTN ports through the input
pairs, the two nfets whose drains are a stage's outputs and whose sources meet
on the tail. This needs only OUTP and OUTN labelled in the layout, and inner
nets whose names ngspice takes as node names. The arihold benches still
simulate the ring's schematic, so the traced stages have been checked on a
hand-written flat netlist only.

Equations
---------

The ISF is read as the phase step per charge, g = Gamma / q_max = dphi / dq.
In Hajimiri's model a white noise current i^2/df into a node gives

.. math::

   L(\Delta f) = \frac{\Gamma_{rms}^2\, \overline{i^2}/\Delta f}{2\, q_{max}^2\, \Delta\omega^2}

and a flicker noise with corner f_1/f gives a 1/f^3 region below
f_1/f (Gamma_dc / Gamma_rms)^2. The bench's noise follows the cycle, so each
bias point's white level S_w and flicker excess S_fl(f) carry their own weight,
and the six nodes of the three differential stages, equal by symmetry, add as
independent sources. As a one-sided phase density

.. math::

   S_\phi(f) = \frac{6}{(2\pi f)^2}\left[\overline{g^2 S_w} +
   \left(\overline{g\sqrt{S_{fl}(f)}}\right)^2\right]

with the bars the mean over the 16 bias points. The white level is the node's
density at the ring's frequency, and the flicker excess is what lies above it.
The ring's density is referred to 800 MHz from the copy's frequency.

The bias lines move the ring's frequency by K_N v_BN + K_P v_BP. VBN and VBP
are nearly opposite in their noise, so their shared part matters, and it
comes from the spectrum of their sum:

.. math::

   S_{\Delta f} = K_N^2 S_{BN} + K_P^2 S_{BP} + K_N K_P (S_{BN+BP} - S_{BN} - S_{BP}),
   \qquad S_\phi = S_{\Delta f} / f^2

The pumps' sources run all the time and reach the output only while switched
in, for the PFD's reset pulse t_reset of every reference cycle in lock, so
each pump's current density is d S_on + (1 - d) S_off with d = t_reset fREF.

Each source's closed-loop density is integrated over 10 kHz to 25 MHz, and
the jitter is sigma_phi / (2 pi 800 MHz). The sources add in quadrature.

Assumptions
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Assumption
   * - reference
     - a crystal oscillator with a flat -150 dBc/Hz floor at 50 MHz, as in the
       architecture's budget; no reference source is simulated
   * - PFD, div2 and counter
     - not simulated; their 3 ps share of the architecture's jitter budget is
       added in quadrature
   * - kicked node
     - OUTP only. The other five ring nodes are taken as equal to it by
       symmetry, and the six nodes' noise as uncorrelated
   * - ring flicker
     - each node's flicker is taken as one source that follows the cycle, which
       is an upper bound where several sources of one sign add
   * - ISF
     - the phase step once the amplitude has recovered, three periods after the
       kick. A kick also pulls the kicked side's own bias lines a little; with
       the kicks' signs alternating, the edge offset then creeps by under
       0.1 ps a period (tt), against steps of 1 to 5 ps, and the line through
       each segment takes the creep out
   * - pumps
     - the gated flicker is weighted by the duty d, not d squared, which can
       only overstate it
   * - hold cell
     - left out: its switch is in series with the integral pump's current
       source, so its channel noise does not reach C1
   * - loop
     - the fit's block runs at the corner, Kr from the ring's sensitivities and
       the bias lines' static slopes, the bias pole from the VX step, N = 16

Results
-------

Every figure below is an estimate from the schematic of the current cells, made
by ``signoff sim signoff/arihold.toml noise --corner NAME`` on this edition's
bench (run folders /work/runs/noise2/tt_e, /work/runs/noise2/ss_e and
/work/runs/noise2/ff_e). The row holds every corner to 15 ps, and none
meets it. The worst corner is tt_025C_1v80 at 28.8 ps. With
the bench of the previous commit, repaired only to run on the fit's ring runs,
tt_025C_1v80 read 28.7 ps (/work/runs/noise2/base_tt).

.. list-table::
   :header-rows: 1

   * - Source
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - ring devices (ps)
     - 14.9
     - 9.9
     - 14.2
   * - bias generator and loop resistor (ps)
     - 24.4
     - 25.5
     - 23.8
   * - integral pump (ps)
     - 0.92
     - 1.00
     - 0.89
   * - proportional pump (ps)
     - 1.45
     - 2.5
     - 1.09
   * - reference, assumed floor (ps)
     - 0.24
     - 0.29
     - 0.24
   * - PFD and dividers, allowance (ps)
     - 3.0
     - 3.0
     - 3.0
   * - total, jitter_ps (ps)
     - 28.8
     - 27.7
     - 27.9

The bias generator is the largest source at every corner. The ring sees VBN at
about 5 GHz/V (K_N), and VBN carries the flicker noise of the replica's tail
and of the small mirrors in the replica amplifier and the VCTRL follower (see
the design notes, Jitter estimate over the row). The ring's own share comes
from flicker too, and its 1/f^3 region reaches the loop's bandwidth. The
pumps, switched in for the reset pulse only, and the assumed reference are
small.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - band kept
     - 18
     - 9
     - 38
   * - ring frequency in the kick run (MHz)
     - 807.5
     - 813.5
     - 799.2
   * - Kr at the lock (/V)
     - 1.255
     - 1.935
     - 1.112
   * - K_N, K_P (GHz/V)
     - 4.84, 1.77
     - 3.34, 0.42
     - 5.68, 2.14
   * - loop -3 dB bandwidth (MHz)
     - 2.00
     - 3.20
     - 1.88
   * - Gamma_rms, Gamma_dc (kick into OUTP)
     - 0.319, -0.077
     - 0.300, -0.046
     - 0.455, -0.134
   * - node capacitance (fF), amplitude (V)
     - 58.2, 0.304
     - 48.1, 0.316
     - 125.4, 0.301
   * - node flicker corner (MHz)
     - 32.8
     - 17.9
     - 58.7
   * - ring 1/f^3 corner (MHz)
     - 2.44
     - 0.73
     - 5.23
   * - free-running ring at 1 MHz (dBc/Hz)
     - -85.4
     - -87.3
     - -85.9
   * - closed loop at 1 MHz, phase_noise_1mhz_dbc_hz
     - -84.1
     - -85.5
     - -83.8
   * - bias pole (ns)
     - 0.39
     - 2.19
     - 0.00
   * - bench time (minutes)
     - 11.2
     - 9.7
     - 17.4

The bias pole is fitted to the VX step with R C2 known (``bias_pole`` of the
loop model fit). Where the ring's frequency answers the step about as fast as
R C2 alone, it comes to a fraction of a ns or to nothing.

Kr is the static slope. The copy's frequency 30 ns after a 10 mV step of
VCTRL gave 1.34 /V at tt, against 0.95 /V static, because the VCTRL follower
recovers over tens of ns. A higher Kr widens the loop (2.1 MHz at tt) and
lowers the estimate. In the first tt run, whose bias run still let VCTRL follow
VPRE, Kr = 1.34 /V gave 40.9 ps against 51.9 ps with the static Kr from the
same runs, a fifth lower and still far above 15 ps.

The figure below shows each source's closed-loop phase noise at tt_025C_1v80,
and the free-running ring's, from the run of the earlier cells at commit
a486b83. ``doc/plots/phase_noise.py``
draws it from the run's ``noise_budget.json``.

.. image:: plots/phase_noise.png

Figure of merit
---------------

The figure of merit is

.. math::

   FOM = 10 \log_{10}\left[\left(\frac{\sigma_t}{1\,s}\right)^2 \frac{P}{1\,mW}\right]

With the tt estimate of 41.2 ps and 4.572 mW, the loop bench's supply power of
the locked loop at 800 MHz at tt_025C_1v80 on the second-cut cells (transistor
run, ring schematic with its estimated wire loads, ``signoff sim`` run
analog/loop_tt), it is -201.1 dB. Both figures are of the second-cut cells. The
figure of merit is arithmetic on the two runs and carries the estimate's
uncertainty.

What was not run
----------------

- No transient noise simulation: ngspice's devices are silent in transient,
  and the budget is not compared with a measured or simulated jitter.
- The PFD, div2 and counter are not simulated for noise.
- N = 8 to 14 are not run. The loop is nearly the same for every N, and the
  row is at 800 MHz.
- No extracted layout: the arihold benches run the ring's schematic, and the
  stages traced in a flat ring were tried on a hand-written netlist only.
