# isspeak

isspeak is one data slice of a 16 Gb/s single-ended, low-swing die-to-die link for chiplets on an organic package, designed in the ASAP7 FinFET kit at 0.7 V. A slice is one data lane and a half-rate 8 GHz forwarded clock. The transmitter is a 50 Ω source-series-terminated driver that swings 200 mV at the terminated receive pad. The receiver is a resistor-loaded limiting amplifier whose offset is cancelled by a loop of switched-current peak detectors, one at every stage, feeding a binary-scaled gm-C integrator from the last unsaturated tap (after Crain and Perrott, *A 3.125 Gb/s Limit Amplifier in CMOS With 42 dB Gain and 1 µs Offset Compensation*, Sections II and III). Two StrongARM samplers take the even and odd bits on the forwarded clock, which passes a 16-code delay line.

This is a pre-layout design on the kit's predictive models. Every block is a transistor-level schematic, and no layout has been drawn.

## Block diagram

```
 TX die                      package (coupled RLGC)             RX die
 PRBS ─ tx_driver ─ tx_pad ══ aggressor 1 ══════════════ rx_pad (50 Ω to vdd)
 PRBS ─ tx_driver ─ tx_pad ══ victim ═══════════════════ rx_pad ─ input_stage ─ la_stage ×3 ─┬─ strongarm (clk)  ─ even bit
 PRBS ─ tx_driver ─ tx_pad ══ aggressor 2 ══════════════ rx_pad      ▲ vref   ▲ corr     │      └─ strongarm (clkb) ─ odd bit
                                                                     │        │          ▼ each stage: peak_detector, sat_comparator
                                                       reference_ladder   integrator ◄── tap_mux
 8 GHz ─ tx_driver ─ tx_pad ══ package_trace ═══════════ rx_pad ─ input_stage ─ la_stage ×3 ─ delay_line ─ cml_to_cmos ─ clock_buffer ─ clk, clkb
                                                                          ▲ corr (quarter scale)                           │
                                                                      integrator_cell ◄──────────── duty_sense ◄──────────┘
```

## Results

Every figure below is from the transistor schematics in ngspice, from the run named beside it. None is from an extracted layout, and the real-number model is not built yet. The lane figures come from 127 compared PRBS7 bits after 32 warm-up bits. ngspice's devices are silent in a transient, so a clean run proves no low error rate.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors in 127 bits, both aggressors switching | 0 | 0 | 30 (open) | 0 | `lane` bench |
| eye height at the sampler input | ≥ 80 mV at ss | 608 mV | 413 mV | 659 mV | `lane` bench |
| eye width at the sampler input | ≥ 0.5 UI at ss | 0.83 UI | 0.77 UI | 0.85 UI | `lane` bench |
| energy, driver through samplers with the clock path | ≤ 1.0 pJ/bit at tt | 0.53 pJ/bit | 0.39 | 0.72 | `lane` bench |
| eye closed by the aggressors at tap 1 (stretch) | ≤ 25% at tt | 12.3% | 19.9% | 6.0% | `lane` bench |
| victim channel loss at 8 GHz, pads excluded | 5.0 to 5.5 dB | 5.25 dB | | | `model` bench, ngspice AC |
| sat[1], sat[2] at the nominal input | 0, 1 | 0, 1 | 0, 1 | 0, 1 | `saturation` bench |
| delay line range over 15 steps | ≥ 46.9 ps at tt | 47.6 ps | 57.9 ps | 37.2 ps | `delay_line` bench |
| clk duty error, duty loop closed | ≤ 1 ps | 0.65 ps | 0.62 ps | 0.59 ps | `clock_path` bench |

All figures are from one whole sign-off run, `signoff run signoff/isspeak.toml`, made by `.ci/run` on a clean clone (17 minutes on 8 cores). At ss the lane's fixed delay code 8 puts the sampling instant 0.47 UI from the eye's centre, which the training logic will correct once it exists.

![Sampler-input eye at tt, lane bench, schematic](doc/plots/eye_tt.png)

The rows not met yet, with their reasons, are listed in `signoff/pending`, which CI prints.

## Running it

You need the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Python 3 and the sign-off command `signoff`, which this project uses as its tool and does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Run the transistor lane at the typical corner (installs the Python packages it needs first):

    make lane

Run every test and the whole sign-off, as CI does:

    make test

`make lane` prints the lane's figures and leaves its decks, logs and waveforms under `build/signoff/isspeak.sim.lane/`. One lane run at tt takes about 12 minutes and 25 CPU-minutes, because it simulates the operating point and then two transients (aggressors switching and quiet).

Until the training logic and the real-number model exist, the lane runs at tap 1, delay code 8 and ladder code 8, and the data integrator starts from the loop's own operating point (a `.op` of the closed loop with the pad at its mid-level). The loop stays closed during the transient.

## Repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a leaf cell, with the reason for each size beside the device |
| `hierarchy/` | the parents (transmitter, receiver, integrator, clock_receiver, lane), instances and wire loads only |
| `benches/` | ngspice decks and the command benches `lane` and `model` |
| `channel/` | the package cross-section, its RLGC values and the generator of the channel netlists |
| `isspeak/` | the lane's measurements: PRBS, bit compare, eye and energy |
| `signoff/` | the sign-off configuration, the specification's limits and the pending list |
| `tests/` | unit tests of the measurements and the channel, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review, design failures and plots |
