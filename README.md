# arihold

arihold is a self-biased ring PLL for SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 8 to 16 (even) to clock a core cluster at 400 to 800 MHz. A six-bit band bank sets the coarse frequency, the control voltage is held on a MIM capacitor through standby, and with the pumps held off the loop's own forward-path leakage can be read from the drift of the divided clock.

```
              UP, DN  +-----------+ VCTRL, C1           +------+ VBN, VBP, C2 +-------------+ OUTP, OUTN
REF --->[ pfd ]------>| pump int  |--->[ hold ]-------->| bias |------------->| ring with   |--+--->[ outbuf ]---> CLKOUT
          ^   |------>| pump prop |---- into VX ------->| VPRE |              | six-bit     |  |
          |   |       +-----------+    ref. VCB <-------|      |              | band bank   |  +--->[ outbuf ]--+
          |   +-- WIDE                                  +------+              +------^------+                   |
          |                                                               BAND0..BAND5                          |
          +--- FB ---[ counter, /M ]<---[ div2 ]<---------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in `analog/` on the PDK's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with `analog/pll.spice` on top. This edition holds the second cut of the analog blocks. The ring stage is twice the replica's size and carries a six-bit bank of unit capacitors on each node. The pump unit current comes from a res_high_po reference matched to the loop resistor, so Iu Ru holds over the corners, and C2 is built from M switched units. The VCB follower and four resistor units stay alive in standby, PD gates the pump references, and VPRE comes from a multiplied pfet drop in the bias generator. The controller pll_ctrl is SystemVerilog in `rtl/`, placed and routed by the stock OpenROAD flow. It is checked in its testbench around real-number models of the pump, filter, bias generator and ring in `tb/models/`, and a Python linear model in `model/` shares their parameter set, fitted to block runs at each corner.

The ring is drawn (`layout/ring.py`). Its own configuration, `signoff/ring.toml`, passes DRC in the PDK's KLayout deck and in Magic, LVS, and ring_range_high on the extracted ring. The arihold benches still simulate the ring's schematic, which lost its estimated wire loads when it was drawn, because the loop bench's transistor run on the extracted ring did not finish within 60 minutes.

## Results

| Row | Limit | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Run and source | Status |
|---|---|---|---|---|---|---|
| lock_tt_phase, lock_phase | 200 ps at most | 5.80 | 8.29 | 61.65 | loop bench, runs analog/loop_tt, loop_ss, loop_ff, settling run (schematic, ring behavioural) | met |
| lock_tt_freq, lock_freq | 0.1% at most | 0.00152 | 0.00042 | 0.01325 | same runs, settling run | met |
| leak_drift | 25% at most | 5.71 | 4.49 | 3.91 | same runs, settling run | met |
| spur | -32 dBc at most | -53.48 | -54.98 | -48.94 | same runs, transistor run (schematic) | met |
| power | 16 mW at most, tt | 4.572 | (3.572) | (5.811) | same runs, transistor run (schematic) | met |
| model_agreement | 20% at most | | | | loop bench with the fit beside the transistor run, no run of it recorded | open |
| pump_mismatch | 10% at most, 10 samples | 6.39 | 5.96 | | pump bench, runs analog/pump_tt and pump_ss_base (schematic), ff not run with mismatch | met at tt and ss |
| range_low | 400 MHz at most | 200.54 | 115.86 | 384.27 | osc bench, runs osc/tt_025C_1v80, ss_105C_1v71, ff_n40C_1v89 (schematic) | met |
| range_high | 800 MHz at least | 2553.2 | 1858.6 | 3803.7 | same runs | met |
| band_overlap | 10% at least | 92.1 | 93.3 | 90.0 | same runs | met |
| temperature_margin | 10% at least | 26.65 | 22.25 | 0 | same runs | missed at ff |
| top_margin | 30% at least, ss | | 36.84 | | same run (schematic with wire loads) | met |
| ring_range_high | 800 MHz at least | 1278.4 | 906.4 | 2025.3 | ring bench, whole run of `signoff/ring.toml` (extracted layout) | met |
| wake_error | 1% at most, 105 C | 0.0065 | 0.0190 | 0.0067 | hold bench, runs standby/hold_tt, hold_ss3, hold_ff2 (schematic) | met |
| relock | 2 us at most | 1.14 | 1.30 | 1.04 | model bench, runs standby/model_tt, model_ss, model_ff (model with logic, fitted to the schematic) | met |
| relock_phase | 0.4 ns at most | 0.132 | 0.068 | 0.137 | same runs | met |
| bandwidth_min | 1.5 MHz at least | 1.672 | 2.826 | 1.496 | same runs (model) | missed at ff |
| bandwidth_max | 3.5 MHz at most | 1.758 | 2.926 | 1.769 | same runs (model) | met |
| peaking | 2 dB at most | 0.951 | 0.503 | 1.347 | same runs (model) | met |
| leak_reading | 25% at most | 65.2 | no figure | 48.4 | leak bench, runs standby/leak_tt, leak_ss2, leak_ff (model with logic, schematic currents) | missed |
| spur_prediction | 3 dB at most (stretch) | | | | no bench in this edition | open |
| jitter | 15 ps at most | 41.2 | 28.8 | 35.7 | noise bench, estimate (schematic with wire loads) | missed |
| logic_failures | 0 | 0 | | | logic bench, run logic/final_clean (model with logic) | met |
| logic_cases | 6 at least | 25 | | | same run | met |
| reset_unknowns | 0 | 0 | | | same run, Icarus reset test | met |
| route_violations | 0 | 0 | | | flow bench, run flowfast/sim1 (routed pll_ctrl) | met |
| setup_slack | 0 ns at least | 0.027 | | | same run, worst of the slow and fast corners | met |
| hold_slack | 0 ns at least | 0.084 | | | same run, worst of the slow and fast corners | met |

The table is from the runs named in each row; the whole sign-off run of this edition is recorded below it.

Run folders are under `/work/runs/`, made with `signoff sim` of one bench at one corner. Every analog figure above comes from the ring's schematic with its estimated wire loads, as it stood before the ring was drawn. The whole sign-off run of this edition simulates the drawn ring's schematic without them. The loop and pump runs show VPRE at 0.691 V at ss_105C_1v71, the value of the earlier preset, where the oscillator runs with the multiplied-drop preset show 0.662 V. Power is held at tt only, and the ss and ff figures in parentheses are for information.

### Whole sign-off run of this edition

`.ci/run` was started on a clean clone of commit 9c9f2c9 with an empty HOME. It had not finished when this edition was written (70 minutes in, at a load of 20 to 24 on 8 cores), so no verdict of it is recorded. The commits after it change only bench time limits, the pending list, the planted model fault's entry, the make leak and make model targets and documents. These are the figures it had printed by then, all on the drawn ring's schematic without wire loads (schematic, or model where the row says so):

| Row | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| wake_error (%) | 0.0059 | 0.0084 | 0.0070 |
| lock_phase, settling run (ps) | 20.48 | 0.45 | not finished |
| lock_freq, settling run (%) | 0.01202 | 0.00017 | not finished |
| leak_drift (%) | 4.91 | 2.19 | not finished |
| spur (dBc) | -56.64 | -55.20 | -49.04 |
| power (mW) | 4.739 | | |
| model_agreement (%) | 113.08 | 153.38 | not finished |
| range_low, range_high (MHz) | 204.9, 3579.3 | 118.0, 2588.4 | 394.8, 5420.4 |
| band_overlap (%) | 88.71 | 91.66 | 86.36 |
| temperature_margin (%) | 0 | 0 | 0 |
| top_margin (%) | | 97.49 | |
| bandwidth_min (MHz, model) | 1.875 | 2.797 | 1.474 |
| leak_reading (%, model with logic) | 59.70 | bench failed | 36.83 |
| pump_mismatch (%, 10 samples) | 7.105 | | |
| logic_failures, logic_cases, reset_unknowns | 0, 25, 0 | | |

The ring schematic without its wire loads runs about 1.4 times faster than with them, which is why the range figures are wide and temperature_margin reads 0 at every corner here. At ss_105C_1v71 the leak bench's band kept at -40 C was searched again at 105 C, so that case gave no reading. In model_agreement the transistor run keeps drifting from the ring's start after the model has settled (see signoff/pending).

![Lock transient](doc/plots/lock_transient.png)

## Getting started

Two commands do all the set-up and work on a fresh machine of the project's kind (Debian with ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts, KLayout, Magic, netgen, the sky130A PDK under `$PDK_ROOT` and `signoff`):

```
make loop     # the loop bench at tt_025C_1v80
make check    # Python packages, the ring's GDS, pytest, signoff run on every configuration, signoff/pending
```

`make check` is the test command that `.ci/run` calls. Set `CORNER=ss_105C_1v71` or `CORNER=ff_n40C_1v89` to run a bench target at another corner. The whole sign-off run takes well over 30 minutes on 8 cores in this edition, over the 30-minute aim. The flow bench alone took 46.4 minutes on three cores, and the loop bench 31 to 40 minutes a corner on a shared machine.

| Target | Runs |
|---|---|
| `make loop` | the loop bench, settling run and transistor run |
| `make osc` | the oscillator bench (range, band overlap, temperature and top margins) |
| `make standby` | the hold bench (wake_error at 105 C) |
| `make model`, `make leak` | the model bench and the leak bench. After the run the target prints an out-of-date message and exits with an error, which does not affect the run's figures |
| `make noise` | the noise bench and `doc/plots/phase_noise.png` |
| `make layout` | `signoff run signoff/ring.toml` on the drawn ring |
| `make logic` | the pll_ctrl testbench and the Icarus reset test |
| `make flow` | the pll_ctrl OpenROAD flow bench |
| `make blocks` | the block decks at five corners, outside sign-off |
| `make crossings` | the block decks and the pump bench at the crossing corners, outside sign-off |
| `make test` | pytest |
| `make check` | everything, as above |
| `make plots` | `doc/plots/lock_transient.png` from the last sign-off run's loop bench at tt |

### Tools

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run` runs every bench at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. It also runs Magic and netgen for the ring's DRC, extraction and LVS |
| ngspice 45 | Every simulation |
| Icarus Verilog 13 | The pll_ctrl testbench, the reset test and the SystemVerilog models |
| Yosys | Synthesis of pll_ctrl |
| OpenROAD-flow-scripts | Placement and routing of pll_ctrl |
| KLayout Python module | Drawing the ring (`layout/ring.py`) |
| Python 3 with numpy, scipy, control, matplotlib and pytest | Bench scripts, the loop model, plots and tests, installed from PyPI |

## Repository

| Folder | Contents |
|---|---|
| `analog/` | One cell a file, `pll.spice` on top |
| `rtl/` | pll_ctrl, one module a file |
| `tb/` | The pll_ctrl testbench, the reset test, the leak testbench and the real-number models |
| `model/` | The block fit, the linear loop model and the noise budget |
| `benches/` | ngspice decks, bench scripts and their measurement code |
| `layout/` | The ring's drawing script and its extracted-layout testbench |
| `flow/` | The OpenROAD flow script, configuration and constraints for pll_ctrl |
| `signoff/` | Configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs and the planted faults |
| `doc/` | Datasheet, pll_ctrl user guide, loop model, leak bench, noise budget, ring layout, design review, design notes and plots |

## Open items

Every row or part that is not met is listed in `signoff/pending` with its reason. In this edition these are temperature_margin and bandwidth_min at ff_n40C_1v89, leak_reading, jitter and model_agreement, the crossing runs on the second-cut cells, the extracted ring in the loop, the spur_match bench and the finer leak count of review finding T4. No row is waived.
