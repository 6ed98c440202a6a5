isspeak data slice
==================

isspeak is one data slice of a 16 Gb/s single-ended, low-swing die-to-die link in the ASAP7 FinFET kit: a data lane and a half-rate 8 GHz forwarded clock over an organic package. The transmitter is a 50 Ω source-series-terminated driver that swings about 200 mV at the receive pad, which is terminated with 50 Ω to ``vdd``. The receiver compares the pad with a reference at 6/7 of ``vdd`` in a pseudo-differential input stage, amplifies the difference in three resistor-loaded limiting stages and samples it with two StrongARM latches, one on each edge of the forwarded clock.

The receiver cancels its own offset with a peak-detector loop. A switched-current peak detector at each of the four taps reports the peaks of both sides of its stage's output, and a gm-C integrator of eight binary-grouped unit cells drives a correction pair in the input stage from the selected tap. The forwarded clock passes a quarter-scale replica of the data chain, so its delay follows the data path, then a 16-code delay line, a CML-to-CMOS converter and a matched buffer. A second loop holds the clock's duty cycle.

Training logic on a 1 GHz, 16-bit word clock sets the tap and the launch and phase codes with a margin scan, then aligns the word boundary. It is trained on a real-number model of the slice whose parameters come from ngspice runs of the transistor cells at the same corner, and the transistor lane then runs at the codes that the logic found.

Each figure in this datasheet names the run that made it and says whether it comes from the transistor schematics in ngspice with the kit's BSIM-CMG models or from the real-number model. The training logic is placed and routed by the kit's stock flow, and its slacks come from that flow's extraction. No analog block has a layout, so no analog figure is from an extracted netlist.

Operating conditions
--------------------

====== ======= ======= ====== ========= ==========
Corner Process vdd     Temp.  Resistors Capacitors
====== ======= ======= ====== ========= ==========
tt     typical 0.70 V  25 °C  nominal   nominal
ss     slow    0.665 V 105 °C +15%      +10%
ff     fast    0.735 V −20 °C −15%      −10%
====== ======= ======= ====== ========= ==========

Every local net carries a wire load of 0.15 fF and every net between blocks 1 fF. The doubled-wire study multiplies both by two.

Slice ports
-----------

The ``lane`` parent (``hierarchy/lane.sp``) wires the whole slice.

================================ ========= ===========================================================
Port                             Direction Function
================================ ========= ===========================================================
data_v                           in        victim data bit to the transmitter, CMOS level
data_a1, data_a2                 in        aggressor data bits (neighbouring lanes), CMOS level
data_clk                         in        forwarded clock pattern 1010…, CMOS level
launch1, launch0                 in        launch code of the forwarded clock's tx_launch
q_even, qb_even, q_odd, qb_odd   out       the two samplers' latched decisions
tap1, tap0                       in        offset loop tap, tap[1:0] = k − 1
hold, clear                      in        hold the offset integrator, clear its capacitor
code3 … code0                    in        offset-injection DAC (reference ladder) code
phase3 … phase0                  in        delay line code
vdd_tx, vdd_rx                   supply    victim transmitter, data receiver
vdd_ctx, vdd_crx                 supply    clock transmitter, clock receiver and samplers
vdd_agg                          supply    aggressor transmitters and pads
vss                              ground
================================ ========= ===========================================================

Lane performance
----------------

The lane bench first characterises the blocks at its corner and trains the logic on the model, then drives 127 PRBS7 bits after 32 warm-up bits through the package channel with both aggressors switching (PRBS9 from two seeds, in step with the victim) and compares the sampled bits with those sent. The transistor lane runs at the tap, launch code, phase code and ladder code that the logic found and pairs the samplers as the logic's slip does, so an even slip pairs each even bit read by clk's sampler with the next bit read by clkb's, and an odd slip the other way round. It starts the data and duty integrators from the values that the model settled to. Eye figures are read on the differential sampler input and at tap 1 at the best phase. ngspice's devices are silent in a transient, so these runs show no low error rate and no noise margin.

.. begin tables.py lane

Figures from the ``lane`` bench of the whole sign-off run (``signoff run signoff/isspeak.toml``) of 33be091, made by ``.ci/run`` on a clean clone, which gave the same figures as the run of ee274cd. Transistor figures are from the schematic, model figures from the model trained in the same run:

========================================== ===================== ========= ========== =========
Figure                                     Limit                 tt        ss         ff
========================================== ===================== ========= ========== =========
bit errors in 127 bits                     0                     0         0          0
eye height at the sampler input, schematic ≥ 80 mV at ss         614 mV    389 mV     691 mV
eye height at the sampler input, model                           573 mV    413 mV     653 mV
model against schematic, sampler input     ≤ 20% at ss           6.7%      6.2%       5.5%
eye height at tap 1, schematic                                   220 mV    143 mV     284 mV
eye height at tap 1, model                                       220 mV    146 mV     280 mV
model against schematic, tap 1             ≤ 20% at ss           0.4%      2.3%       1.6%
eye width at the sampler input, schematic  ≥ 0.5 UI at ss        0.83 UI   0.78 UI    0.85 UI
eye width at the sampler input, model                            0.82 UI   0.79 UI    0.83 UI
trained instant from the eye centre        ≤ 0.15 UI             0.033 UI  0.048 UI   0.020 UI
energy, driver through samplers (pJ/bit)   ≤ 1.0 at tt           0.53      0.39       0.72
eye closed by the aggressors at tap 1      ≤ 25% at tt (stretch) 12.2%     not run    not run
data preset from equilibrium, at the pad   ≤ 2 mV (project)      0.015 mV  0.097 mV   0.017 mV
launch code, phase code, even bits on                            1, 8, clk 2, 9, clkb 3, 8, clk
========================================== ===================== ========= ========== =========

.. end tables.py lane

The run with quiet aggressors, from which the closure is read, is made at tt alone, where that row is judged. The trained instant is the sampler's clock edge plus its aperture (2.2, 3.5 and 1.6 ps at tt, ss and ff), and the preset's distance is the correction's drift over the compared window times the model's loop time constant at the trained tap, referred to the pad. With the integrator's 32-fin stacks the data integrator's preset sits within the project's 2 mV of the transistor loop's equilibrium at every corner (it was 3.0 mV at ss with the 8-fin stacks). The duty integrator's preset sits 8.1, 19.7 and 5.0 mV of correction from its equilibrium at tt, ss and ff by the same measure.

.. image:: plots/eye_tt.png

Energy counts every supply of the victim's data and clock paths: the victim's driver and its termination current, the data receiver with its bias and ladder, the clock transmitter, the clock receiver with the delay line and buffers, and both samplers. The aggressors' supplies are not counted.

