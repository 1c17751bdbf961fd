Loop model
==========

The loop model has two forms that share one parameter set a corner. The
real-number SystemVerilog models in ``tb/models/`` close the loop around
pll_ctrl in Icarus, and the linear model in ``model/loop.py`` gives the
bandwidth, peaking and phase-step response. ``model/fit.py`` measures the
parameter set from block runs of the schematic at a corner, and the model bench
(``benches/model.py``, ``[[bench]] name = "model"``) runs the fit, both forms
and the wake with pll_ctrl at that corner.

Loop equations
--------------

The integral pump (current Iint) charges C1 through the hold switch. The
proportional pump (M units of Ip / M) drives VX, which returns to VCB, the
follower of VCTRL, through R = Ru / M, with C2 = C2,fixed + M C2,unit on VX.
The bias generator passes VX to the ring through one pole (time constant
tau), and the ring runs at KVCO = Kr N fREF at the lock. With phase in radians
the open-loop gain is

.. math::

   G(s) = \left[\frac{I_{int}}{2\pi s C_1} + \frac{I_p R}{2\pi (1 + s R C_2)}\right]
          \frac{1}{1 + s\tau}\,\frac{2\pi K_{VCO}}{s}\,\frac{1}{N}

The -3 dB bandwidth and the peaking come from G / (1 + G). The phase-step
response is computed on the sampled loop: the PFD delivers each cycle's pump
charge as an impulse at the REF edge, and the states (C1, VX, the ring's
control and the FB delay) are carried from edge to edge by the matrix
exponential of the continuous filter. The SystemVerilog model integrates the
same elements between events, so the two responses to a 2 ns step at N = 16
agree within 5% (``tests/test_sv_models.py``). The continuous G(s) spreads the
charge over the cycle instead, and lags the sampled loop by about 7% of the
step, which is why the step is not taken from it.

Ring
----

The ring's frequency is modelled as

.. math::

   f = \frac{f_0 \exp\left(a_1 \Delta V + a_2 \Delta V^2 + a_3 \Delta V^3\right)}
            {\left(1 + \sum_i b_i c_{u,i}\right)^p},\qquad \Delta V = V - V_{PRE}

with b_i the band bits. Outside the fitted range of V the exponent continues
along its end slope. Kr = -(1/f) df/dV depends on V alone, so KVCO at the lock
is fOUT Kr for every band. The Kr table (kr_r0 to kr_r3, kr_0 to kr_3) gives
Kr at the lock against r = 64 / c_band: the kept band locks where the ring runs r
times its frequency at VPRE.

Ripple gain
-----------

A steady leakage I into C1 is cancelled by one pump pulse a cycle, of charge
I / fREF and short against the cycle. The pulse train's component at fREF has
amplitude 2I, shared between C1 and VX in the ratio Iint : Ip, so the ring's
control carries 2 I |Z Hb| at fREF with

.. math::

   Z = \frac{1}{j\omega C_1} + \frac{I_p}{I_{int}}\,\frac{R}{1 + j\omega R C_2},
   \qquad H_b = \frac{1}{1 + j\omega\tau},\qquad \omega = 2\pi f_{REF}

Narrowband FM puts each sideband at KVCO 2 I |Z Hb| / (2 fREF), so the
reference spur in dBc is 20 log10(KVCO G I / fREF) with G = |Z Hb|, written to
the parameter set as ripple_gain at N = 16.

Parameter set
-------------

``model/fit.py`` writes ``params.json`` and ``params.txt`` in its run folder.
The text form has one ``name value`` line each, in SI units, and the
SystemVerilog models read it at time 0 from the file named by
``+params=PATH``. ``tb/params_tt.txt`` is the set that the logic bench uses.

.. list-table::
   :header-rows: 1

   * - Name
     - Meaning
     - Block run
   * - f_ref
     - reference frequency
     - fixed, 50 MHz
   * - c1
     - C1 (F)
     - AC admittance of a hold cell with the switch open, at 1 MHz
   * - vpre
     - band-search preset VPRE (V)
     - operating point of the bias generator
   * - r_preset
     - resistance from VCTRL to VPRE with PRESET high (ohm)
     - AC impedance at 1 kHz of a hold cell's VCTRL with PRESET high
   * - leak_hold, leak_run
     - current into C1 with the pumps off, HOLD high in standby and HOLD low (A)
     - current of the source holding VCTRL at VPRE
   * - hold_step, pedestal
     - step on VCTRL as the hold switch opens, signed, and its size for pll_ctrl's register (V)
     - transient of a hold cell
   * - i_int, ip_unit
     - integral pump current, proportional pump current a unit (A)
     - operating points with UP and DN on in turn, mean of the two, at M = 4 and 8
   * - r_unit, c2_fixed, c2_unit
     - loop resistor unit, C2 fixed part and unit (ohm, F)
     - AC impedance of VX at 1 kHz and 200 MHz, at M = 4 and 8
   * - t_bias_pole
     - bias generator's time constant from VX to the ring (s)
     - ring frequency a period at a time over the first 20 ns after a 5 uA step into VX, fitted with R C2 known
   * - t_bias, bias_wake_error
     - time from PD falling until VX, VBN and VBP stay within 2 mV, and VX's error as PD falls
     - transient from standby, ring stopped
   * - t_reset, wide_threshold
     - PFD reset pulse, and the UP/DN difference that sets WIDE (s)
     - second PFD driven with lags of 0.10 to 0.42 ns each way
   * - fb_delay
     - first FB edge after the releasing REF edge, less N VCO periods (s)
     - tuning sweep with the counter and div2, N = 16, VCTRL at VPRE
   * - ring_f0, ring_v0, ring_vmin, ring_vmax, ring_a1 to ring_a3, ring_p, ring_cu0 to ring_cu5
     - ring tuning model
     - band 0, each single bit, all bits and all but the top one at VPRE; one band at six VCTRL plateaus
   * - kr_r0 to kr_r3, kr_0 to kr_3, ripple_gain
     - register values for pll_ctrl
     - computed from the above

