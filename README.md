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

Every block is a hand-written SPICE subcircuit in `analog/` on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with `analog/pll.spice` on top. The controller pll_ctrl is SystemVerilog in `rtl/`, closed in its testbench around real-number models of the pump, filter, bias generator and ring in `tb/models/`, and a Python linear model in `model/` shares their parameter set, fitted to block runs at each corner. The analog blocks in this edition are the first transistor cut. A second cut that repairs the design review's findings on the band bank, loop gain, C2 and standby (T1 to T5) was built and taken out again, because the loop bench could not start its transistor run in lock on it; the design notes give its figures. The noise budget, the ring layout and the controller's OpenROAD flow are not built yet. `signoff/pending` lists every part and row still open.

## Results

| Row | Limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Run and source | Status |
|---|---|---|---|---|---|---|
| lock_phase | 200 ps at most | 9.3 | 23.0 | 11.1 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| lock_freq | 0.1% at most | 0.0015 | 0.0015 | 0.0040 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| leak_drift | 25% at most | 1.12 | 5.85 | 1.48 | loop bench, settling run (schematic; ring, buffers and dividers behavioural) | met |
| power | 16 mW at most, tt | 3.97 |  |  | loop bench, transistor run (schematic, every block as transistors) | met |
| spur | -32 dBc at most | -45.6 | -50.2 | -63.1 | loop bench, transistor run (schematic, every block as transistors) | met |
| pump_mismatch | 10% at most over 10 samples | 7.87 | 8.00 | 9.63 | pump bench (schematic, ten fixed-seed mismatch samples; sign-off takes them at tt, the ss and ff figures are from `signoff sim`) | met |
| logic_failures | 0 | 0 |  |  | logic bench, pll_ctrl on the SystemVerilog models with the tt parameter set (model with logic) | met |
| logic_cases | 6 at least | 23 |  |  | logic bench (model with logic) | met |
| reset_unknowns | 0 | 0 |  |  | reset test of pll_ctrl alone in Icarus | met |

lock_tt_phase and lock_tt_freq are the tt columns of lock_phase and lock_freq. The loop and pump figures are those of the first cut's analog blocks, unchanged in this edition. `.ci/run` on a clean clone of commit b8b2962 gave exactly the figures of the last edition's runs (commit e30e13c) for these rows, and the logic figures, in 19 minutes on 8 cores. `.ci/run` on a clean clone of commit 9c9e437, after which only documents changed, passed in 13 minutes and ended SIGNOFF OPEN, with every failing row on `signoff/pending`. Every other row of the specification stands on `signoff/pending` with its reason, and with the figures that the second-cut cells gave where they were run: range, band overlap, temperature margin and top margin (oscillator bench), wake error (hold bench), relock, relock phase, bandwidth and peaking (model bench), leak reading (leak bench), model agreement, jitter and the flow rows.

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its source, and the block benches' figures. The pll_ctrl user guide (`doc/pll_ctrl.rst`), the loop model (`doc/loop_model.rst`) and the leak bench (`doc/leak_bench.rst`) describe those parts.

![Lock transient](doc/plots/lock_transient.png)

## Getting started

Two commands do all the set-up and work on a fresh machine of the project's kind (Debian with ngspice, Icarus Verilog, the sky130A PDK under `$PDK_ROOT` and `signoff`):

```
make loop     # the transistor loop bench at tt_025C_1v80, about 10 minutes
make check    # pytest, then signoff run on every configuration, then signoff/pending
```

`make check` is also the test command that CI runs (`.ci/run`, which installs make and Icarus Verilog if they are missing; `make check` installs the Python packages). Set `CORNER=ss_105C_1v71` or `CORNER=ff_n40C_1v89` to run a bench target at another corner.

| Target | Runs |
|---|---|
| `make loop` | the transistor loop bench |
| `make osc`, `make standby`, `make model`, `make leak` | stop with a message: the oscillator, hold, model and leak benches were written and run on the second-cut cells and are not in `signoff/arihold.toml` in this edition |
| `make logic` | the pll_ctrl testbench and the Icarus reset test |
| `make blocks` | the block decks (PFD, output buffer, dividers, hold cell, pump floor and charge) at five corners, outside sign-off |
| `make crossings` | the block decks and the pump bench at the crossings (slow and cold, fast and hot at 1.71 V, passives against transistors), outside sign-off; the datasheet gives the block decks' results |

### Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/arihold.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Every simulation, one thread a run |
| Icarus Verilog 13 | The pll_ctrl testbench, the reset test and the SystemVerilog models |
| Yosys | Synthesis check of pll_ctrl |
| Python 3 with numpy, scipy, control, matplotlib and pytest | Bench scripts, measurements, the loop model, plots and tests, installed from PyPI by name |

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One cell a file, `pll.spice` on top |
| `rtl/` | pll_ctrl, one module a file |
| `tb/` | The pll_ctrl testbench, the reset test, the leak testbench, and the real-number models in `tb/models/` |
| `model/` | The block fit, the linear loop model and the model's agreement with the loop bench |
| `benches/` | ngspice decks, bench scripts and their measurement code |
| `signoff/` | Configuration, the locked limits (copied, never edited) and the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, pll_ctrl user guide, loop model, leak bench, design review, design notes and plots with their generators |

## Verification status

The whole transistor loop is too slow for a settling and leakage run at every corner, so the loop bench uses the specification's two-run form. The settling run keeps the PFD, pumps, bias generator and hold cell as transistors, replaces the ring, buffers and dividers by a phase integrator fitted to the bench's own transistor oscillator runs at that corner, applies a 2 ns phase step and runs 75 reference cycles. Its last ten cycles give the lock figures. It then holds the pumps off for 1.5 us and for 1.5 us more with 50 nA injected into C1, and the change in the drift of the FB period gives the leak figure. The transistor run has every block as transistors. It starts at the VCTRL that the bench's start run (pumps off) gives for 800 MHz, with REF placed 100 ps ahead of the first FB edge that the start run predicts, and runs the release cycle and ten reference cycles. The bench stops unless every FB period holds exactly 16 VCO periods and the cycle-to-cycle walk of FB either stays under 5 ps or falls to under half its first value; the spur and power come from its ten cycles.

Cold start, band search, standby, relock and the leakage reading run on the model with pll_ctrl, because a band search and a leak reading take 10 to 400 us. The model's two forms agree within 5% on a phase step (unit test). The logic bench uses the tt parameter set in `tb/params_tt.txt`, which `model/fit.py` generated from the second-cut cells with the six-bit ring.