Doubled wire loads
------------------

With every wire load doubled at ss, the ``lane`` bench characterises the blocks and trains the logic on the model at the doubled loads, then runs the transistor lane at the codes it finds, and the ``offset`` bench runs its ten seeds at the doubled loads.

.. begin tables.py wires

Figures from the whole sign-off run of 33be091, whose lane at the doubled loads ran at launch code 3, phase code 5 and even bits on clk:

====================================== ======================== ========= =========================
Figure, ss                             single wire doubled wire Run
====================================== ======================== ========= =========================
bit errors in 127 bits                 0                        0         ``lane`` bench, schematic
eye height at the sampler input        389 mV                   364 mV    same run
eye width at the sampler input         0.78 UI                  0.76 UI   same run
eye height at tap 1                    143 mV                   140 mV    same run
trained instant from the eye centre    0.054 UI                 0.032 UI  same run
model against schematic, sampler input 6.2%                     12.8%     same run, model
residual offset, worst of the run      15.25 mV                 16.93 mV  ``offset`` bench, schematic with mismatch
full input's worst residual            11.29 mV                 12.91 mV  same run
====================================== ======================== ========= =========================

.. end tables.py wires

The blocks whose delay is set by their wire loads moved most. In the characterisation at the doubled loads the launch delay grew by 36%, the clock's delay through the receiver and delay line by 21% and the samplers' aperture by 15%, while the data path's delay grew by 7% and la_stage's pole fell by 8%. The small inverters of tx_launch, the delay line, cml_to_cmos and the clock buffers drive mostly wire, whereas the resistor-loaded amplifier stages drive the next stage's gates. Training absorbed the clock's extra delay by moving the launch code from 2 to 3 and the phase code from 9 to 5, so the eye lost 6% of its height and 0.015 UI of its width. The model's eye is larger than the transistors' by 12.8% at the doubled loads against 6.2% at single loads, still within the 20% that the model is held to at ss, and the reason for the wider gap has not been analysed. The residual offset over the mismatch run grew by 1.7 mV. The worst case stayed on seed 6, the small input on tap 4 and the odd sampler, whose held correction moved from −76.3 to −83.1 mV.

Crossed corners
---------------

The locked corners pair slow transistors with heat and fast transistors with cold. The specification's ranges (0.7 V within 5%, −20 to 105 °C, resistors within 15%, capacitors within 10%) also allow the crossings below, at which every deck bench of the sign-off configuration was run once, outside CI ("failed" marks a run that found no operating point), with ``make crossed`` (48 runs, about 4900 CPU-seconds, schematic figures). Each run goes through ``signoff sim`` with ``--at``, except tx_launch, driver, ladder and delay_line at the two crossings of passives, which the sign-off command refuses (their decks never name ``res_scale``, though their cells use it), so those eight runs were made with ngspice on the deck that the sign-off command assembled, with only its corner lines changed. ``build/crossed/table.md`` gives every figure with the way it was made and the sign-off command's own verdict.

=========== =========== =========== ======= ========= =========
Crossing    Transistors Temperature Supply  res_scale cap_scale
=========== =========== =========== ======= ========= =========
ss_cold     ss          −20 °C      0.665 V 1.15      1.10
ff_hot_low  ff          105 °C      0.665 V 0.85      0.90
ss_low_rc   ss          105 °C      0.665 V 0.85      0.90
ff_high_rc  ff          −20 °C      0.735 V 1.15      1.10
=========== =========== =========== ======= ========= =========

============================================ ============== ========== ================ ================ ================
Figure                                       Limit          ss_cold    ff_hot_low       ss_low_rc        ff_high_rc
============================================ ============== ========== ================ ================ ================
launch step, smallest to largest             8.5 to 37.2 ps failed     14.4 to 14.6 ps  20.2 to 20.3 ps  12.2 to 12.5 ps
driver swing at the terminated pad                          189 mV     179 mV           162 mV           222 mV
input stage linearity error                  ≤ 5%           failed     5.7%             6.7%             11.8%
sat[1], sat[2] at the nominal input          0, 1           failed     0, 1             0, 1             0, 1
data loop time constant at tap 1                            191 ns     138 ns           243 ns           133 ns
hold limit of the loop                       ≥ 10 µs        198 µs     5.6 µs           13.7 µs          97 µs
delay line range over 15 steps                              57.7 ps    39.2 ps          41.5 ps          54.3 ps
delay line largest step                      ≤ 6.26 ps      4.9 ps     3.1 ps           3.4 ps           4.4 ps
StrongARM resolve time, right decisions of 7                16.2 ps, 7 13.1 ps, 7       17.3 ps, 7       10.8 ps, 7
clk and clkb duty error, duty loop closed    ≤ 1 ps         0.59 ps    0.74 ps          0.43 ps          0.68 ps
============================================ ============== ========== ================ ================ ================

Three things failed. At ss_cold the benches that hold a decoder (tx_launch at launch code 2, ladder, input_linearity, amplifier and saturation) found no operating point, with NaN on every node, so their rows there are unmeasured. In scratch runs a 10 GΩ shunt let the ladder's operating point solve, which points at the inner nodes between two off devices of the decoders' stacks, whose leakage at −20 °C is near ngspice's gmin. At ff_hot_low the hold limit is 5.6 µs against the logic's 10 µs. The input stage's linearity misses 5% at every crossing that ran, as it does at the locked ss and ff corners. All three are listed as open. The shortest delay-line range, 39.2 ps at ff_hot_low, stays above the 37.2 ps on which the launch-step limit rests. These runs were made with the integrator's 8-fin stacks and the sampler before its latch was changed, and the lane, model, offset and logic benches were not run at the crossings. With the present cells, hold_droop at ff_hot_low and the five decoder benches at ss_cold were run again (``benches/crossed.py`` with ``--bench`` and ``--crossing``, 1149 CPU-seconds): the hold limit there is 4.97 µs, and the five benches still find no operating point, failing first at the bias node. The other figures of the table were not run again.

Transmitter and channel
-----------------------

The driver is a three-stage inverter pre-driver into six segments of 300 Ω (a 100 Ω transistor and a 200 Ω resistor), 50 Ω together. A one pulls all six up, and a zero pulls four down. The swing at the terminated receive pad is set by that divider, the 50 Ω termination and the trace's 18 Ω of DC resistance, so it follows ``vdd`` and the segments' transistor resistance.