Running
-------

You run the bench at one corner with
``signoff sim signoff/arihold.toml model --corner tt_025C_1v80``. It prints
bw_min_mhz, bw_max_mhz and peaking_db over N = 8 to 16, and relock_us and
relock_phase_ns from wakes at N = 16 and N = 8 after 50 us of standby. To
rewrite the logic bench's set outside sign-off, run
``python3 model/fit.py --corner tt_025C_1v80 --write tb/params_tt.txt``,
which builds the corner's model header as ``benches/rundeck`` does.
``python3 model/loop.py PARAMS`` prints the linear model's figures for a
parameter file.

Results
-------

These runs were made on the second cut of the analog blocks, which is not in
the current edition (the datasheet explains why), and the bench is not in
sign-off. It was not run on the first-cut cells now in analog/.

The model bench ran once at each corner under ``signoff sim``, with the loop
model fitted to the schematic (four band bits, the re-centred pumps and bias
generator). The bandwidth and peaking are the extremes over N = 8 to 16, and
the wake figures the worse of N = 16 and N = 8 after 50 us of standby.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
     - Limit
   * - lowest -3 dB bandwidth (MHz)
     - 2.023
     - 2.009
     - 1.538
     - 1.5 at least
   * - highest -3 dB bandwidth (MHz)
     - 2.047
     - 2.592
     - 1.642
     - 3.5 at most
   * - largest peaking (dB)
     - 0.87
     - 0.677
     - 1.415
     - 2 at most
   * - relock, wake request to lock (us)
     - 1.52
     - 1.28
     - 1.78
     - 2 at most
   * - largest phase error over 2 us after lock (ns)
     - 0.104
     - 0.181
     - 0.072
     - 0.4 at most
   * - Kr at the lock, N = 16 (/V)
     - 1.75
     - 2.17
     - 1.20
     -
   * - SystemVerilog against linear step response (% of the step)
     - 1.34
     - 1.58
     - 0.78
     - 5 in the unit test
   * - bias settling after PD falls (us)
     - 0.245
     - 0.395
     - 0.138
     -
   * - bench time (minutes, loaded machine)
     - 8.5
     - 6.2
     - 10.4
     -

The loop bench at tt_025C_1v80 (``signoff sim``, settling run with the PFD,
pumps, bias generator and hold cell as transistors) compared its 75 cycles of
phase error from a 2 ns step with the SystemVerilog model's from the same band
and VCTRL. The largest difference was 12.3% of the initial error (-1.926 ns in
the transistors, -1.952 ns in the model), against the specification's 20%. The
transistor loop settles to -52 ps of static phase error, which the model, with
its averaged pump currents, does not have.

At ss_105C_1v71 the same comparison missed: 218.55%. From band 1 at the loop
bench's VCTRL of 0.6258 V the model's first error was -3.996 ns against
-1.960 ns in the transistors, so the model's ring runs about 10% slower there
than the loop's (786.2 MHz in the loop bench's start run). The fit's ring
runs leave out the pumps and hold VCTRL with a source, and this is the likely
cause, as it is for fb_delay below. It is not mended yet. The loop bench was
not run at ff_n40C_1v89.

The lowest bandwidth sits at ff_n40C_1v89, where Kr at the lock is 1.2 /V
against 1.75 /V at tt, and is 2.5% above its limit. The ring's four-bit bank
puts the lock up to 0.065 V from VPRE (ss_105C_1v71, N = 16 in band 0), which
moves Kr with it.

Limits of the model
-------------------

- The pumps' up and down currents are averaged. Their difference, printed by
  the fit, is not modelled, so the model has no static phase offset.
- The bias generator is one pole, and the VCB follower's own dynamics are
  left out. After a current step into VX the transistors overshoot by about
  9% and recover over about 30 ns as the follower takes the current (tt).
- fb_delay comes from the tuning sweep, which leaves out the pumps and holds
  VCTRL with a source. It reads 3.38 ns at tt_025C_1v80, where the loop
  bench's start run, with every block, reads 1.44 ns. The model's first FB edge
  after a wake is therefore about 2 ns later than the transistors'.
- Each band is the same tuning curve scaled by its load, so the model's Kr at
  the lock depends on VCTRL alone.
- The PFD is ideal apart from its reset pulse and WIDE threshold. There is no
  dead zone and no noise.
