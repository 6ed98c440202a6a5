# isspeak

isspeak is one data slice of a 16 Gb/s single-ended, low-swing die-to-die link for chiplets on an organic package, designed in the ASAP7 FinFET kit at 0.7 V. A slice is one data lane and a half-rate 8 GHz forwarded clock. The transmitter is a 50 Ω source-series-terminated driver that swings 200 mV at the terminated receive pad, behind a four-tap launch delay that lets training move the forwarded clock against the data. The receiver is a resistor-loaded limiting amplifier whose offset is cancelled by a loop of switched-current peak detectors, one at every stage, feeding a binary-scaled gm-C integrator from the last unsaturated tap (after Crain and Perrott, *A 3.125 Gb/s Limit Amplifier in CMOS With 42 dB Gain and 1 µs Offset Compensation*, Sections II and III). Two StrongARM samplers take the even and odd bits on the forwarded clock, which passes a 16-code delay line.

SystemVerilog training logic on a 1 GHz, 16-bit word clock clears the loop, picks the tap, lets the loop settle, refuses a line that carries no signal, centres the sampling instant with a streamed margin scan over the launch code and the phase code, and aligns the word boundary on a framing word. A real-number model of every block, whose parameters come from short ngspice runs of the transistor cells at the same corner, runs around that logic in Verilator. The transistor lane then runs at the codes and integrator values that the logic found on the model.

The analog blocks are transistor-level schematics on the kit's predictive models, simulated with estimated wire loads, and none has a layout yet. The training logic is placed and routed through the kit's stock OpenROAD flow and timed at its slow and fast corners.

## Block diagram

```
 TX die                                        package (coupled RLGC)      RX die
 PRBS ─ tx_launch (0) ─ tx_driver ─ tx_pad ══ aggressor 1 ═════════════ rx_pad (50 Ω to vdd)
 PRBS ─ tx_launch (0) ─ tx_driver ─ tx_pad ══ victim ══════════════════ rx_pad ─ input_stage ─ la_stage ×3 ─┬─ strongarm (clk)  ─ even bit
 PRBS ─ tx_launch (0) ─ tx_driver ─ tx_pad ══ aggressor 2 ═════════════ rx_pad      ▲ vref   ▲ corr     │      └─ strongarm (clkb) ─ odd bit
                                                                                    │        │          ▼ each stage: peak_detector, sat_comparator
                                                                      reference_ladder   integrator ◄── tap_mux
 8 GHz ─ tx_launch (launch) ─ tx_driver ─ tx_pad ══ package_trace ═════ rx_pad ─ input_stage ─ la_stage ×3 ─ delay_line ─ cml_to_cmos ─ clock_buffer ─ clk, clkb
                                                                                      ▲ corr (quarter scale)                          │
                                                                                  integrator_cell ◄─────────── duty_sense ◄──────────┘

 isspeak_logic (rtl/): tx_word, rx_word, sat[4:1] ─► tap, clear, hold, ladder code, launch code, phase code, slip
```

## Results

Each figure comes from a whole sign-off run (`signoff run signoff/isspeak.toml`) made by `.ci/run` on a clean clone, and the table names the run's commit. "Schematic" figures are ngspice transients or analyses of the transistor schematics; "model" figures come from the real-number model, whose parameters were characterised from the schematics at the same corner in the same run. The logic's slacks come from the flow's extraction of the routed logic. No analog figure is from an extracted layout. The lane figures come from 127 compared PRBS7 bits after 32 warm-up bits. ngspice's devices are silent in a transient, so a clean run proves no low error rate.

<!-- begin tables.py results -->

