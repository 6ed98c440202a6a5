# Package channel model

The package channel is three edge-coupled traces (aggressor 1, victim, aggressor 2) in one build-up layer of an organic package, centred between two ground planes. The forwarded clock runs on one trace of the same cross-section. Both are modelled as lumped RLGC ladders whose element values come from the stripline geometry below, and `channel/generate.py` writes them out as `analog/package_channel.sp` and `analog/package_trace.sp`. Edit the geometry or the fit here and regenerate, never the netlists.

```
python3 -m channel.generate          # rewrite both netlists
python3 -m channel.generate --check  # fail if they differ from the generator
```

## Cross-section

| Quantity | Value |
|---|---|
| trace width | 4 µm |
| trace thickness | 3 µm |
| spacing between traces | 6 µm (10 µm pitch) |
| plane separation | 14 µm, trace centred |
| relative permittivity | 3.3 |
| loss tangent | 0.02 |
| copper conductivity | 5.8e7 S/m |
| copper roughness | 0.9 µm rms |
| length | 12.5 mm |

## Per-unit-length values

The capacitance of one trace to both planes uses Cohn's thick-strip formula for wide strips, C = ε (4w/(b−t) + 4C_f/ε), with the corner fringing term C_f/ε = (1/π)[2/(1−x) ln(1/(1−x)+1) − (1/(1−x)−1) ln(1/(1−x)²−1)] and x = t/b. It gives 48.4 Ω for an isolated trace.

The share of that capacitance that goes to a neighbour comes from Cohn's even and odd modes of zero-thickness coupled stripline, C/ε = 4K(k)/K(k′) with k_e = tanh(πw/2b)·tanh(π(w+s)/2b) and k_o = tanh(πw/2b)·coth(π(w+s)/2b). The thick sidewalls add a parallel-plate term εt/s to each neighbour pair. Traces two apart are taken as shielded by the trace between them. Every trace keeps the isolated total capacitance, so the middle trace has less capacitance to the planes than the outer ones.

The inductance matrix is L = μ₀ε₀ε_r C⁻¹, which holds exactly for a TEM line in one dielectric. It is the external inductance, and the mutual inductance between neighbours (K = 0.224) follows from it.

The series resistance joins the DC value 1/(σwt) and the skin-effect value as √(R_dc² + R_ac²). R_ac = 2Z₀α_c, with α_c from the incremental-inductance rule for stripline (Pozar, Microwave Engineering, Section 3.7), α_c = 2.7e−3·R_s·ε_r·Z₀·A/(30π(b−t)) and A = 1 + 2w/(b−t) + (1/π)(b+t)/(b−t)·ln((2b−t)/t). The Hammerstad factor 1 + (2/π)·atan(1.4(Δ/δ)²) takes in the roughness. The shunt conductance is G = ωC·tanδ.

## Ladder

Each trace is cut into 16 sections of 0.78 mm, 4.8 ps each, so a section is well under a tenth of the 62.5 ps bit and of the 125 ps period at 8 GHz. A section is a series part followed by a shunt part:

- the DC resistance, then R‖L pairs whose real parts add up to R(f) (corners 0.7 to 54 GHz, non-negative least squares, within 5% from 0.05 to 25 GHz), then the external inductance with K elements to the other traces;
- each capacitance to the planes and between neighbours, with R–C branches beside it whose conductance follows ωC·tanδ (corners 1, 6 and 36 GHz). The capacitances are reduced by what the branches add, so the total matches the geometry at 8 GHz.

The R‖L pairs add internal inductance to each trace's own loop only. The line is therefore no longer exactly homogeneous, and this is where its far-end crosstalk comes from.

Package elements are not die elements, so the netlists carry no res_scale, cap_scale or wire_scale. Pads are separate cells (tx_pad, rx_pad).

## Results

`tests/test_channel.py` runs the netlist in ngspice and compares it with the same ladder computed here (ABCD cascade, 50 Ω at every end). `doc/plots/channel_loss.png` is drawn from the ladder computation, and its script prints the crosstalk figures below.

| Figure | Value |
|---|---|
| victim loss at 8 GHz, ngspice AC | 5.25 dB (specification 5.0 to 5.5) |
| victim loss at DC | 1.43 dB (R_dc = 18 Ω) |
| pulse response, ngspice against inverse FFT of S21 | 0.02% of the peak |
| main cursor of a 62.5 ps bit | 84% of the victim's settled level, 71% of the level with no channel |
| far-end crosstalk at the victim's sampling point, both aggressors in step | 5.6% of the victim's settled level |
| sum of crosstalk cursor magnitudes, both aggressors | 14% of the victim's settled level |

The 18 Ω of DC resistance sits in series with the driver's 50 Ω and the 50 Ω termination. A trace with this loss at 8 GHz can't avoid it on this cross-section, because the same copper sets both. The driver makes up for it by pulling four of six segments down for a zero, which gives 196 mV at the receive pad at tt (`driver` bench) with the mid-level within 1 mV of 6/7 vdd.