The project row ``driver_swing`` holds the settled swing at the receive pad behind the package trace between 180 and 220 mV at every corner. The ``driver`` bench reads it from two operating points with the data held low and then high through its 50 Ω source, because at the end of a 12-bit run the trace's skin-effect branches still move the pad by about 0.6 mV every 100 ps. The bench (``signoff sim`` at each corner, schematic) gives a settled swing of 198.1 mV at tt, 186.0 mV at ss and 205.5 mV at ff, and puts the pad's mid-level 0.9, 2.0 and 2.3 mV above 6/7 ``vdd``, the level that the reference ladder's centre follows.

The same run at tt gives 15.5 ps rise and 17.5 ps fall at the transmit pad (10 to 90%), and with balanced data 0.76 mW in the driver and 1.26 mW in the termination. The victim's loss at 8 GHz without the pads is 5.25 dB against the specification's 5.0 to 5.5 dB (``model`` bench, ``signoff sim`` at tt, ngspice AC).

The package channel is the project's own model of three coupled stripline traces, 12.5 mm long, with skin-effect and dielectric-loss branches. Its geometry, formulas and crosstalk figures are in ``channel/README.md``. No compliance with a standard is claimed.

.. image:: plots/channel_loss.png

Receiver
--------

Figures from the ``amplifier`` bench (``signoff sim`` at tt, AC with every detector load and both samplers):

=============================== =======================================
Figure                          tt
=============================== =======================================
gain to tap 1, 2, 3, 4          2.06, 4.86, 11.4, 26.7
chain bandwidth                 8.2 GHz
stage bandwidths with loads     13.6, 20.2, 29.0, 65.6 GHz
correction range at the input   ±42.9 mV for ±160 mV at the corrector
chain power                     2.78 mW
=============================== =======================================

The input stage falls short of two of its aims. Its gain at the crossing is 2.07 at tt but 1.69 at ss, and over ±150 mV at its input the output departs from a straight line by 4.9% (tt), 6.0% (ss) and 7.9% (ff) (``input_linearity`` bench, whole sign-off run). The tap-1 detector's followers load the input stage and hold its own bandwidth at 13.6 GHz.

The saturation flags judge the mean of each detector's two peaks against a replica at the detector's own current density. At the nominal input, sat[1] = 0 and sat[2] = 1 at tt, ss and ff (``saturation`` bench, whole sign-off run), so the loop closes on tap 1.

The reference ladder sets ``vref`` at 6/7 ``vdd`` + (4·code − 30) mV, and you choose the level with ``code3`` … ``code0``. Its 15 steps of 140 Ω carry 28.6 µA between two ends that are each a 1 : 6 divider against a diode threshold: tap 15 between ``vdd`` and an NMOS diode's Vgs above ``vss``, and tap 0 between ``vdd`` less a second NMOS diode's Vgs and ``vss``. Both ends follow 6/7 ``vdd``, while the step follows the diodes' Vgs instead of the supply, so the ±30 mV range holds over the supply's 5%. A NAND4 decoder selects one tap through a PMOS switch, and 0.7 pF on ``vref`` absorbs the input stage's kickback. The cell holds 154 transistors of the PDK's lvt flavour.

Four project rows hold the ladder at every corner: the smallest and the largest of its 15 steps between adjacent codes within 3.5 to 4.5 mV, and codes 0 and 15 within 1 mV of −30 and +30 mV from the ladder's centre. The ``ladder`` bench defines the centre as the mean of codes 7 and 8 and reads every code from an operating point. The bench (``signoff sim`` at each corner, schematic) gives steps of 4.00 mV at tt, 3.91 to 3.92 mV at ss and 4.05 mV at ff, and puts codes 0 and 15 at −30.00 and +30.00 mV at tt, −29.38 and +29.37 mV at ss and ±30.40 mV at ff. The centre lies 0.01, 0.09 and 0.22 mV from 6/7 ``vdd`` at tt, ss and ff. Under data at code 8 the input stage's kickback leaves 1.23, 0.81 and 1.67 mV of ripple, a step from code 8 to 7 settles within 0.5 mV in 4.66, 6.63 and 3.35 ns, and the ladder draws 85, 64 and 115 µW.

Note that the diodes' thresholds set the span, so their mismatch moves the ladder. In scratch operating points at tt, one sigma of threshold offset on the upper diode (14 mV for 4 fins) moved both ends by 0.52 mV and the centre by 0.92 mV, and one sigma on the lower diode (9.9 mV for 8 fins) moved the centre by 0.96 mV. The offset loop removes a centre error as an input offset, and the ladder rows carry no mismatch samples.

Residual offset over mismatch
-----------------------------

The offset bench (``offset``) measures the input-referred offset that the loop leaves, with the specification's threshold mismatch on every transistor of the amplifier and loop cells. Each device carries ``delvtrand`` = σ₁·z/√nfin, with σ₁ = 28 mV stated slightly above the specification's 27 mV so that a finite draw cannot fall below it, and z a normal draw keyed by the seed and the device's path, so a device keeps its draw in every deck of a seed. The bench reads back from ngspice every offset and fin count that it applied and prints their RMS scaled to one fin (``vt_sigma_one_fin_mv``). The seeds are 1 to 10.

