# arihold

arihold is a self-biased ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 (even) to clock a core cluster at 400 to 800 MHz. A 4-bit band bank sets the coarse frequency, the control voltage is held on a MIM capacitor through standby, and with the pumps held off the loop's own forward-path leakage can be read from the drift of the divided clock.

```
              UP, DN  +-----------+ VCTRL, C1           +------+ VBN, VBP, C2 +-------------+ OUTP, OUTN
REF --->[ pfd ]------>| pump int  |--->[ hold ]-------->| bias |------------->| ring with   |--+--->[ outbuf ]---> CLKOUT
          ^   |------>| pump prop |---- into VBP ------>|      |              | band bank   |  |
          |   |       +-----------+                     +------+              +-------------+  +--->[ outbuf ]--+
          |   +-- WIDE                                                                                          |
          +--- FB ---[ counter, /M ]<---[ div2 ]<---------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in `analog/` on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with `analog/pll.spice` on top. The controller (pll_ctrl), the loop model, the noise budget and the ring layout are not built yet. `signoff/pending` lists every part and row still open.

## Results

RESULTS_TABLE

The datasheet, `doc/datasheet.rst`, gives every row of the specification with its source, and the block benches' figures.

![Lock transient](doc/plots/lock_transient.png)

## Getting started

Two commands do all the set-up and work on a fresh machine of the project's kind (Debian with ngspice, the sky130A PDK under `$PDK_ROOT` and `signoff`):

```
make loop     # the transistor loop bench at tt_025C_1v80, about 20 minutes
make check    # pytest, then signoff run on every configuration, then signoff/pending
```

`make check` is also the test command that CI runs (`.ci/run`, which first installs the Python packages). Set `CORNER=ss_105C_1v71` or `CORNER=ff_n40C_1v89` to run `make loop` at another corner. `make blocks` runs the block benches of the PFD, output buffer, dividers and hold cell at the five corners and crossings, outside sign-off.

### Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/arihold.toml` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 | Every simulation, one thread a run |
| Python 3 with numpy, scipy, control, matplotlib and pytest | Bench scripts, measurements, plots and tests (from PyPI by name) |

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One cell a file, `pll.spice` on top |
| `benches/` | ngspice decks, the loop bench script and the measurement code |
| `signoff/` | Configuration, the locked limits (copied, never edited) and the pending list |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | Datasheet, design review, design notes and plots with their generators |

## Verification status

The loop bench runs the closed loop in two parts because the whole transistor loop is too slow for a leakage run at every corner. The settling run keeps the PFD, pumps, bias generator and hold cell as transistors, replaces the ring, buffers and dividers by a phase integrator fitted to the bench's own transistor oscillator runs at that corner, applies a 2 ns phase step and runs to lock, then holds the pumps off for 1.5 us and for 1.5 us more with 50 nA injected into C1. The transistor run has every block as transistors and starts in lock, 100 ps from alignment, for twelve reference cycles. Lock, spur and power come from its last ten cycles, and the bench checks that each FB period holds exactly 16 VCO periods and that VCTRL moves the right way.
