arihold datasheet
=================

arihold is a self-biased ring PLL for SKY130 at 1.8 V that multiplies a 50 MHz
reference by N = 8 to 16 (even) to 400 to 800 MHz. This edition covers the
first transistor cut of the analog blocks. The controller, the loop model, the
noise budget and the layout are not built yet, and every figure below comes
from schematic simulation unless it says otherwise.

Operation
---------

The tri-state PFD drives two replica-biased charge pumps. The integral pump
(two unit segments) charges C1 (68 pF at tt, cap_mim_m3_1) through the
transmission-gate hold switch. The proportional pump (M = N/2 unit segments)
drives VX, the reference input of the bias generator. VX is connected to a
follower of VCTRL through M parallel res_high_po units, so Ip R is the same for
every N and the proportional charge never reaches C1. The bias generator's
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

RESULTS_ROWS

Block benches
-------------

BLOCK_FIGURES

Run times
---------

RUN_TIMES