Figures from the whole sign-off run of commit 33be091.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors in 127 bits, both aggressors switching, trained codes | 0 | 0 | 0 | 0 | `lane` bench, schematic |
| eye height at the sampler input | ≥ 80 mV at ss | 614 mV | 389 mV | 691 mV | `lane` bench, schematic |
| eye height at the sampler input | | 573 mV | 413 mV | 653 mV | `lane` and `model` benches, model |
| model against transistors, eye height at the sampler input | ≤ 20% at ss | 6.7% | 6.2% | 5.5% | `lane` bench |
| eye height at tap 1 | | 220 mV | 143 mV | 284 mV | `lane` bench, schematic |
| eye height at tap 1 | | 220 mV | 146 mV | 280 mV | `lane` and `model` benches, model |
| model against transistors, eye height at tap 1 | ≤ 20% at ss | 0.4% | 2.3% | 1.6% | `lane` bench |
| eye width at the sampler input | ≥ 0.5 UI at ss | 0.83 UI | 0.78 UI | 0.85 UI | `lane` bench, schematic |
| eye width at the sampler input | | 0.82 UI | 0.79 UI | 0.83 UI | `lane` and `model` benches, model |
| trained sampling instant from the transistor eye's centre | ≤ 0.15 UI | 0.033 UI | 0.048 UI | 0.020 UI | `lane` bench, schematic at the model's codes |
| energy, driver through samplers with the clock path | ≤ 1.0 pJ/bit at tt | 0.53 pJ/bit | 0.39 | 0.72 | `lane` bench, schematic |
| eye closed by the aggressors at tap 1 (stretch) | ≤ 25% at tt | 12.2% | | | `lane` bench, schematic |
| data integrator's preset from the loop's equilibrium, at the pad | ≤ 2 mV (project) | 0.015 mV | 0.097 mV | 0.017 mV | `lane` bench, schematic |
| settle time of a 10 mV input offset step | ≤ 1 µs | 0.29 µs | 0.55 µs | 0.18 µs | `model` bench, model |
| residual offset after the loop, worst of ten seeds, both inputs and both samplers | ≤ 5 mV | 8.06 mV (open) | 15.25 mV (open) | 9.17 mV (open) | `offset` bench, schematic with mismatch |
| threshold sigma applied, read back and scaled to one fin; seeds | ≥ 27 mV; ≥ 10 | 28.07 mV; 10 | 28.07 mV; 10 | 28.07 mV; 10 | `offset` bench |
| clk, clkb half-period error over ten mismatch seeds, duty loop closed | ≤ 1 ps (project) | 1.51, 1.63 ps (open) | 2.13, 1.90 ps (open) | none: seed 3's preset search does not settle (open) | `clock_mismatch` bench, schematic with mismatch |
| hold that keeps the held correction within 1 mV at the pad | ≥ 10 µs at ss (project) | | 13.2 µs | | `hold_droop` bench, schematic |
| trained tap, launch code, phase code, even bits on | | 1, 1, 8, clk | 1, 2, 9, clkb | 1, 3, 8, clk | `model` and `lane` benches, model |
| victim channel loss at 8 GHz, pads excluded | 5.0 to 5.5 dB | 5.25 dB | | | `model` bench, ngspice AC |
| sat[1], sat[2] at the nominal input | 0, 1 | 0, 1 | 0, 1 | 0, 1 | `saturation` bench, schematic |
| delay line range over 15 steps | ≥ 46.9 ps at tt | 47.6 ps | 57.9 ps | 37.2 ps | `delay_line` bench, schematic |
| launch delay step | 8.5 to 37.2 ps (project) | 15.5 ps | 21.7 ps | 11.7 ps | `tx_launch` bench, schematic |
| clk duty error, duty loop closed | ≤ 1 ps | 0.67 ps | 0.63 ps | 0.61 ps | `clock_path` bench, schematic |
| logic bench cases failed, of 9 | 0 | 1 (open) | | | `logic` bench, model at the committed parameter sets |
| unknown logic outputs after reset, of 2400 bit-cycles checked | 0 | 0 | | | `reset` bench, Icarus |
| setup slack of the routed logic, slow and fast Liberty corners | ≥ 0 | 0.170 ns slow, 0.577 ns fast | | | `flow` bench, routed logic |
| hold slack of the routed logic, slow and fast Liberty corners | ≥ 0 | 0.055 ns slow, 0.029 ns fast | | | `flow` bench, routed logic |
| on-chip-variation derate in the flow's timing | ≥ 5% | 5% | | | `flow` bench |
| routing violations of the logic | 0 | 0 | | | `flow` bench, detailed router |

<!-- end tables.py results -->

That run took 65.2 minutes on 8 cores (455 CPU-minutes) and ended in SIGNOFF OPEN: everything that failed is on the pending list. The aim is 30 minutes, which is not met and is listed as open (`ci-time`). The set-up and unit tests took the first minute, the rows 46.6 minutes and the planted faults, which run after every row, the last 17.7, most of it in the derate fault's second run of the flow. Five faults are planted, and that run caught the four that a row can catch. An integrator capacitor entered 2.5 times too large moves the model's settle time to 1.35 µs at ss. A margin scan that takes the first code of the best run instead of its middle fails three of the logic bench's training cases. A peak detector's threshold replica drawn at the followers' full width makes tap 2 read unsaturated at tt, ss and ff in the saturation bench. Constraints that leave out the on-chip-variation derate let the logic route and time as before, but the flow's derate row reads 0%. A fifth planted case, a floorplan that gives the logic a fixed 24 µm die whose core holds less than half of its cells, stops the flow at global placement with an error and no figure. The sign-off counts a fault as caught only when a row goes from pass to fail on a figure, so that case is a listed miss in `signoff/pending`. The model's CPU time is about 5 µs a simulated bit.

With every wire load doubled at ss, the lane of the same run (trained on the model at the same wire loads, launch code 3 and phase code 5) carried all 127 bits with no error, with a 364 mV, 0.76 UI eye at the sampler input (389 mV and 0.78 UI with single loads), and the residual offset over the mismatch run grew from 15.25 to 16.93 mV.

