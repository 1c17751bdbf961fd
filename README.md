# arihold

arihold is a self-biased ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 (even) to clock a core cluster at 400 to 800 MHz. A 4-bit band bank sets the coarse frequency, the control voltage is held on a MIM capacitor through standby, and with the pumps held off the loop's own forward-path leakage can be read from the drift of the divided clock.

```
              UP, DN  +-----------+ VCTRL, C1           +------+ VBN, VBP, C2 +-------------+ OUTP, OUTN
REF --->[ pfd ]------>| pump int  |--->[ hold ]-------->| bias |------------->| ring with   |--+--->[ outbuf ]---> CLKOUT
          ^   |------>| pump prop |---- into VX ------->|      |              | band bank   |  |
          |   |       +-----------+                     +------+              +-------------+  +--->[ outbuf ]--+
          |   +-- WIDE                                                                                          |
          +--- FB ---[ counter, /M ]<---[ div2 ]<---------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in `analog/` on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with `analog/pll.spice` on top. The controller (pll_ctrl), the loop model, the noise budget and the ring layout are not built yet. `signoff/pending` lists every part and row still open.

## Results

| Row | Limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Run and source | Status |
|---|---|---|---|---|---|---|
| lock_phase | 200 ps at most | 9.3 | 23.0 | 11.1 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| lock_freq | 0.1% at most | 0.0015 | 0.0015 | 0.0040 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| leak_drift | 25% at most | 1.12 | 5.85 | 1.48 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| power | 16 mW at most, tt | 3.97 |  |  | loop bench, transistor run (schematic, every block as transistors) | met |
| spur | -32 dBc at most | -45.6 | -50.2 | -63.1 | loop bench, transistor run (schematic, every block as transistors) | met |
| pump_mismatch | 10% at most over 10 samples | 7.87 | 8.00 | 9.63 | pump bench (schematic, ten fixed-seed mismatch samples; sign-off takes them at tt, the ss and ff figures are from `signoff sim`) | met |

lock_tt_phase and lock_tt_freq are the tt columns of lock_phase and lock_freq. All figures are from `signoff sim` of the loop and pump benches at each corner on the code of commit e30e13c; `.ci/run` on a clean clone of commit 4fa3515 (documents changed only) gave the same figures for the rows that sign-off runs, ended SIGNOFF OPEN and took 16.5 minutes on 8 cores. Transistor-run figures for information: phase error over its window 37, 41, 16 ps, FB walk -7.8, -30.1, -14.7 ps a cycle at the start and 1.8, -1.7, -0.1 ps at the end (tt, ss, ff). Every other row of the specification (range, band overlap, temperature margin, wake error, relock, leak reading, jitter, bandwidth, peaking, model agreement, logic and flow) is not built yet and stands on `signoff/pending`.

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its source, and the block benches' figures.

![Lock transient](doc/plots/lock_transient.png)

## Getting started

Two commands do all the set-up and work on a fresh machine of the project's kind (Debian with ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff`):

```
make loop     # the transistor loop bench at tt_025C_1v80, about 10 minutes
make check    # pytest, then signoff run on every configuration, then signoff/pending
```

`make check` is also the test command that CI runs (`.ci/run`, which installs make if it is missing; `make check` installs the Python packages). Set `CORNER=ss_105C_1v71` or `CORNER=ff_n40C_1v89` to run `make loop` at another corner. `make blocks` runs the block benches of the PFD, output buffer, dividers, hold cell, pump current floor and pump charge a comparison at the five corners and crossings, outside sign-off.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/arihold.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Every simulation, one thread a run |
| Python 3 with numpy, matplotlib and pytest | Bench scripts, measurements, plots and tests, installed from PyPI by name. scipy and control join them with the loop model and noise budget, which are not built yet. |

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One cell a file, `pll.spice` on top |
| `benches/` | ngspice decks, the loop bench script and the measurement code |
| `signoff/` | Configuration, the locked limits (copied, never edited) and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, design notes and plots with their generators |

## Verification status

The whole transistor loop is too slow for a settling and leakage run at every corner, so the loop bench uses the specification's two-run form. The settling run keeps the PFD, pumps, bias generator and hold cell as transistors, replaces the ring, buffers and dividers by a phase integrator fitted to the bench's own transistor oscillator runs at that corner, applies a 2 ns phase step and runs 75 reference cycles. Its last ten cycles give the lock figures. It then holds the pumps off for 1.5 us and for 1.5 us more with 50 nA injected into C1, and the change in the drift of the FB period gives the leak figure. The transistor run has every block as transistors. It starts at the VCTRL that the bench's start run (pumps off) gives for 800 MHz, with REF placed 100 ps ahead of the first FB edge that the start run predicts, and runs the release cycle and ten reference cycles. The bench stops unless every FB period holds exactly 16 VCO periods and the cycle-to-cycle walk of FB either stays under 5 ps or falls to under half its first value; the spur and power come from its ten cycles.