For each seed the bench drives the channel's output, taken from a run of three transmitters through the package with the victim sending PRBS5 and both aggressors switching, into the pad through 50 Ω. The full swing selects tap 1, and the same waveform scaled to 3% about its mid-level (about ±3 mV at the pad) leaves every tap unsaturated and selects tap 4. The loop's equilibrium under data is found by search. The integrator is held at a correction, the detectors' held nodes are preset, the chain runs a short data window, and the mean detector difference over one whole PRBS5 period is compared with the integrator's own input offset, which a DC sweep of the seed's integrator cells gives. A second run at a correction chosen along the slope of the runs without mismatch closes the search by a secant. With the loop held there, the pad is swept at DC, and the pad level at which each sampler's decision flips (the chain's output at the sampler's own threshold, which a bisection on the seed's samplers gives) less the mid-level of the pad's ones and zeros is the residual offset.

.. begin tables.py offset

Figures from the ``offset`` bench of the whole sign-off run of 33be091 (schematic, ten seeds at each corner), the same as in the run of ee274cd except the CPU time, which grew with the run's load:

=============================================================== ============ ============ ============ ============
Figure                                                          Limit        tt           ss           ff
=============================================================== ============ ============ ============ ============
residual offset, worst of seeds, inputs and samplers            ≤ 5 mV       8.06 mV      15.25 mV     9.17 mV
full swing on tap 1: worst, mean, sigma over 20 flips (mV)                   8.06, 2.12,  11.29, 2.81, 9.17, 0.34,
                                                                             3.26         5.92         4.53
small swing on tap 4: worst, mean, sigma over 20 flips (mV)                  5.56, 1.08,  15.25, 3.09, 8.79, 3.82,
                                                                             2.51         6.90         4.14
equilibrium without mismatch, full and small (mV of correction)              −5.3, −4.5   −16.4, −12.9 +4.0, +28.2
seeds                                                           ≥ 10         10           10           10
threshold sigma read back, scaled to one fin                    ≥ 27 mV      28.07 mV     28.07 mV     28.07 mV
CPU time of the bench                                                        1388 s       1422 s       1468 s
=============================================================== ============ ============ ============ ============

.. end tables.py offset

Each seed gives four flip levels (two inputs, two samplers), so a corner's worst is taken over 40. The residual offset misses the specification's 5 mV at every corner and is listed as open.

The runs without mismatch put each input's equilibrium under data within a few mV of correction of the loop's DC null, so the systematic part that the detectors leave under data is small. The spread over seeds is what misses the limit. The detector difference moves by only about 0.5 mV for each mV of offset at the pad on tap 1 and 0.6 mV on tap 4, because each detector output sums a side's peak and valley with weights of a quarter. The integrator's own input offset therefore reaches the pad about twice over, and la_stage 1 and the samplers, which are still sized for the eye, add their offsets on tap 1. The integrator's stacks were widened from 8 to 32 fins for this, which took the worst figure at ss from 18.4 to 10.7 mV in scratch runs; the attempts and the remaining fix are in the design failures.

The equilibrium search leaves out the integrator cells that tap 4 does not enable, because ngspice found no operating point at tt with them in the deck, so their leakage's share of the target is not measured. The samplers load the last stage with their clocks held low during the data runs.

Integrator hold
---------------

The hold-droop bench (``hold_droop``) holds the data integrator at tap 1 in the real loop hardware (bias block, input stage with its pad at the mid-level, divider reference, la_stages 1 and 2, the detectors of taps 1 to 3, the tap multiplexer and the integrator). The operating point is taken with the loop running and the correction preset 10 mV either way about its common mode, and hold is raised at 0.1 ns through the multiplexer, as the logic does. The drift is the slope between the correction's averages over 0.4 to 0.8 µs and 0.8 to 1.2 µs, after the off stacks have relaxed. The correction pair's gain to the pad is measured in the same deck, and the hold limit is the hold that moves the correction by 1 mV at the pad.

.. begin tables.py hold

============================================ ============ ====================================
Figure, ss (105 °C)                          Limit        Run
============================================ ============ ====================================
hold limit, 1 mV at the pad                  ≥ 10 µs      13.2 µs, ``hold_droop``, whole sign-off run
correction drift, worse of the two presets                0.254 mV/µs, same run
correction drift referred to the pad                      0.076 mV/µs, same run
correction pair's gain to the pad                         0.299, same run
============================================ ============ ====================================

.. end tables.py hold

The logic's default hold limit of 10,000 word-clock cycles (10 µs) rests on this figure at ss, where the row ``hold_limit`` is read. At tt and ff the figure still holds some of the relaxation after the enables fall, so it overstates the steady leakage. The drift depends on the held correction: at ss it is zero near +21 mV of correction and grows on either side, so the 10 µs limit holds for corrections within about −9 to +22 mV at the pad (scratch runs with the 8-fin stacks). At a crossing outside CI (ff transistors at 105 °C and 0.665 V) the limit is 5.6 µs, which is listed as open.

Clock path
----------

.. begin tables.py clock

=========================================== ======= ======= ======= =====================================
Figure                                      tt      ss      ff      Run
=========================================== ======= ======= ======= =====================================
delay line range over 15 steps              47.6 ps 57.9 ps 37.2 ps ``delay_line`` bench, whole sign-off run
largest step                                4.0 ps  5.4 ps  3.0 ps  same run
duty error of clk with the duty loop closed 0.67 ps 0.63 ps 0.61 ps ``clock_path`` bench, whole sign-off run
duty error of clkb                          0.67 ps 0.63 ps 0.61 ps same run
StrongARM resolve time at ±10 mV            13.3 ps                 ``strongarm`` bench, ``signoff sim`` at tt
=========================================== ======= ======= ======= =====================================

.. end tables.py clock

The line is six equal limiting stages and an output buffer, and each code bit switches a capacitor on both outputs of every stage. The clock path draws 1.21 mW at tt from pad to clock pins (``clock_path`` bench). It is monotonic at every corner. The clock_path bench presets the duty integrator and searches for its rest point instead of settling it from clear.

The ``clock_mismatch`` bench runs the same circuit, read from the clock_path deck, with the threshold mismatch on every transistor of the clock receiver, bias, ladder and both samplers (404 devices, 28.3 mV read back and scaled to one fin) over seeds 1 to 10, and finds each seed's rest point of the duty loop by a secant search against the duty integrator's own input offset. The transmitter, package trace and pad carry no mismatch.

.. begin tables.py clock-mismatch

============================================== ======= ======= ======= ========== ==========================================
Figure                                         Limit   tt      ss      ff         Run
============================================== ======= ======= ======= ========== ==========================================
worst clk half-period error over ten seeds     ≤ 1 ps  1.51 ps 2.13 ps none       ``clock_mismatch`` bench, whole sign-off run
worst clkb half-period error over ten seeds    ≤ 1 ps  1.63 ps 1.90 ps none       same run
worst part common to clk and clkb                      1.46 ps 1.85 ps            same run
worst part between clk and clkb                        0.59 ps 0.52 ps            same run
worst clk, clkb error at zero correction               17.4,   30.5,              same run
                                                       14.5 ps 26.7 ps
worst duty integrator offset at the rest point         5.2 mV  5.4 mV             same run
CPU time of the bench                                  626 s   720 s              same run
============================================== ======= ======= ======= ========== ==========================================

.. end tables.py clock-mismatch

The figures are from the whole sign-off run of 33be091, and equal those of the run of ee274cd but for the CPU time. At ff seed 3's preset search ends 1.42 mV from its target after six runs, so the bench stops without a figure there. The clocks' mean-level difference, which the search settles, jumps by about 3 mV within 0.2 mV of preset at the bench's 1 ps time step, more than the search's 1 mV tolerance (see the design failures). Both rows miss 1 ps at tt and ss and are listed as open. The loop nulls the difference of the two clocks' mean levels, so an error that lengthens or shortens both clocks' high times alike is not sensed, and in an indicative run of seed 3 at ss most of it came from cml_to_cmos and clock_buffer. The duty integrator's own offset moves clk and clkb apart by about 0.09 ps for each mV.

Launch offset
-------------

Every transmitter of the slice starts with ``tx_launch``, four taps of four inverters each, selected by the launch code (2·sel1 + sel0) through a decoder and one level of transmission gates into an output inverter that drives the pre-driver. The data transmitters run at code 0 and the forwarded clock's at the trained launch code, so only the selected taps differ between data and clock. Each step must stay below the delay line's shortest range (37.2 ps at ff), so that the phase code can bridge two launch codes, and above 8.5 ps.

Delay from the cell's input to the pre-driver's input, the mean of both edges (``tx_launch`` bench, ``signoff sim`` at each corner, schematic):

====== ======= ======= =======
Code   tt      ss      ff
====== ======= ======= =======
0      19.5 ps 25.9 ps 15.3 ps
1      35.0 ps 47.6 ps 26.8 ps
2      50.5 ps 69.2 ps 38.6 ps
3      66.1 ps 90.9 ps 50.4 ps
====== ======= ======= =======

The benches launch the forwarded clock 59.3 ps after the data at the source, which puts clk's sampler on the even bits at the eye centre at launch code 1 and phase code 8 at tt.

Training
--------

The training logic (``rtl/``) runs on the 1 GHz word clock and trains the slice in this order. Every wait is bounded by a count of word-clock cycles, and a failure is flagged (``failed`` with a reason) instead of hanging.

1. Clear the integrator for 32 cycles, close the loop on tap 1 at ladder code 8, launch code 1 and phase code 8, and wait 5000 cycles for it to settle.
2. Read sat[4:1] through two-flip-flop synchronizers with the loop running, once it has read the same for 16 cycles in a row. If tap 1 still reads saturated, training fails. Otherwise the loop moves to the last unsaturated tap, waits 5000 cycles again, reads again and falls back one tap if that tap now reads saturated. On the tap that it keeps, the logic then watches 32 received words, and training fails with reason 4 (no signal) if more than half of them are all zeros or all ones.
3. Scan the margin. The scan visits 64 sampling points, the 16 phase codes at each of the 4 launch codes, and steps the ladder through its 16 codes at every point. For each code the loop is held, the ladder moves to the code, and the code passes if the PRBS checker locks within 12 cycles and then counts no error over 8 words. The ladder returns to code 8 before the loop is released, so the loop never sees the step, and the loop runs for 24 cycles (``code_reacquire``) before the next code is held. A point's count is the number of ladder codes that pass.
4. Pick the centre. A point qualifies when it passes at code 8, where the loop runs once trained, and its count reaches ``min_opening``. Only two runs of qualifying phase codes at one launch code are kept, the current one and the best so far. The longer run is the better, a tie goes to the run centred nearer phase code 8 and then to the earlier run. The centre is the best run's middle phase code, the lower of the two for an even length. If no point qualifies, training fails with reason 2 (no eye).
5. Re-acquire for 500 cycles at the centre's launch and phase codes with the ladder at code 8.
6. Align the word boundary. The logic puts the framing word 0xED14 on ``tx_word`` in place of PRBS, and the link carries it to the far transmitter. Its 16 rotations are all distinct, none is constant, and every other rotation differs from it in at least 8 bits, so one received word shows the slip. When a received word equals the framing word rotated by r bits, the logic moves ``slip`` r bits earlier and skips 4 words while the new slip reaches the deserializer. Once 4 framing words (``align_words``) arrive in a row, the logic keeps the slip, returns to PRBS and asserts ``trained``. If that takes longer than 64 cycles (``align_timeout``), training fails with reason 5 (no word alignment).

The deserializer outside the slice applies ``slip[3:0]``. At slip s it starts each word s bits later than at slip 0, taking the two samplers' decisions in time order. clk's sampler decides one bit and clkb's the next, so an odd slip starts each word on clkb's sampler. ``slip`` is 0 from reset and from the start of training until the alignment step.

The default ``min_opening`` of 1 code lets a small input train. At 3% of the full swing, the small input's eye at the pad is about 3 mV tall and passes at code 8 alone, since the codes next to it lie 4 mV away. At full swing the best points of the model pass all 16 codes, so if your link never runs at a small swing, you can raise ``min_opening`` (for example to 8 codes, about 32 mV at the pad) and training then flags a narrower eye with reason 2 instead of training on it. Write ``debug_index`` before you start training to read one point's count from ``debug_count`` afterwards.

Training takes about 46,600 word-clock cycles (47 µs) when it keeps tap 1, and about 51,600 when it moves to tap 4 (``logic`` bench, ``signoff sim`` at tt, model at the committed tt, ss and ff parameter sets). The PRBS checker is self-synchronising: it predicts each received bit from the seven before it, so the scan needs no word alignment, and one wrong bit on the line counts as three checker errors. A constant stream would predict itself without error, so the checker counts every word of all zeros or all ones as one more error and never locks on a dead line. For the same reason PRBS cannot align words. PRBS7 repeats every 127 bits and 8 words are 128 bits, so a stream that is one bit late looks like one that is 8 words late, and the alignment uses the framing word instead.

The settle wait covers the slowest loop that training can keep. That is tap 4 at the small input at ss, whose time constant is about 1.5 µs in the model (one integrator cell enabled), so 2000 cycles left its offset larger than the small input's half swing. The sat comparators have no hysteresis, so a reading is taken only after it has held for ``sat_samples`` cycles, and never while the loop is held. The line is judged only on the kept tap after its settle, because before the loop acts, and on tap 1 at a small input, an offset larger than the input's half swing makes the samplers decide a constant on a live line. A line stuck at one level next to switching aggressors is not constant at the samplers once the loop has pulled the threshold onto it, and training then fails with no eye instead.

After training, the logic gates the integrator word by word. ``hold`` rises in the cycle after the first received word that is all ones or all zeros, and falls after 4 consecutive words that carry both. A hold that lasts 10,000 cycles raises ``reacquire``, which the link answers with PRBS words. The limit keeps the held correction within 0.8 mV at the pad at ss and 105 °C, where the integrator drifts by 0.26 mV/µs (``model`` bench at ss, schematic). ``reacquire`` stays raised until the loop has integrated 800 busy words in a row with no hold, which is 3.2 time constants of the loop at tap 1 at ss (251 ns, model characterisation). Any idle word restarts that count, because its hold has let the loop drift again.

In the logic bench (``signoff sim signoff/isspeak.toml logic --corner tt``, model at the committed parameter sets), lines stuck at zero and at one fail with no eye, offsets of ±269.7 mV at tt, past both the correction and the ladder, fail with no signal after 10,100 cycles, and offsets of ±220.3 mV, which put the correction at its rail and close the eye at ladder code 8 while the ladder's far codes still open a few points, fail with no eye. A 3% swing with 15 or 30 mV of offset trains to tap 4 at tt, ss and ff. After two holds of 10,500 cycles back to back at ss, the correction was within 0.15 mV of its null when each request dropped. Planted slips of 0, 1 and 15 bits at latencies of 0 and 8 words are all found, and the received PRBS words then equal the sent ones one or nine words later with no wrong bit. An eye at 0.4 of the swing with ``min_opening`` at 16 codes fails with no eye.

The codes that training finds on the model at each corner (tap, launch code, phase code and slip) and the model's eyes at those codes are in the Lane performance table, from the lane bench of the whole sign-off run. The lane pairs its two samplers as the trained slip does: an even slip puts the even bits on clk's sampler and an odd slip on clkb's.

.. image:: plots/training_ss.png

Registers
---------

``reg_rdata`` returns the addressed register one cycle after the address. Addresses not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 30 8 38

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0x00
     - control (write)
     - [0] start, [1] clear status, [2] clear errors
     - 0
     - start restarts training from any state
   * - 0x01
     - status
     - [0] trained, [1] failed, [4:2] reason, [5] reacquire, [6] busy, [7] locked, [8] hold
     - 0
     - reason 1 tap 1 saturated, 2 no eye, 3 watchdog, 4 no signal
   * - 0x02
     - codes
     - [1:0] tap − 1, [3:2] launch, [7:4] phase, [11:8] ladder, [15:12] slip
     - 0x0884
     - live codes, held once trained
   * - 0x03
     - settle_cycles
     - [15:0]
     - 5000
     - settle wait at tap 1 and after each tap move
   * - 0x04
     - reacquire_cycles
     - [15:0]
     - 500
     - re-acquire wait
   * - 0x05
     - clear_cycles
     - [15:0]
     - 32
     - integrator clear time
   * - 0x06
     - lock_words
     - [5:0]
     - 4
     - clean words for the checker's lock
   * - 0x07
     - lock_timeout
     - [7:0]
     - 12
     - lock time-out in cycles
   * - 0x08
     - dwell_words
     - [7:0]
     - 8
     - error-count dwell at each point
   * - 0x09
     - watchdog
     - [15:0]
     - 1024
     - training limit in units of 64 cycles
   * - 0x0A
     - refresh_words
     - [7:0]
     - 4
     - busy words that release the hold
   * - 0x0B
     - max_hold
     - [15:0]
     - 10000
     - hold length in cycles that raises reacquire
   * - 0x0C
     - error_count
     - [15:0]
     - 0
     - checker errors, saturating
   * - 0x0D
     - debug_index
     - [5:0]
     - 0
     - {launch code, phase code} of the point whose count debug_count keeps
   * - 0x0E
     - debug_count
     - [4:0]
     - 0
     - ladder codes passed at debug_index in the last scan
   * - 0x0F
     - training_time
     - [15:0]
     - 0
     - last training in units of 64 cycles
   * - 0x10
     - scan_result
     - [4:0] best count, [12:8] best run length
     - 0
     - largest count of any point and length of the run trained on, last scan
   * - 0x11
     - min_opening
     - [4:0]
     - 1
     - ladder codes, code 8 among them, that a point must pass to join a run
   * - 0x12
     - code_reacquire
     - [7:0]
     - 24
     - cycles the loop runs between two ladder codes of the scan
   * - 0x13
     - align_timeout
     - [7:0]
     - 64
     - word-alignment limit in cycles
   * - 0x14
     - resettle_words
     - [15:0]
     - 800
     - busy words with no hold, in a row, that drop reacquire
   * - 0x15
     - sat_samples
     - [7:0]
     - 16
     - equal sat[4:1] readings in a row before one is taken
   * - 0x16
     - signal_words
     - [7:0]
     - 32
     - words watched on the kept tap; more than half constant fails with no signal, 0 turns the check off
   * - 0x17
     - align_words
     - [3:0]
     - 4
     - framing words in a row that confirm the slip

Reset
-----

``rst_n`` resets the logic asynchronously. Its assertion reaches every flip-flop at once, so the outputs take the values below without a clock, from power-on or in the middle of training. Its release passes a two-flip-flop synchronizer, so the logic leaves reset on the second rising clock edge after ``rst_n`` rises and no flip-flop sees the release near an edge. After the release the logic clears the integrator for ``clear_cycles`` and then waits for you to start training.

The reset testbench reads this table and checks every output against it while ``rst_n`` is asserted and over the two edges after its release, once from power-on and once in the middle of a margin scan, after which training must run again to ``trained``.

============ ==== ====== ====================================================
Output       Bits Reset  After the release
============ ==== ====== ====================================================
reg_rdata    16   0x0000 the register at ``reg_addr``, one cycle late
tx_word      16   0x0000 PRBS7 from the all-ones seed
tap          2    0      tap 1 until training moves it
clear        1    1      falls after ``clear_cycles``
hold         1    0
launch_code  2    1
phase_code   4    8
offset_code  4    8      ladder at its centre code
slip         4    0      0 until the alignment step
trained      1    0
failed       1    0
reacquire    1    0
============ ==== ====== ====================================================

Logic implementation
--------------------

The training logic goes through the kit's stock OpenROAD flow with ``flow/config.mk`` on the asap7 platform (``make flow``, the ``flow`` bench). Yosys synthesises it at the slow corner, and the flow repairs it against both the slow (SS) and the fast (FF) Liberty with 50 ps of setup and 20 ps of hold margin. The constraints in ``flow/constraint.sdc`` give the 1 GHz word clock, a fifth of the cycle for the logic's inputs and outputs, and a 5% on-chip-variation derate (late delays ×1.05, early ×0.95). The global router leaves half of each layer's tracks to the detailed router. After the final extraction the flow writes the worst slack of every path group at each corner, and the bench reads the slacks from that report, the derate from the constraints as the flow's timer wrote them out, and the routing violations from the detailed router's report and log.

The ``flow`` bench runs the flow to its floorplan first and judges the floorplan before anything is placed. It reads the core utilisation that the floorplan's last step reports (cell area over core area in whole percent, taps and ties included) and the derate in the constraints that the timer writes at the floorplan. A floorplan is placed and routed only if its utilisation is at most the placer's density (``PLACE_DENSITY`` in ``flow/config.mk``, 0.45) and its derate is at least the specification's 5%. The bench reads both bounds from the configuration and the limits when it starts. Any other floorplan ends the bench after about a CPU-minute with the two figures and a line that gives the reason. The routed rows then have no figure, so they fail. A die too small for the logic, or constraints without the derate, therefore fail at the floorplan and cost no routed flow. After routing the bench prints the slacks, the derate from the final constraints, the routing violations and the routed logic's cell count. That count is the final report's cell total less taps, ties, fill cells, end caps and antenna diodes.

.. begin tables.py flow

===========================================  =====  =======================================================
Figure                                       Limit  Routed logic
===========================================  =====  =======================================================
setup slack, slow corner                     ≥ 0    0.170 ns
hold slack, slow corner                      ≥ 0    0.055 ns
setup slack, fast corner                     ≥ 0    0.577 ns
hold slack, fast corner                      ≥ 0    0.029 ns
derate in the flow's timing                  ≥ 5%   5%
routing violations                           0      0
cells after synthesis                               6073 (884 µm²)
instances after routing, with taps and ties         7655 (976 µm²)
die                                                 2731 µm², 39% utilised
CPU time of the flow                                62 CPU-minutes on 8 threads in that run (46 alone on 4)
===========================================  =====  =======================================================

.. end tables.py flow

The slacks come from the flow's RC extraction of the routed logic (extracted layout of the logic alone), reported for each corner by OpenSTA within the flow. The figures come from the ``flow`` bench of the whole sign-off run of 33be091, made by ``.ci/run`` on a clean clone, and ``make flow`` on the same configuration gave the same slacks to the printed digits. The 1,091 registers are all the kit's asynchronous set-reset flip-flop, since ``rst_n`` asserts asynchronously, and each takes a tie cell on its unused set or reset input.

The ``flow`` bench was also run alone on three cores of this machine (``signoff sim signoff/isspeak.toml flow --corner tt`` at f5ade88, whose RTL and flow configuration are those of b833f95). From the routed logic of that RTL it gave the same slacks, derate and routing violations as the table. Its floorplan reported 38% utilisation against the placer's 45%, with the 5% derate. The routed logic holds 6006 cells (3898 combinational cells, 1091 flip-flops, 626 inverters, 265 repair buffers and 126 clock-tree cells) besides 557 taps, 1092 ties and 12,273 fill cells. The bench took 27 minutes and 36 CPU-minutes on three threads, 27 CPU-minutes of it in the detailed router, and the synthesis and floorplan about 70 CPU-seconds. In this RTL the margin scan still stores its map of passing points, which serves about 1.9k of the cells, so these figures are for the present logic and not for a streamed scan.

Only the detailed router's own design-rule check runs on the logic. The kit has no sign-off DRC deck for asap7 beyond the flow's, and the flow's ``make lvs`` fails as installed, so no LVS of the logic is run. The logic's layout is not joined to any analog block, and every analog block is still a schematic.

Real-number model
-----------------

The model (``model/``) is SystemVerilog with ``real`` signals, one block a file, stepped at UI/8 (7.8 ps) inside the word clock's process and built with Verilator around the training logic. Every parameter comes from short ngspice runs of the listed transistor cells at the same corner in the same bench run (``isspeak/characterise.py``), and a missing or unparsed parameter stops the run.

================== ===================================================================================
Block              What it models
================== ===================================================================================
transmitter        victim and both aggressors as sums of their measured single-bit responses at the victim's receive pad
clock path         launch, delay-line code, clock-path and sampler delays to each sampling instant, duty loop
reference ladder   vref at each code
input stage        DC table of its two unequal sides over ±450 mV, the correction referred to the pad, one pole
la_stage           tanh limiter with its gain, limit and pole
peak detector      the higher side's peak and the lower side's valley track their input, the others droop
sat comparator     threshold on the tap's peak swing
integrator         2^(4−k) unit cells at tap k, capacitor, clear, hold with leakage, rails
sampler            sign of the sampler input at its instant, behind the data path's measured delay
deserializer       each word from the samplers' decisions in time order, clk's and clkb's one UI apart, starting slip bits later, two words of latency; a planted slip and latency for the logic bench
================== ===================================================================================

Its assertions stop the run on a loop of the wrong sign, pulse responses that do not sum to the measured zero level within 10%, a ladder or launch delay that is not monotonic, a chain slower than the measured pad-to-sampler delay, or a sampling instant outside the stored history. The benches also reject a run in which the pad leaves its responses' range, the input stage leaves its table or the correction reaches its rail, except the case that is meant to reach it.

Parameters at each corner (``model`` bench, ``signoff sim`` at each corner, schematic; the same sets are in ``tests/cases/``):

================================ ====================== ======================= ======================
Parameter                        tt                     ss                      ff
================================ ====================== ======================= ======================
pad one / zero level             700.0 / 502.3 mV       665.0 / 479.3 mV        735.0 / 530.1 mV
launch step                      15.5 ps                21.7 ps                 11.7 ps
clock delay, phase code 0 / 15   212.5 / 262.7 ps       252.3 / 315.6 ps        186.4 / 224.9 ps
sampler aperture                 2.18 ps                3.45 ps                 1.60 ps
pad to sampler input             25.9 ps                29.0 ps                 22.9 ps
duty correction, settled         -43.8 mV               -65.6 mV                -33.7 mV
input stage pole                 15.6 GHz               15.1 GHz                16.7 GHz
correction gain at the pad       0.289                  0.299                   0.281
correction limit                 481 mV                 414 mV                  525 mV
la_stage gains                   2.35, 2.34, 2.35       1.87, 1.85, 1.86        2.76, 2.75, 2.76
la_stage limits (mV)             293, 295, 295          258, 257, 257           327, 330, 330
detector gains, taps 1 to 4      0.59, 0.22, 0.20, 0.13 0.50, 0.19, 0.16, 0.10  0.57, 0.22, 0.22, 0.14
detector offsets under data (mV) -7.6, -4.1, -4.5, -5.2 -13.6, -7.0, -7.3, -8.6 -3.2, -2.2, -2.8, -2.9
saturation thresholds (mV)       690, 120, 156, 167     713, 87, 119, 123       758, 142, 184, 196
integrator unit gm               -10.27 µA/V            -8.64 µA/V              -11.63 µA/V
integrator capacitance           3.21 pF                3.53 pF                 2.89 pF
held correction drift            -0.085 mV/µs           -0.260 mV/µs            -0.069 mV/µs
loop time constant, tap 1        146 ns                 251 ns                  118 ns
================================ ====================== ======================= ======================

The characterisation took 350 to 390 CPU-seconds a corner when it ran alone, and 441 to 500 under the load of the whole run of 33be091 (model bench), most of it in the pulse and clock-path runs. The pulse, amplifier and detector runs feed the reference input from a resistor divider at the ladder's code-8 level in place of the 160-device ladder, and drive the correction inputs from fixed levels through 10 kΩ in place of the integrator, as the ``offset_loop`` and ``input_linearity`` benches do.

The model's known simplifications are these. Its victim pulse is the mean of the pad's falling and rising edges, so it leaves out the 3 to 9 ps by which the pad's rising edge leads its falling edge. The duty loop settles with the data loop's time constant at tap 1.

Budget
------

``model/budget.py`` sets the energy, voltage and timing budgets beside a parameter set, and with a model run's ``trained.json`` as a second argument it estimates the bit error rate from the model's eye. Run it as ``python3 model/budget.py tests/cases/params_ss.txt`` (``make budget``). At ss it gives a worst-case eye of 83.0 mV at the pad from a 185.7 mV swing, 35.7 mV of ISI and 31.4 mV of crosstalk, 0.54 UI left after 28.9 ps of ISI and crosstalk jitter, and a sampling error of 0.060 UI against the 0.15 UI budget. With the ss model run's eye (86.2 mV at the pad, read at tap 1) it gives Q = 43 in voltage and Q = 50 in time, an estimated error rate below 1e-30. That estimate assumes 1 mV rms of input-referred noise and 0.5 ps rms of random jitter, which are assumptions and not measured figures, and ngspice's transient devices are silent. The energy figures in it are the lane bench's supply currents at tt.

Budget beside the transistor figures
------------------------------------

The table sets the budget and the model beside the transistor lane at each corner. The budget and model columns come from the committed parameter sets in ``tests/cases/`` (each made by the model bench at its corner and committed in d1eadaf) and from the model trained on them by ``make budget-corners``. The transistor figures come from the lane bench of the whole sign-off run of ee274cd (schematic). The budget's energy is the allocation at tt, because the parameter sets carry no power figures. Its eye width subtracts the worst-case sum of ISI and crosstalk at the edge, so it lies well below the measured widths. The error rates assume 1 mV rms of noise at the pad and 0.5 ps rms of random jitter. At ss with every wire load doubled, the transistor lane gave a 364.4 mV, 0.761 UI eye and a 139.6 mV tap-1 eye, and no parameter set exists at doubled loads.

====================================  =====================  ======================  ======================  ======================
Figure                                Source                 tt                      ss                      ff
====================================  =====================  ======================  ======================  ======================
supply, temperature                   parameter set          0.700 V, 25 °C          0.665 V, 105 °C         0.735 V, −20 °C
energy (pJ/bit)                       budget, tt allocation  0.53                    0.53                    0.53
energy (pJ/bit)                       transistor             0.53                    0.39                    0.72
pad swing (mV)                        budget                 197.7                   185.7                   204.9
worst-case eye at the pad (mV)        budget                 104.7                   83.0                    115.0
eye height at tap 1 (mV)              budget                 217.2                   140.6                   272.3
eye height at tap 1 (mV)              model                  220.4                   146.0                   279.6
eye height at tap 1 (mV)              transistor             219.7                   142.7                   284.0
eye height at the sampler input (mV)  model                  572.8                   411.8                   653.0
eye height at the sampler input (mV)  transistor             613.7                   389.1                   691.0
eye width (UI)                        budget                 0.562                   0.538                   0.572
eye width (UI)                        model                  0.825                   0.793                   0.831
eye width (UI)                        transistor             0.830                   0.776                   0.854
sampling error (UI, budget 0.15)      budget                 0.049                   0.060                   0.041
error rate, voltage                   model eye              below 1e-30 (Q = 53.1)  below 1e-30 (Q = 43.1)  below 1e-30 (Q = 59.0)
error rate, time                      model eye              below 1e-30 (Q = 51.5)  below 1e-30 (Q = 49.6)  below 1e-30 (Q = 51.9)
bit errors                            transistor             0 in 127                0 in 127                0 in 127
====================================  =====================  ======================  ======================  ======================

Margin-scan contours
--------------------

.. image:: plots/contours_ss.png

The plot shows the training logic's margin scan on the real-number model at ss, at the launch code (2) that training chose. The filled contours give the line errors counted at each of the 256 pairs of phase code and offset code over the 8 words (128 bits) that the scan dwells on each ladder code. Black pairs never locked, so the logic counts them as failing. The right axis gives the ladder's step from its centre code, referred to the pad, and the cross marks the trained point (phase code 9, offset code 8, slip 13).

The lines give the error rate that the budget's Gaussian estimate assigns to each point, from 1e-12 (innermost) to 1e-3. The estimate assumes 1 mV rms of noise at the pad and 0.5 ps rms of jitter on the sampling instant, and neither value is measured. The eye's edges are the lowest one and the highest zero at tap 1 over the lane's 127 compared bits, referred to the pad by the input stage's small-signal gain (1.69 at ss) and moved 21.45 ps later, the delay from tap 1 to the sampler input. A point's rate is the mean of the clk and clkb samplers' rates. Because the checker aligns to whichever bit the sampler reads, each instant takes the lowest rate over whole-UI shifts.

Of the 256 pairs, 139 carried all 128 bits with no error. One pair with errors lies just inside the 1e-12 line, at offset code 15 and phase code 14 with one line error, where the estimate gives 1.0e-12. Fourteen error-free pairs lie outside the 1e-3 line, where the estimate is more pessimistic than the scan, because its edges come from the lane's own pattern and not from the logic's PRBS7 against the aggressors' PRBS9. At the trained point the estimate is far below 1e-30.

These are model figures. The model has no noise, so a scan count shows only where the deterministic eye closes, and 127 clean transistor bits say nothing below an error rate of about 1e-2. Every rate here rests on the assumed noise and jitter. ``python3 doc/plots/plot_contours.py`` (``make plots``) made the plot. It builds the model with the logic and runs it on the committed ss parameter set into ``build/contours/ss``, and the training with its scan takes about 2 CPU-seconds.

Known limits
------------

The open rows and the parts not built yet are listed in ``signoff/pending``. The main ones are these:

- The residual offset over the mismatch run misses 5 mV at every corner (see Residual offset over mismatch). The detectors' small differential gain lets the integrator's offset through about twice over, and la_stage 1 and the samplers are still sized for the eye.
- With mismatch the duty loop leaves up to about 2 ps of half-period error, because it does not sense an error common to both clocks. At ff the clock-mismatch bench gives no figure, because one seed's preset search does not settle at its 1 ps time step.
- The activity hold decides on whole received words, so it engages two to four words after an idle gap reaches the detectors. A single 1 µs idle leaves the correction within 0.48 mV of its null, but repeated gaps of one to three idle words move it 11.1 mV at the pad (logic bench). A hold that acts within a few bits of the idle needs a circuit that is not built.
- The input stage is linear to about 5%, 6% and 8% over ±150 mV at tt, ss and ff against 5%.
- At crossed corners outside CI, the decoder benches find no operating point at ss and −20 °C, and the hold limit is 4.97 µs with fast transistors at 105 °C.
- The whole CI run takes 65 minutes on 8 cores against the 30-minute aim, and the logic's flow and its derate fault added about 20 of them (45.6 minutes before).

Each design failure met so far is described in ``doc/failures.rst``.