The release bars were run once, with `signoff run signoff/isspeak.toml --release` on commit f0653fc from a clean clone with an empty HOME. That run took 56.0 minutes (347 CPU-minutes) and ended in SIGNOFF FAIL, as a release run must while rows are open, because the release bars accept no pending row. Its spec check passed 38 of 43 items, and the five that failed are on the pending list: residual_offset, logic_bench and input_linearity missed their limits, and duty_clk_mismatch and duty_clkb_mismatch had no ff figure. Its faults check caught 3 of 4, because the die-too-small case, then the only layout fault, stopped the flow with no figure. The derate fault was added after that run. Its lane, offset, clock-mismatch, hold, model and block-bench figures equal those in the table above, and its build folder was removed before its flow figures were read.

The rows not met yet, with their reasons, are listed in `signoff/pending`, which CI prints. The main ones are the residual offset over the mismatch run (the detectors' small differential gain lets the integrator's offset through, and the chain after tap 1 is still sized for the eye), the duty error under mismatch (the duty loop does not sense an error common to both clocks), the logic bench's case of repeated short idle gaps, which the word-level activity hold cannot meet, and the input stage's linearity. The design failures in `doc/failures.rst` give each one's analysis and attempts.

![Sampler-input eye at tt, lane bench, schematic](doc/plots/eye_tt.png)

![Training on the model at ss, model bench](doc/plots/training_ss.png)

![Margin-scan contours on the model at ss, with the error-rate estimate's lines](doc/plots/contours_ss.png)

## Running it

You need the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Verilator 5, Icarus Verilog, Yosys with its slang front end, OpenROAD, the stock OpenROAD flow scripts with their asap7 platform under `$FLOW_HOME`, Python 3 and the sign-off command `signoff`, which this project uses as its tool and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the trained transistor lane at the typical corner (installs the Python packages it needs first):

    make lane

Run every test and the whole sign-off, as CI does (about 65 minutes on 8 cores):

    make test

`make lane` characterises the blocks at tt, builds the model with the logic, trains the logic on it, and then runs the transistor lane at the trained codes with both integrators preset to the values that the model settled to. It prints the lane's figures beside the model's and leaves its decks, logs and waveforms under `build/signoff/isspeak.sim.lane/`. One lane run at tt takes about 25 minutes and 40 CPU-minutes (2442 CPU-s under the load of the whole run of 33be091): about 8 CPU-minutes of characterisation, a few seconds of model, and then the loop's operating point and two transients (aggressors switching and quiet; the other corners run the switching one alone). Note that `signoff sim` also runs the rows at doubled wire loads at the corner it is given, which doubles that cost.

`make model` runs the characterisation and the model alone at tt (about 5 minutes), and `make logic` runs the logic bench's 27 cases around the model at the committed parameter sets in `tests/cases/` (about a minute and 2 CPU-minutes). `make flow` floorplans the logic in the stock flow, prints the floorplan's core utilisation and derate, and routes it only if both can pass, then prints its slacks, derate, routing violations and cell count. It runs on at most four threads, because the detailed router's CPU time grows with its threads. `make budget` prints the energy, voltage and timing budgets of the slow corner, `make budget-corners` sets the budget of every committed corner beside the transistor lane's figures, and `make plots` redraws the plots, the margin-scan contours among them. `make tables RUN=build/signoff/isspeak COMMIT=hash` rewrites the results tables of this README and of the datasheet from the values.csv of a whole run that `.ci/run` made on a clean clone of that commit. `make crossed` runs every block bench once at the crossed corners that the specification's ranges allow (slow and cold, fast and hot at low supply, passives against transistors), outside CI, in about an hour on two cores, and writes `build/crossed/table.md`.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a leaf cell, with the reason for each size beside the device |
| `hierarchy/` | the parents (transmitter, receiver, integrator, clock_receiver, lane), instances and wire loads only |
| `rtl/` | the training logic in synthesisable SystemVerilog, one module a file |
| `flow/` | the logic's configuration, constraints, global-routing layers and per-corner slack report for the stock OpenROAD flow |
| `model/` | the real-number models of the blocks in SystemVerilog, one block a file, and the budget |
| `benches/` | ngspice decks, the command benches `lane`, `model`, `offset`, `clock_mismatch`, `logic`, `reset` and `flow`, the logic's harness around the model, and the crossed-corner runner |
| `channel/` | the package cross-section, its RLGC values and the generator of the channel netlists |
| `isspeak/` | the ngspice runner, the characterisation, the model's build and run, the threshold mismatch writer, the offset bench's decks and measures, the margin scan's tables, the reader of the flow's reports, and the lane's measurements: PRBS, bit compare at the trained slip, word alignment, eye, energy, sampling offset |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | unit tests of the measurements, the characterisation, the model's harness and the logic, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, plots and the script that writes the results tables |
