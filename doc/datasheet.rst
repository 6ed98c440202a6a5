isspeak data slice
==================

isspeak is one data slice of a 16 Gb/s single-ended, low-swing die-to-die link in the ASAP7 FinFET kit: a data lane and a half-rate 8 GHz forwarded clock over an organic package. The transmitter is a source-series-terminated driver of 50 Ω at the typical corner (more at ss and less at ff, because its segments' transistors move with process, supply and temperature) that swings about 200 mV at the receive pad, which is terminated with 50 Ω to ``vdd``. The receiver compares the pad with a reference at 6/7 of ``vdd`` in a pseudo-differential input stage, amplifies the difference in three resistor-loaded limiting stages and samples it with two StrongARM latches, one on each edge of the forwarded clock.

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
activity_enable                  in        enable the activity hold on the samplers' decisions
run_hold                         out       the activity hold is holding the offset integrator
code3 … code0                    in        offset-injection DAC (reference ladder) code
phase3 … phase0                  in        delay line code
vdd_tx, vdd_rx                   supply    victim transmitter, data receiver
vdd_ctx, vdd_crx                 supply    clock transmitter, clock receiver and samplers
vdd_agg                          supply    aggressor transmitters and pads
vss                              ground
================================ ========= ===========================================================

Lane performance
----------------

The lane bench first characterises the blocks at its corner and trains the logic on the model, then drives 127 PRBS7 bits after 32 warm-up bits through the package channel with both aggressors switching (PRBS9 from two seeds, in step with the victim) and compares the sampled bits with those sent. The transistor lane runs at the tap, launch code, phase code and ladder code that the logic found and pairs the samplers as the logic's slip does, so an even slip pairs each even bit read by clk's sampler with the next bit read by clkb's, and an odd slip the other way round. It starts the data and duty integrators from the values that the model settled to, and the duty trim integrator from the characterisation's closed clock-path run. Eye figures are read on the differential sampler input and at tap 1 at the best phase. ngspice's devices are silent in a transient, so these runs show no low error rate and no noise margin.

.. begin tables.py lane

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

======================================== ===================== ============= ============ ============ ==============================================
Figure                                   Limit                 tt            ss           ff           Run
======================================== ===================== ============= ============ ============ ==============================================
bit errors                               0                     0             0            0            ``lane`` bench, schematic
bits compared                            ≥ 127                 127           127          127          ``lane`` bench, schematic
eye height at the sampler input          ≥ 80 mV at ss         —             409.4 mV     —            ``lane`` bench, schematic
eye width at the sampler input           ≥ 0.5 UI at ss        —             0.7766 UI    —            ``lane`` bench, schematic
model against schematic, sampler input   ≤ 20% at ss           —             7.89%        —            ``lane`` bench, model against schematic
model against schematic, tap 1           ≤ 20% at ss           —             3.58%        —            ``lane`` bench, model against schematic
trained instant from the eye centre      ≤ 0.15 UI             0.0529 UI     0.1102 UI    0.0194 UI    ``lane`` bench, schematic at the model's codes
energy, driver through samplers          ≤ 1 pJ/bit at tt      0.8263 pJ/bit —            —            ``lane`` bench, schematic
eye closed by the aggressors at tap 1    ≤ 25% at tt (stretch) 12.32%        —            —            ``lane`` bench, schematic
data preset from equilibrium, at the pad ≤ 2 mV (project)      0.017 mV      0.085 mV     0.019 mV     ``lane`` bench, schematic
duty preset from equilibrium             recorded              11.46 mV      57.41 mV     7.389 mV     ``lane`` bench, schematic
eye height at tap 1                      recorded              179.5 mV      118.4 mV     230.1 mV     ``lane`` bench, schematic
model's eye height at the sampler input  recorded              573.9 mV      441.7 mV     652.3 mV     ``lane`` bench, model
model's eye height at tap 1              recorded              163.8 mV      114.2 mV     199.4 mV     ``lane`` bench, model
model's eye width at the sampler input   recorded              0.8015 UI     0.7688 UI    0.8111 UI    ``lane`` bench, model
energy at every corner                   recorded              0.8263 pJ/bit 0.601 pJ/bit 1.137 pJ/bit ``lane`` bench, schematic
tap                                      recorded              1             1            1            ``lane`` bench, model
launch code                              recorded              1             2            3            ``lane`` bench, model
phase code                               recorded              8             9            7            ``lane`` bench, model
slip                                     recorded              14            13           14           ``lane`` bench, model
======================================== ===================== ============= ============ ============ ==============================================

A dash marks a corner at which the row is not judged. The model's figures come from the model trained at each corner's characterisation in the same bench run. Rows whose limit reads "recorded" have no bound and gate nothing. The ``lane`` bench prints its other figures in its log under ``spec/lane/`` beside values.csv.

.. end tables.py lane

The run with quiet aggressors, from which the closure is read, is made at tt alone, where that row is judged. The trained instant is the sampler's clock edge plus its aperture (2.2, 3.5 and 1.6 ps at tt, ss and ff), and the preset's distance is the correction's drift over the compared window times the model's loop time constant at the trained tap, referred to the pad. With the integrator's 32-fin stacks the data integrator's preset sits within the project's 2 mV of the transistor loop's equilibrium at every corner (it was 3.0 mV at ss with the 8-fin stacks). The duty integrator's preset sits 8.1, 19.7 and 5.0 mV of correction from its equilibrium at tt, ss and ff by the same measure.

.. image:: plots/eye_tt.png

Energy counts every supply of the victim's data and clock paths: the victim's driver and its termination current, the data receiver with its bias and ladder, the clock transmitter, the clock receiver with the delay line and buffers, and both samplers. The aggressors' supplies are not counted.

Doubled wire loads
------------------

With every wire load doubled at ss, the ``lane`` bench characterises the blocks and trains the logic on the model at the doubled loads, then runs the transistor lane at the codes it finds, and the ``offset`` bench runs its ten seeds at the doubled loads.

.. begin tables.py wires

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

================================= ========================= =========== ============ =========================================
Figure, ss                        Limit                     single wire doubled wire Run
================================= ========================= =========== ============ =========================================
eye height at the sampler input   ≥ 80 mV at ss / recorded  409.4 mV    346.8 mV     ``lane`` bench, schematic
eye width at the sampler input    ≥ 0.5 UI at ss / recorded 0.7766 UI   0.7409 UI    ``lane`` bench, schematic
residual offset, worst of the run ≤ 5 mV / recorded         4.835 mV    4.818 mV     ``offset`` bench, schematic with mismatch
================================= ========================= =========== ============ =========================================

The limits are given for single and doubled wires. The eye at tap 1, the trained instant, the model's agreement and the trained codes at the doubled loads are no rows, and the ``lane`` and ``offset`` benches print them in their logs under ``spec/`` beside values.csv.

.. end tables.py wires

The blocks whose delay is set by their wire loads moved most. In the characterisation at the doubled loads the launch delay grew by 36%, the clock's delay through the receiver and delay line by 21% and the samplers' aperture by 15%, while the data path's delay grew by 7% and la_stage's pole fell by 8%. The small inverters of tx_launch, the delay line, cml_to_cmos and the clock buffers drive mostly wire, whereas the resistor-loaded amplifier stages drive the next stage's gates. Training absorbed the clock's extra delay by moving the launch code from 2 to 3 and the phase code from 9 to 5, so the eye lost 6% of its height and 0.015 UI of its width. The model's eye is larger than the transistors' by 12.8% at the doubled loads against 6.2% at single loads, still within the 20% that the model is held to at ss, and the reason for the wider gap has not been analysed. The residual offset over the mismatch run grew by 1.7 mV. The worst case stayed on seed 6, the small input on tap 4 and the odd sampler, whose held correction moved from −76.3 to −83.1 mV.

Crossed corners
---------------

The locked corners pair slow transistors with heat and fast transistors with cold. The specification's ranges (0.7 V within 5%, −20 to 105 °C, resistors within 15%, capacitors within 10%) also allow the crossings in the first table below. The reference ladder and tx_launch select with switch trees whose inner nodes always sit on a driven node through an on device, so neither leaves a node between two off devices at any crossing.

You run every deck bench of the sign-off configuration at each crossing with ``make crossed``, outside CI, two runs at once. It writes every figure, the way each run was made and the sign-off command's own verdict to ``build/crossed/table.md`` and keeps each run's result under ``build/crossed/results/``. ``make crossed-datasheet COMMIT=HASH`` then fills the tables below from those results. Each run goes through ``signoff sim`` with ``--at``, except tx_launch, driver, ladder and delay_line at the two crossings of passives. The sign-off command refuses those (their decks never name ``res_scale``, though their cells use it), so they are run with ngspice on the deck that the sign-off command assembled for the same bench and process, with only its corner lines changed, and carry no verdict. Note that ``signoff sim --corner`` judges every row of a bench at the corner given, so a verdict in ``table.md`` can concern a row that the sign-off holds at another corner only (``delay_range`` is held at tt).

.. begin crossed.py crossings

These tables are generated by ``benches/crossed.py`` from the 48 runs of ``make crossed`` on the cells of commit f64a9d4 (schematic, 2426 CPU-seconds), 8 of them with ngspice directly. "failed" marks a run that gave no figures.

========== =========== =========== ======= ========= =========
Crossing   Transistors Temperature Supply  res_scale cap_scale
========== =========== =========== ======= ========= =========
ss_cold    ss          −20 °C      0.665 V 1.15      1.1
ff_hot_low ff          105 °C      0.665 V 0.85      0.9
ss_low_rc  ss          105 °C      0.665 V 0.85      0.9
ff_high_rc ff          −20 °C      0.735 V 1.15      1.1
========== =========== =========== ======= ========= =========

========================================= ========================== ================= ================= ================= =================
Figure                                    Limit                      ss_cold           ff_hot_low        ss_low_rc         ff_high_rc
========================================= ========================== ================= ================= ================= =================
launch step, smallest to largest          ≥ 8.5 ps; ≤ 37.2 ps        19.5 to 21.0 ps   14.5 to 16.0 ps   20.2 to 21.9 ps   12.3 to 14.0 ps
ladder step, smallest to largest          ≥ 3.5 mV; ≤ 4.5 mV         4.00 to 4.00 mV   3.76 to 3.77 mV   4.10 to 4.11 mV   3.86 to 3.86 mV
ladder codes 0 and 15 from its centre     −31 to −29 mV; 29 to 31 mV −30.01, +30.01 mV −28.25, +28.23 mV −30.81, +30.79 mV −28.96, +28.96 mV
driver swing at the terminated pad        180 to 220 mV              191 mV            181 mV            164 mV            224 mV
input stage linearity error               ≤ 5%                       7.1%              6.8%              5.0%              11.5%
input stage gain at the crossing                                     1.74              1.60              1.38              2.07
chain bandwidth, input stage to tap 4                                6.0 GHz           8.0 GHz           9.8 GHz           4.6 GHz
sat[1], sat[2] at the nominal input       ≤ 0; ≥ 1                   0, 1              0, 1              0, 1              0, 1
data loop time constant at tap 1                                     failed            114 ns            165 ns            87 ns
correction drift on an idle line                                     failed            0.321 mV/ns       0.251 mV/ns       0.773 mV/ns
hold limit of the loop                    ≥ 10 µs at ss              831 µs            12.3 µs           10.1 µs           219 µs
delay line range over 15 steps            ≥ 46.875 ps at tt          57.9 ps           38.8 ps           41.7 ps           53.9 ps
delay line largest step                   ≤ 6.26 ps                  4.7 ps            3.0 ps            3.4 ps            4.4 ps
StrongARM resolve time, right decisions                              28.1 ps, 7        23.2 ps, 7        30.3 ps, 7        19.1 ps, 7
clk and clkb duty error, duty loop closed ≤ 1 ps                     0.62, 0.62 ps     0.72, 0.72 ps     0.41, 0.41 ps     0.68, 0.69 ps
========================================= ========================== ================= ================= ================= =================

Failed runs: idle_line at ss_cold, offset_loop at ss_cold.

.. end crossed.py crossings

At ss and −20 °C the benches that hold the ladder or tx_launch (``tx_launch``, ``ladder``, ``driver``, ``input_linearity``, ``amplifier`` and ``saturation``) find their operating points, and project rows hold the launch steps, the driver's swing, the ladder's steps and end codes, sat[1], sat[2] and the input stage's linearity there (rows ending in ``_ss_cold``). The ``offset_loop`` and ``idle_line`` benches still find no operating point at that crossing. In both logs the singular matrix lies in the integrator cells (at one cell's ``clear_b`` and at internal nodes of clear switches and load diodes). This points at their 8-high stacks, because a disabled cell carries no current in its load and diode stacks and leaves their inner nodes between devices with no current, but which of those nodes lead was not isolated. ngspice names ``nbias`` as the node in trouble because every cell's tail stack hangs on it, and the bias cell alone solves there (``nbias`` at 0.401 V). ``hold_droop`` solves there, because it starts from a preset correction. With a 10 GΩ shunt on every node, which is no part of the design, the ``idle_line`` deck solves at that crossing (scratch run), so the failure comes from nodes without a DC path.

The whole lane also runs at ss and −20 °C (``signoff sim signoff/isspeak.toml lane --corner ss --at temp=-20`` on the cells of f64a9d4, schematic, 770 CPU-seconds, outside CI). Trained on the model at tap 1, launch code 3, phase code 8 and slip 13, it sends 127 PRBS7 bits without error with both aggressors switching. The eye at the sampler input is 486.4 mV and 0.796 UI, 146.2 mV at tap 1, the trained instant lies 0.052 UI from the eye's centre, the model's eye agrees within 0.8% at the sampler input and 9.6% at tap 1, and the slice takes 0.586 pJ/bit. The same command also runs the doubled-wire rows there (740 CPU-seconds): no error, 468.8 mV and 0.781 UI. The aggressors' closure is read only at tt, so these runs give none.

The other misses are these, and none of them comes from the switch trees. The input stage's linearity misses 5% at three of the four crossings, as it does at the locked ff corner. At ff_hot_low the ladder's end codes sit at −28.25 and +28.23 mV from its centre against ±30 mV within 1 mV, because both diode thresholds that set its span fall with heat and fast transistors together, and at ff_high_rc code 0 sits at −28.96 mV. The driver's swing at the terminated pad is 164 mV at ss_low_rc and 224 mV at ff_high_rc against 180 to 220 mV. Both crossings move the termination, the segments' resistors and transistors the same way, and the swing's split between them was not analysed. The ladder and driver figures at the two crossings of passives come from the direct ngspice runs, which carry no verdict. At ss_low_rc the activity hold was seen raising ``run_hold`` under PRBS7, because its idle timer discharges through a resistor, so the latency follows ``res_scale``, and the locked ss corner has its resistors 15% high where this crossing has them 15% low. The crossing tables hold no activity-hold figure, and whether the logic's hold then fails to release was not simulated. The delay line's range at ff_hot_low (38.8 ps) stays above the 37.2 ps on which the launch-step limit rests. The hold limit at ff_hot_low is 12.3 µs, above the logic's default hold of 10 µs, and at ss_low_rc it is 10.1 µs.

Transmitter and channel
-----------------------

The driver is a three-stage inverter pre-driver into six segments of 300 Ω at the typical corner (a 100 Ω transistor and a 200 Ω resistor), 50 Ω together. The segments' transistors raise the source resistance at ss and lower it at ff. A one pulls all six up, and a zero pulls four down. The swing at the terminated receive pad is set by that divider, the 50 Ω termination and the trace's 18 Ω of DC resistance, so it follows ``vdd`` and the segments' transistor resistance.

The project row ``driver_swing`` holds the settled swing at the receive pad behind the package trace between 180 and 220 mV at every corner. The ``driver`` bench reads it from two operating points with the data held low and then high through its 50 Ω source, because at the end of a 12-bit run the trace's skin-effect branches still move the pad by about 0.6 mV every 100 ps. The bench (``signoff sim`` at each corner, schematic) gives a settled swing of 198.1 mV at tt, 186.0 mV at ss and 205.5 mV at ff, and puts the pad's mid-level 0.9, 2.0 and 2.3 mV above 6/7 ``vdd``, the level that the reference ladder's centre follows.

The same run at tt gives 15.5 ps rise and 17.5 ps fall at the transmit pad (10 to 90%), and with balanced data 0.76 mW in the driver and 1.26 mW in the termination. The victim's loss at 8 GHz without the pads is 5.25 dB against the specification's 5.0 to 5.5 dB (``model`` bench, ``signoff sim`` at tt, ngspice AC).

The package channel is the project's own model of three coupled stripline traces, 12.5 mm long, with skin-effect and dielectric-loss branches. Its geometry, formulas and crosstalk figures are in ``channel/README.md``. No compliance with a standard is claimed.

.. image:: plots/channel_loss.png

Receiver
--------

The receiver compares the pad with ``vref`` in a pseudo-differential input stage and amplifies the difference in three resistor-loaded limiting stages. The stages are sized for the offset budget, not only for the eye, because an offset ahead of the tap that the loop senses is divided only by the gain in front of it.

======================== ============================== ================== =================================
Stage                    Pair                           Tail, load         Why
======================== ============================== ================== =================================
input stage              960 fins, ``nmos_sram``        3.9 mA, 92 Ω       linearity, drives la_stage 1
la_stage 1               704 fins, ``nmos_slvt``        1.5 mA, 200 Ω      matching
la_stage 2               176 fins                       0.9 mA, 333 Ω      matching
la_stage 3               88 fins                        0.6 mA, 500 Ω      drives the samplers
StrongARM samplers       48 fins                        clocked tail       matching, every device doubled
======================== ============================== ================== =================================

Each tap has a peak detector whose outputs are each side's (peak + valley)/2 behind 250 kΩ, so the difference of the two outputs carries the whole offset of the stage in front of it. The tap-1 detector has 1280-fin followers and 256-fin steering pairs, and the detectors of taps 2 to 4 have 128-fin followers and 32-fin steering pairs. Larger devices at taps 2 to 4 let their held nodes rise by up to 3.6 mV/ns at tt, where the model allows 1 mV/ns. The saturation flags judge a separate mean, (3(high_p + high_n) + low_p + low_n)/8 through 1 MΩ, against a replica follower at the detector's own current density.

The integrator has eight unit cells on 0.8 pF a side. Each cell's input pair is a stack of eight 64-fin devices, and its current-source loads are stacks of four 128-fin devices, which keep the same gate area and so the same matching. The input stack keeps its height because, while the loop is held, the pair's conductance between the two outputs sets most of the drift. You select the tap with ``tap1`` and ``tap0``, and the tap multiplexer enables 8, 6, 5 and 4 cells at taps 1 to 4, so the cells' offsets are averaged at every tap.

Figures from the ``amplifier`` bench (``signoff sim`` at tt and ss on the cells of 47d43b2, schematic, AC with every detector load and both samplers):

=============================== ======================= =======================
Figure                          tt                      ss
=============================== ======================= =======================
gain to tap 1, 2, 3, 4          1.75, 6.22, 16.5, 38.8  1.52, 4.13, 8.57, 15.9
chain bandwidth                 6.50 GHz                6.69 GHz
stage bandwidths with loads     9.3, 29.8, 31.2, 27.9   9.8, 29.2, 30.0, 25.4
                                GHz                     GHz
correction range at the input   ±51.2 mV                ±49.9 mV
chain power                     6.00 mW                 4.37 mW
=============================== ======================= =======================

The tap-1 detector's followers and steering pairs and la_stage 1's pair load the input stage and hold its bandwidth at 9.3 GHz at tt. The StrongARM resolves in 23.6 ps and draws 120 µW at tt (``strongarm`` bench, ``signoff sim``).

The input stage trades gain for linearity. Its 960-fin pair with 24 Ω legs gives a gain at the crossing of 1.78 at tt, 1.54 at ss and 1.95 at ff, below the plan's 2.0, and over ±150 mV at its input the output departs from a straight line by 4.92% (tt), 4.02% (ss) and 7.69% (ff) against the specification's 5% (``input_linearity`` bench, ``signoff sim`` on the cells of 47d43b2). At ff the output common mode stays at 0.44 V while ``vdd`` rises, so the input device enters triode at the top of the range, and the row is open there. The nine stages tried are in the design failures.

At the nominal input, sat[1] = 0 and sat[2] = 1 at tt, ss and ff (``saturation`` bench, ``signoff sim`` at each corner on the detector's cells of 87dd222, and at ss on the cells of aadfe00), so the loop closes on tap 1.

The reference ladder sets ``vref`` at 6/7 ``vdd`` + (4·code − 30) mV, and you choose the level with ``code3`` … ``code0``. Its 15 steps of 140 Ω carry 28.6 µA between two ends that are each a 1 : 6 divider against a diode threshold: tap 15 between ``vdd`` and an NMOS diode's Vgs above ``vss``, and tap 0 between ``vdd`` less a second NMOS diode's Vgs and ``vss``. Both ends follow 6/7 ``vdd``, while the step follows the diodes' Vgs instead of the supply, so the ±30 mV range holds over the supply's 5%.

A binary tree of PMOS switches, one code bit a level, selects the tap. Each two-way select at a level has one switch on the true bit and one on its complement, so every inner node of the tree sits on a tap through an on switch whether its branch is selected or not, and no node floats at any corner or temperature. The taps sit near ``vdd``, so single PMOS devices pass them. The path from a tap to ``vref`` crosses four switches of 24 fins, and 0.7 pF on ``vref`` absorbs the input stage's kickback. The cell holds 40 transistors of the PDK's lvt flavour: the two diodes, four code inverters and 30 switches.

Four project rows hold the ladder at every corner: the smallest and the largest of its 15 steps between adjacent codes within 3.5 to 4.5 mV, and codes 0 and 15 within 1 mV of −30 and +30 mV from the ladder's centre. The same four rows hold it at ss and −20 °C. The ``ladder`` bench defines the centre as the mean of codes 7 and 8 and reads every code from an operating point. The bench (``signoff sim`` at each corner on the cells of de7b3df, schematic) gives steps of 4.00 mV at tt, 3.91 to 3.92 mV at ss and 4.05 mV at ff, and puts codes 0 and 15 at −30.00 and +30.00 mV at tt, −29.40 and +29.38 mV at ss and ±30.40 mV at ff. The centre lies 0.01, 0.09 and 0.22 mV from 6/7 ``vdd`` at tt, ss and ff. Under data at code 8 the input stage's kickback leaves 4.33, 3.18 and 5.43 mV of ripple, a step from code 8 to 7 settles within 0.5 mV in 4.97, 7.07 and 3.60 ns, and the ladder draws 85, 64 and 115 µW. In the same deck at tt the earlier decoder with one switch a tap gave 4.39 mV of ripple and 5.18 ns (scratch run), so the tree keeps the ladder's output impedance.

The clock receiver's reference is a second ladder with its code tied to 8 (``hierarchy/lane.sp``). It keeps the whole cell, because the clock chain is a replica of the data chain and its offset becomes duty error, so its reference needs the data reference's level, output impedance and decoupling against its own input stage's kickback. A bare tap of a second string would need its own string, diodes and capacitor in a cell of its own and would save only the 38 devices of the inverters and switches.

Note that the diodes' thresholds set the span, so their mismatch moves the ladder. In scratch operating points at tt, one sigma of threshold offset on the upper diode (14 mV for 4 fins) moved both ends by 0.52 mV and the centre by 0.92 mV, and one sigma on the lower diode (9.9 mV for 8 fins) moved the centre by 0.96 mV. The offset loop removes a centre error as an input offset, and the ladder rows carry no mismatch samples.

Residual offset over mismatch
-----------------------------

The offset bench (``offset``) measures the input-referred offset that the loop leaves, with the specification's threshold mismatch on every transistor of the amplifier and loop cells. Each device carries ``delvtrand`` = σ₁·z/√nfin, with σ₁ = 28 mV stated slightly above the specification's 27 mV so that a finite draw cannot fall below it, and z a normal draw keyed by the seed and the device's path, so a device keeps its draw in every deck of a seed. The bench reads back from ngspice every offset and fin count that it applied and prints their RMS scaled to one fin (``vt_sigma_one_fin_mv``). The seeds are 1 to 10.

For each seed the bench drives the channel's output into the pad through 50 Ω. The output comes from a run of three transmitters through the package, all sending PRBS5, the aggressors 10 and 21 bits ahead of the victim, so the pad repeats every 31 bits. With PRBS9 aggressors the mean over one period wandered by about 0.8 mV at a fixed correction, more than the search can resolve. The full swing selects tap 1, and the same waveform scaled to 3% about its mid-level (about ±3 mV at the pad) leaves every tap unsaturated and selects tap 4.

The loop's equilibrium under data is found by search, with the integrator replaced by two DC sources that hold the correction. The target is the integrator's own input offset, which a DC sweep of the seed's enabled integrator cells gives. Each seed and input runs one transient. It warms up for four PRBS5 periods and reads the mean detector difference at the tap over one period. The correction then moves by a secant and the transient resumes from where it stopped, with four periods of refresh on tap 1 and three on tap 4 before each window, because the detectors answer a move with a time constant of 25 to 45 bits. Each secant's slope stays within 0.67 to 1.5 times the one before it. The search ends on two windows in a row within 0.1 mV of the target, and a search that ends farther after 16 windows, or whose slope changes sign over a move of 0.4 mV of detector difference or 2 mV of correction, fails the bench. The runs without mismatch search the same way, the full input from zero correction and the small input from the tap-4 null at DC.

With the correction held at the equilibrium, the pad is swept at DC, and the pad level at which each sampler's decision flips (the chain's output at the sampler's own threshold, which a bisection on the seed's samplers gives) less the pad's mid-level is the residual offset. The mid-level lies halfway between the mean of the pad's ones and the mean of its zeros, both read at the instant where the pad's eye opens most. It is not the mid of the pad's settled DC levels, from which it differs at ss because the channel and driver do not settle ones and zeros alike. An offset that you measure against the line's DC levels therefore does not compare with this row. The same flip with no mismatch at all is the systematic part (``systematic_offset_mv``).

.. begin tables.py offset

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

==================================================== ======== =============== ========= =============== =========================================
Figure                                               Limit    tt              ss        ff              Run
==================================================== ======== =============== ========= =============== =========================================
residual offset, worst of seeds, inputs and samplers ≤ 5 mV   6.004 mV (open) 4.835 mV  12.02 mV (open) ``offset`` bench, schematic with mismatch
seeds                                                ≥ 10     10              10        10              ``offset`` bench, schematic with mismatch
threshold sigma read back, scaled to one fin         ≥ 27 mV  28.03 mV        28.03 mV  28.03 mV        ``offset`` bench, schematic with mismatch
systematic part, no mismatch                         recorded 0.4703 mV       0.3057 mV 1.876 mV        ``offset`` bench, schematic
sigma of the residual, full input, tap 1             recorded 2.322 mV        2.262 mV  4.105 mV        ``offset`` bench, schematic with mismatch
integrator term, tap 1                               recorded 0.6103 mV       0.8912 mV 0.5373 mV       ``offset`` bench, schematic with mismatch
chain and detector term, tap 1                       recorded 2.224 mV        1.982 mV  4.066 mV        ``offset`` bench, schematic with mismatch
sampler term, tap 1                                  recorded 0.2685 mV       0.6289 mV 0.1532 mV       ``offset`` bench, schematic with mismatch
sigma of the residual, small input, tap 4            recorded 0.4714 mV       2.429 mV  0.1992 mV       ``offset`` bench, schematic with mismatch
integrator term, tap 4                               recorded 0.05568 mV      0.2796 mV 0.0236 mV       ``offset`` bench, schematic with mismatch
chain and detector term, tap 4                       recorded 0.3836 mV       2.33 mV   0.1252 mV       ``offset`` bench, schematic with mismatch
sampler term, tap 4                                  recorded 0.2683 mV       0.6282 mV 0.1531 mV       ``offset`` bench, schematic with mismatch
bench CPU time                                       recorded 2295 s          1990 s    2210 s          ``offset`` bench, schematic with mismatch
==================================================== ======== =============== ========= =============== =========================================

Each term is a sigma over the seeds referred to the pad. Rows whose limit reads "recorded" have no bound and gate nothing. Each input's worst and mean, the equilibria without mismatch and the CPU time of each seed are no rows. The ``offset`` bench prints them in its log under ``spec/offset/`` beside values.csv.

.. end tables.py offset

Each seed gives four flip levels (two inputs, two samplers), so a corner's worst is taken over 40. The bench splits each input's spread into terms referred to the pad: the integrator's (the spread of its input offset over the lever from the pad to the detector difference), the samplers' (their offsets over the chain's gain at the flip) and the rest, the chain's and the detectors', as the root of what remains. The plan budgets these terms at ss on tap 1 as 0.6 mV for the integrator, 0.7 mV for the detectors, 0.4 mV for the input pair's uncorrected share, 0.7 mV for la_stage 1, 0.6 mV for la_stages 2 and 3 and 0.4 mV for the samplers, 1.4 mV in all, with at most 0.8 mV of systematic offset.

The matching-sized loop comes close to its own terms. In the third attempt at ss (design failures) the integrator's term on tap 1 is 0.91 mV and the samplers' 0.63 mV, against budgets of 0.6 and 0.4 mV, and the lever from the pad to the detector difference on tap 1 is about twice that of the earlier detectors (0.97 at ss and 1.80 at ff in the first attempt, against 0.50 and 0.86). The full swing on tap 1 is still out of budget, because the loop nulls the mean of each output's peak and valley under data and the input stage's compression of the larger swing moves that mean with the stage's tail current. A mismatch in the stage's local bias, which moves that current by tens of percent, then moves the null as an offset would. The local bias is now sized for matching, and the systematic part with no mismatch fell from 2.07 mV to 0.35 mV at ss with the wider input pair and that bias. At ff the stage still compresses, and the systematic part stays at 2.0 mV. The small swing on tap 4 stays within a millivolt at tt and ff, and at ss its spread follows the tap-4 detector, whose lever from the pad is only about 2.5 there. The three attempts of this revision, with their figures at each corner, are in the design failures (Residual offset with the third revision's cells). The residual offset is listed as open where it misses.

The sizes cost energy in the input stage and la_stages 1 and 2. The data chain draws 6.0 mW at tt against 2.8 mW before (``amplifier`` bench, ``signoff sim`` at tt), and the lane's energy at every corner is in the Lane performance table.

The equilibrium search leaves out the integrator cells that the tap does not enable, because ngspice found no operating point at tt with them in the deck, so their leakage's share of the target is not measured. The samplers load the last stage with their clocks held low during the data runs. The bench takes about 35 to 46 CPU-minutes a corner, against the plan's 15, because each seed's search carries about 300 to 800 bits of data run.

Integrator hold
---------------

The hold-droop bench (``hold_droop``) holds the data integrator at tap 1 in the real loop hardware (bias block, input stage with its pad at the mid-level, divider reference, la_stages 1 and 2, the detectors of taps 1 to 3, the tap multiplexer and the integrator). The operating point is taken with the loop running and the correction preset 10 mV either way about its common mode, and hold is raised at 0.1 ns through the multiplexer, as the logic does. The drift is the slope between the correction's averages over 0.4 to 0.8 µs and 0.8 to 1.2 µs, after the off stacks have relaxed. The correction pair's gain to the pad is measured in the same deck, and the hold limit is the hold that moves the correction by 1 mV at the pad.

.. begin tables.py hold

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

=========================== ======================= ======== ===============================
Figure                      Limit                   ss       Run
=========================== ======================= ======== ===============================
hold limit, 1 mV at the pad ≥ 10 µs at ss (project) 22.34 µs ``hold_droop`` bench, schematic
=========================== ======================= ======== ===============================

The correction's drift, its drift referred to the pad and the correction pair's gain are no rows. The ``hold_droop`` bench prints them in its log under ``spec/hold_droop/`` beside values.csv.

.. end tables.py hold

The logic's default hold limit of 10,000 word-clock cycles (10 µs) rests on this figure at ss, where the row ``hold_limit`` is read. At tt and ff the figure still holds some of the relaxation after the enables fall, so it overstates the steady leakage. With the present cell the ``hold_droop`` bench gives 22.4 µs at ss (``signoff sim`` on the cells of fd7f005, schematic), and the drift at the pad is 0.045 mV/µs. The drift depends on the held correction, and the range of corrections over which 10 µs holds was measured only with the earlier 8-fin stacks (about −9 to +22 mV at the pad at ss). At a crossing outside CI (ff transistors at 105 °C and 0.665 V) the limit was 4.97 µs with the 32-fin stacks. With the present cell it is 12.5 µs there, and 12.3 µs with the eight-high loads before it (``signoff sim`` of ``hold_droop`` at ff with ``--at temp=105 --at vdd=0.665``, schematic), so the logic's default hold is met at that crossing too.

Activity hold
-------------

Only transitions refresh both peak detectors, so a line that stops switching pulls the offset loop away from its null (0.73 mV/ns at tt). The receiver therefore holds its own loop: ``activity_hold`` watches the two samplers' decisions and raises ``run_hold`` once ten bits pass without a transition. ``tap_mux`` ORs ``run_hold`` with the logic's ``hold``, and either one cuts the integrator's enables. ``run_hold`` also reaches the logic as a status bit. Ten bits lie above the longest run that the data carries (seven in PRBS7, five in the offset bench's PRBS5), so at tt, ss and ff normal data is never held and the loop's settling is unchanged. At the crossing ss_low_rc (see Crossed corners) the idle timer runs shorter and PRBS7 data was seen held. An idle of any length or bit position looks to the loop like a run of about ten bits.

A transition between adjacent bits shows as ``q_even`` ≠ ``q_odd``, because the half-rate samplers' latches hold each decision for two UI and overlap by one. While the two decisions differ, a PMOS recharges the idle timer to ``vdd``. When they agree, a resistor discharges the timer, which is a 32-fin NMOS gate, and an inverter on it finds the idle when it falls through about half the supply. The idle sets the release timer at once. When transitions resume, the release timer recharges through its own resistor onto a 40-fin PMOS gate, so ``run_hold`` falls about 1.5 ns later, two of the detectors' attack times, and the detectors have refreshed both sides before the loop integrates again. Both timers are resistors on MOS capacitors, which follow ``res_scale`` but not ``cap_scale``, so the corners' passive spread moves the latency by at most 15% instead of the 26% of an RC product. The cell holds 17 transistors of the PDK's lvt flavour and two resistors, and its ``bias`` port is not used.

The lane places the cell on ``q_even`` and ``q_odd`` on the data receiver's supply. The logic raises ``activity_enable`` when training ends, after the loop has settled on the tap that training keeps. At a small input the offset that the loop leaves on tap 1 can exceed the input's half-swing, so the samplers decide a constant until the loop has settled on tap 4, and an earlier enable would lock the loop out. With ``activity_enable`` low the idle timer is held at ``vdd`` and ``run_hold`` stays low.

================= ========= ======================================================
Port              Direction Function
================= ========= ======================================================
q_even, q_odd     in        the two samplers' latched decisions
enable            in        high to let the hold act, low holds the idle timer reset
run_hold          out       high while the decisions have shown no transition
vdd, vss          supply
bias              in        not used
================= ========= ======================================================

The ``activity_hold`` bench drives the cell from two StrongARM samplers on the sampler clock buffer, with half-rate clocks and 16 Gb/s data from sources through 50 Ω and 500 Ω and 15 ps edges, and loads ``run_hold`` with ``tap_mux``. The line idles at one for 20 bits with the cell disabled, carries PRBS7 (24 bits, then one whole period), idles at one from an even bit for 32 bits, resumes, idles at zero from an odd bit and resumes again. The idle latency runs from the sampler edge that decides the idle's first bit to ``run_hold`` rising through half the supply, and the release from the edge that decides the first bit after the idle to its fall. The held fraction is the share of one whole PRBS7 period of decisions with ``run_hold`` above half the supply. The deck is generated by ``isspeak/activity.py``.

.. begin tables.py activity-hold

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

============================================= =================== =========== ========== ============ ==================================
Figure                                        Limit               tt          ss         ff           Run
============================================= =================== =========== ========== ============ ==================================
idle latency, shorter of the two idle levels  ≥ 8 UI (project)    9.529 UI    9.661 UI   9.63 UI      ``activity_hold`` bench, schematic
idle latency, longer of the two idle levels   ≤ 12 UI (project)   9.557 UI    9.726 UI   9.634 UI     ``activity_hold`` bench, schematic
release, shorter of the two idles             ≥ 1000 ps (project) 1476 ps     1557 ps    1466 ps      ``activity_hold`` bench, schematic
release, longer of the two idles              ≤ 2500 ps (project) 1477 ps     1560 ps    1467 ps      ``activity_hold`` bench, schematic
run_hold high over one PRBS7 period           ≤ 0 share (project) 0 share     0 share    0 share      ``activity_hold`` bench, schematic
run_hold over an idle with enable low         ≤ 35 mV (project)   0.002393 mV 0.05118 mV 0.0007886 mV ``activity_hold`` bench, schematic
supply current under PRBS7                    recorded            3.988 uA    3.533 uA   4.69 uA      ``activity_hold`` bench, schematic
run_hold high over the lane's compared window ≤ 0 share (project) 0 share     0 share    0 share      ``lane`` bench, schematic
============================================= =================== =========== ========== ============ ==================================

Each idle level's latency and release in ps and run_hold's highest level over the PRBS7 period are no rows. The ``activity_hold`` bench prints them in its log under ``spec/activity_hold/`` beside values.csv.

.. end tables.py activity-hold

The lane bench prints ``run_hold_fraction``, the same share over the lane's compared window of 127 PRBS7 bits with the cell enabled.

The ``activity_hold`` bench (``signoff sim signoff/isspeak.toml activity_hold`` at each corner, schematic) gives an idle latency of 9.53 UI at tt, 9.66 UI at ss and 9.62 UI at ff, the shorter of the two idle levels, which differ by at most 0.07 UI. The release is 1.476, 1.557 and 1.466 ns, and ``run_hold`` stays low over the whole PRBS7 period at every corner. With every wire load doubled the latency rises to 10.8 to 10.9 UI at ss and 10.2 to 10.3 UI at ff, and the release to 1.72 and 1.56 ns (``signoff sim`` with ``--at wire_scale=2``). Under PRBS7 the cell draws 3.99 µA at tt (2.8 µW, 0.17 fJ/bit), most of it through the idle timer's resistor.

The model bench's characterisation runs the same circuit for 5.1 ns (PRBS7, an idle at one of 24 bits, PRBS7) and writes the latency and release into the parameter set as ``activity_latency_ps`` and ``activity_release_ps``, which the model's own activity hold uses. At tt the run gives 595.5 and 1475.6 ps (the characterisation's deck run by hand on the cell netlist, 18 CPU-seconds). Neither the lane bench nor the model bench has been run with the cell yet.

Clock path
----------

.. begin tables.py clock

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

============================================= =========================== ========== ========= ========= ===============================
Figure                                        Limit                       tt         ss        ff        Run
============================================= =========================== ========== ========= ========= ===============================
delay line range over 15 steps                ≥ 46.875 ps at tt (project) 47.64 ps   —         —         ``delay_line`` bench, schematic
largest step                                  ≤ 6.26 ps (project)         3.943 ps   5.535 ps  2.978 ps  ``delay_line`` bench, schematic
delay line monotonic                          1 (project)                 1          1         1         ``delay_line`` bench, schematic
duty error of clk with both duty loops closed ≤ 1 ps (project)            0.01367 ps 0.2567 ps 0.1562 ps ``clock_path`` bench, schematic
duty error of clkb                            ≤ 1 ps (project)            0.01752 ps 0.2722 ps 0.1547 ps ``clock_path`` bench, schematic
============================================= =========================== ========== ========= ========= ===============================

A dash marks a corner at which the row is not judged. The StrongARM's resolve time has no row, and ``signoff sim signoff/isspeak.toml strongarm --corner tt`` prints it.

.. end tables.py clock

The line is six equal limiting stages and an output buffer, and each code bit switches a capacitor on both outputs of every stage. It is monotonic at every corner.

Two duty loops hold the clocks. Both are always enabled and never cleared, and both integrators are integrator_cells biased from the bias block. The first loop averages clk and clkb in duty_sense's two filters (50 kΩ and 20 fF each) and drives the clock input stage's correction pair, so it nulls the difference of the two clocks' high times. The second loop averages clk and clkb together through two 100 kΩ resistors and compares that mean with a divider reference at 0.4957 of vdd. Its integrator drives the trim pair of cml_to_cmos, whose trimmed pull-downs beside both halves' inverters lengthen or shorten both high times alike. The reference sits 0.43% under half the supply because the clocks' edges put their mean about 3 mV under their duty at the half-supply crossings at tt, and the duty rows are read at those crossings.

====================== ============== ===================================================================
Cell                   Port           Function
====================== ============== ===================================================================
duty_sense             avg_p, avg_n   clk's and clkb's means, to the first integrator
duty_sense             mean, half     both clocks' mean and the 0.4957·vdd reference, to the trim integrator
cml_to_cmos            trim_p, trim_n trim pair, trim_p above trim_n shortens both high times
====================== ============== ===================================================================

The samplers decide on the rising edges, so the sampling instants are set by the spacing from clk's rising edge to clkb's, which should be one UI (62.5 ps). The trim moves both rising edges alike and leaves the spacing. The first loop equalises the high times, so half of any mismatch between the two paths' rising and falling delays after the input stage stays in the spacing, and neither sense sees it.

The loops settle over tens of ns, so the ``clock_path`` bench presets both integrators and searches for their rest point instead of settling them from clear. Each run reads the first loop's input from the high times and the second's from the clocks' area over one period, and a secant search in both presets (Broyden's update of a diagonal start) finds the rest point in five runs. In ``signoff sim signoff/isspeak.toml clock_path --corner tt`` on c568837 (schematic, 182 CPU-seconds), both loops settle with clk high 0.039 ps and clkb 0.035 ps beyond half the period, the clock path draws 2.21 mW from pad to clock pins, and clk rises 85.7 ps after the pad crosses vref at delay code 0. This deck has no mismatch and leaves out the integrators' own offsets. The lane presets both integrators from the characterisation's closed clock-path run, which searches both presets in three runs (a settled trim of 0.148 V at tt in a run of that deck by hand).

The ``clock_mismatch`` bench runs the same circuit, read from the clock_path deck, with the threshold mismatch on every transistor of the clock receiver, bias, ladder and both samplers (480 devices, 28.4 mV read back and scaled to one fin) over seeds 1 to 10. The transmitter, package trace and pad carry no mismatch. A DC solve of the bias and both integrators gives each integrator's input offset at two held output differences, and the search ends where each loop's input equals its integrator's offset, within 1 mV for the first loop and 0.5 mV for the second (0.09 ps of each clock's half period). A search that ends further out stops the bench. Each seed starts at the nominal rest point, and the bench prints the spacing from clk's rising edge to clkb's beside the high times.

.. begin tables.py clock-mismatch

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

=============================================== ================ ========= =============== ========= =================================================
Figure                                          Limit            tt        ss              ff        Run
=============================================== ================ ========= =============== ========= =================================================
worst clk half-period error over the seeds      ≤ 1 ps (project) 0.896 ps  1.433 ps (open) 0.7365 ps ``clock_mismatch`` bench, schematic with mismatch
worst clkb half-period error over the seeds     ≤ 1 ps (project) 0.9921 ps 1.463 ps (open) 0.8136 ps ``clock_mismatch`` bench, schematic with mismatch
worst clk to clkb rising-edge spacing from a UI ≤ 1 ps (project) 0.9952 ps 1.392 ps (open) 0.8024 ps ``clock_mismatch`` bench, schematic with mismatch
=============================================== ================ ========= =============== ========= =================================================

The parts common to clk and clkb and between them, the errors at the nominal presets, the duty integrators' offsets and the bench's CPU time are no rows. The ``clock_mismatch`` bench prints them in its log under ``spec/clock_mismatch/`` beside values.csv.

.. end tables.py clock-mismatch

The table above is from the whole run of 6556dc3, which had the first loop alone. With both loops, ``signoff sim signoff/isspeak.toml clock_mismatch`` on the cells of b014f57 (schematic with mismatch) gave these worst errors over the seeds:

- At tt, 0.735 ps on clk, 0.892 ps on clkb and 1.004 ps of spacing, in 421 CPU-seconds.
- At ss, 1.133 ps, 1.200 ps and 1.398 ps, in 454 CPU-seconds.
- At ff, 0.481 ps, 0.916 ps and 0.832 ps, in 425 CPU-seconds.

The high-time rows are met at tt and ff and missed at ss, and the spacing row is met at ff only, so all three are listed as open. At ss the part common to both clocks reaches 1.08 ps. About 0.4 ps of it is the offset between the clocks' area and their crossings, which the reference cancels only at tt, and the rest comes from the trim integrator's own input offset (up to 5 mV over the seeds), because the clocks' mean moves only 5.6 mV for each ps of both high times. Each mV of the first integrator's offset moves clk and clkb apart by about 0.09 ps, and each mV of the trim integrator's moves both by about 0.18 ps. The design failures record the trims that were tried.

A first loop that senses the spacing itself (a latch set by clk's rising edge and reset by clkb's), with a second loop that compares the clocks' inverter copies with their complements, was built and measured. It holds the spacing within 0.07 ps with no mismatch, but over the seeds it read 1.116, 1.367 and 1.565 ps at tt, 1.677, 1.490 and 2.115 ps at ss and 0.920, 1.149 and 1.299 ps at ff (clk, clkb, spacing, ``signoff sim`` of ``clock_mismatch`` on the cells of 17ba829, schematic with mismatch), worse than the loops above, so you get the loops described here. The design failures give the cause as far as it is known.

Launch offset
-------------

Every transmitter of the slice starts with ``tx_launch``, four taps of four inverters each, selected by the launch code (2·sel1 + sel0) through a two-level tree of 2-fin transmission gates into an output inverter that drives the pre-driver. ``sel0`` picks between taps 0 and 1 and between taps 2 and 3, and ``sel1`` between the two pairs, so every node of the tree is always driven through one gate. The data transmitters run at code 0 and the forwarded clock's at the trained launch code, so only the selected taps differ between data and clock. Each step must stay below the delay line's shortest range (37.2 ps at ff), so that the phase code can bridge two launch codes, and above 8.5 ps. The cell holds 46 transistors.

The delay from the cell's input to the pre-driver's input, the mean of both edges, is 24.7, 40.2, 57.3 and 72.8 ps at tt for codes 0 to 3, 33.1, 54.9, 78.3 and 100.0 ps at ss, and 19.3, 30.9, 44.1 and 55.6 ps at ff (``tx_launch`` bench, ``signoff sim`` at each corner on the cells of f64a9d4, schematic). The steps are 15.5 to 17.1 ps at tt, 21.7 to 23.5 ps at ss and 11.6 to 13.2 ps at ff. The step from code 1 to code 2 is the longest, because at codes 2 and 3 the unselected pair still hangs on tap 0 or tap 1, which lie in the path. Tap 2's inverters are all lvt to shorten that step by about 1 ps, while taps 1 and 3 each carry one rvt inverter.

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

The settle wait covers the slowest loop that training can keep. That is tap 4 at the small input at ss, whose time constant was about 1.5 µs in the model with one integrator cell enabled, so 2000 cycles left its offset larger than the small input's half swing. Tap 4 now enables four cells, and its time constant at the small input is 0.59 µs at ss (``model`` bench, settle test on tap 4). The sat comparators have no hysteresis, so a reading is taken only after it has held for ``sat_samples`` cycles, and never while the loop is held. The line is judged only on the kept tap after its settle, because before the loop acts, and on tap 1 at a small input, an offset larger than the input's half swing makes the samplers decide a constant on a live line. A line stuck at one level next to switching aggressors is not constant at the samplers once the loop has pulled the threshold onto it, and training then fails with no eye instead.

After training, two holds cut the integrator, and ``tap_mux`` ORs them. The receiver's ``activity_hold`` cell raises ``run_hold`` once the samplers' decisions show no transition for about ten bits, and drops it about 1.5 ns after transitions resume, so it holds the loop through an idle of any length and position. The logic enables the cell with ``activity_enable``, which rises with ``trained`` and falls when training restarts or fails. An earlier enable would lock the loop out: at a small input the offset that the loop leaves on tap 1 can exceed the input's half swing, so the samplers decide a constant until the loop has settled on tap 4. ``run_hold`` reaches the logic through a two-flip-flop synchronizer and status bit 9. A pulse of ``run_hold`` lasts at least the cell's release, longer than a word-clock cycle, so the logic sees every one.

The logic's own hold acts on whole words. ``hold`` rises in the cycle after the first received word that is all ones or all zeros, or that the logic takes with ``run_hold`` high, and falls after 8 consecutive words with neither. The 8 words keep the loop held until the detectors have recovered from an idle at ``vdd``. With 4 words, repeated gaps of one to three idle words at ``vdd`` moved the correction 3.8 mV at tt (logic bench, model). A hold that lasts 10,000 cycles raises ``reacquire``, which the link answers with PRBS words. The limit keeps the held correction within 0.5 mV at the pad at ss and 105 °C, where the held integrator drifts by 0.046 mV/µs at the pad (``hold_droop`` bench at ss on the cells of aadfe00, schematic). ``reacquire`` stays raised until the loop has integrated 800 busy words in a row with no hold, which is 3.6 time constants of the loop at tap 1 at ss (222 ns in the model run of the ``model`` bench, ``signoff sim`` at ss on the cells of fc82fd0). Any idle word or word under ``run_hold`` restarts that count, because its hold has let the loop drift again.

In the logic bench (``signoff sim signoff/isspeak.toml logic --corner tt``, model at the committed parameter sets), lines stuck at zero and at one fail with no eye at every corner's parameter set, except the line stuck at one at ss, which fails on the watchdog after 65,537 cycles. Offsets of ±269.7 mV at tt, past both the correction and the ladder, fail with no signal after 10,100 cycles, and offsets of ±220.3 mV, which put the correction at its rail and close the eye at ladder code 8 while the ladder's far codes still open a few points, fail with no eye. A 3% swing with 15 or 30 mV of offset trains to tap 4 at tt, ss and ff. After two holds of 10,500 cycles back to back at ss, the correction was within 0.01 mV of its null when each request dropped. Planted slips of 0, 1 and 15 bits at latencies of 0 and 8 words are all found, and the received PRBS words then equal the sent ones one or nine words later with no wrong bit. An eye at 0.4 of the swing with ``min_opening`` at 16 codes fails with no eye.

The model holds its loop with its own activity hold on the bits that its samplers decide, at the latency and release of the parameter set. The committed sets carry the cell's design targets of 700 ps and 1.5 ns, not characterised figures. Each gap case trains the logic and then sends 300 idle stretches, each followed by 80 to 128 bits of data, with the line held at its last bit's level as an idle transmitter holds it. The correction must stay within 1 mV of its null before the gaps. Stretches of 6 to 48 idle bits at drawn positions kept it within 0.53 mV at tt, 0.16 mV at ss and 1.13 mV at ff, and gaps of one to three whole idle words within 0.40, 0.33 and 0.44 mV.

At tt a 1 µs idle at ``vdd`` followed by data stays within 0.69 mV, and 300 gaps of one to three words at ``vdd`` within 0.19 mV. The stretches at ff miss 1 mV. In scratch runs of the same cases with a latency of 600 ps, close to the cell's own, or with a release of 3 ns, every gap case stayed within 0.72 mV at every corner.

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
     - [0] trained, [1] failed, [4:2] reason, [5] reacquire, [6] busy, [7] locked, [8] hold, [9] run_hold, [10] activity_enable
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
     - 8
     - words with neither an idle word nor ``run_hold`` that release the hold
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

=============== ==== ====== ====================================================
Output          Bits Reset  After the release
=============== ==== ====== ====================================================
reg_rdata       16   0x0000 the register at ``reg_addr``, one cycle late
tx_word         16   0x0000 PRBS7 from the all-ones seed
tap             2    0      tap 1 until training moves it
clear           1    1      falls after ``clear_cycles``
hold            1    0
activity_enable 1    0      rises with trained
launch_code     2    1
phase_code      4    8
offset_code     4    8      ladder at its centre code
slip            4    0      0 until the alignment step
trained         1    0
failed          1    0
reacquire       1    0
=============== ==== ====== ====================================================

Logic implementation
--------------------

The training logic goes through the kit's stock OpenROAD flow with ``flow/config.mk`` on the asap7 platform (``make flow``, the ``flow`` bench). Yosys synthesises it at the slow corner, and the flow repairs it against both the slow (SS) and the fast (FF) Liberty with 50 ps of setup and 20 ps of hold margin. The constraints in ``flow/constraint.sdc`` give the 1 GHz word clock, a fifth of the cycle for the logic's inputs and outputs, and a 5% on-chip-variation derate (late delays ×1.05, early ×0.95). The global router leaves half of each layer's tracks to the detailed router. After the final extraction the flow writes the worst slack of every path group at each corner, and the bench reads the slacks from that report, the derate from the constraints as the flow's timer wrote them out, and the routing violations from the detailed router's report and log.

The ``flow`` bench runs the flow to its floorplan first and judges the floorplan before anything is placed. It reads the core utilisation that the floorplan's last step reports (cell area over core area in whole percent, taps and ties included) and the derate in the constraints that the timer writes at the floorplan. A floorplan is placed and routed only if its utilisation is at most the placer's density (``PLACE_DENSITY`` in ``flow/config.mk``, 0.45) and its derate is at least the specification's 5%. The bench reads both bounds from the configuration and the limits when it starts. Any other floorplan ends the bench after about a CPU-minute with the two figures and a line that gives the reason. The routed rows then have no figure, so they fail. A die too small for the logic, or constraints without the derate, therefore fail at the floorplan and cost no routed flow. After routing the bench prints the slacks, the derate from the final constraints, the routing violations and the routed logic's cell count. That count is the final report's cell total less taps, ties, fill cells, end caps and antenna diodes.

.. begin tables.py flow

This table is generated by ``doc/tables.py`` from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN.

================================= =============== ============ ============================
Figure                            Limit           Routed logic Run
================================= =============== ============ ============================
core utilisation at the floorplan ≤ 45% (project) 38%          ``flow`` bench, floorplan
setup slack, slow corner          ≥ 0 ns          0.1035 ns    ``flow`` bench, routed logic
hold slack, slow corner           ≥ 0 ns          0.03688 ns   ``flow`` bench, routed logic
setup slack, fast corner          ≥ 0 ns          0.5272 ns    ``flow`` bench, routed logic
hold slack, fast corner           ≥ 0 ns          0.02822 ns   ``flow`` bench, routed logic
derate in the flow's timing       ≥ 5%            5%           ``flow`` bench, routed logic
routing violations                0               0            ``flow`` bench, routed logic
================================= =============== ============ ============================

The cell counts, the die's area and utilisation and the flow's CPU time are no rows. They are in the flow's own reports and log in the ``flow`` bench's folder under ``spec/flow/`` beside values.csv.

.. end tables.py flow

The slacks come from the flow's RC extraction of the routed logic (extracted layout of the logic alone), reported for each corner by OpenSTA within the flow. In the same run the floorplan reported 38% utilisation against the placer's 45%, and the routed logic holds 3374 cells (2236 combinational cells, 542 flip-flops, 358 inverters, 168 repair buffers and 70 clock-tree cells) besides 341 taps, 544 ties and 6760 fill cells, and the design area without the fill cells is 522 µm². The flow bench took 1003 CPU-seconds on four threads. The 542 registers are all the kit's asynchronous set-reset flip-flop, since ``rst_n`` asserts asynchronously, and each takes a tie cell on its unused set or reset input. Before the margin scan was streamed, the logic held 6006 routed cells and 1091 flip-flops, and the flow took 62 CPU-minutes on eight threads in the whole run of 33be091.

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
integrator         8, 6, 5 and 4 unit cells at taps 1 to 4, each tap's own unit gm, capacitor, clear, hold with leakage, rails
sampler            sign of the sampler input at its instant, behind the data path's measured delay
deserializer       each word from the samplers' decisions in time order, clk's and clkb's one UI apart, starting slip bits later, two words of latency; a planted slip and latency for the logic bench
================== ===================================================================================

Its assertions stop the run on a loop of the wrong sign, pulse responses that do not sum to the measured zero level within 10%, a ladder or launch delay that is not monotonic, a chain slower than the measured pad-to-sampler delay, or a sampling instant outside the stored history. The benches also reject a run in which the pad leaves its responses' range, the input stage leaves its table or the correction reaches its rail, except the case that is meant to reach it.

The model's parameters at each corner are listed below. Each set is written by ``python3 -m isspeak.cases`` from the ``params.txt`` of a ``model`` bench run at its corner (``signoff sim signoff/isspeak.toml model --corner CORNER``, schematic), and the same sets drive the logic bench and the budget. The present sets come from those runs on commit e1867a0, whose cells are the present ones.

.. begin tables.py parameters

This table is generated by ``doc/tables.py`` from the parameter sets ``tests/cases/params_tt.txt``, ``tests/cases/params_ss.txt`` and ``tests/cases/params_ff.txt``.

======================================== =============================== =============================== ===============================
Parameter                                tt                              ss                              ff
======================================== =============================== =============================== ===============================
pad one / zero level                     700.0 / 502.3 mV                665.0 / 479.3 mV                735.0 / 530.1 mV
launch step, mean of codes 0 to 3        16.0 ps                         22.3 ps                         12.1 ps
clock delay, phase code 0 / 15           222.9 / 272.6 ps                264.3 / 327.4 ps                195.3 / 233.9 ps
sampler aperture                         1.92 ps                         2.82 ps                         1.54 ps
pad to sampler input                     30.0 ps                         33.2 ps                         27.2 ps
duty correction, settled                 -39.1 mV                        -66.3 mV                        -30.4 mV
input stage pole                         10.2 GHz                        10.6 GHz                        10.4 GHz
correction gain at the pad               0.342                           0.330                           0.350
correction limit                         355 mV                          314 mV                          391 mV
la_stage gains                           3.55, 2.65, 2.35                2.72, 2.07, 1.86                4.28, 3.14, 2.76
la_stage limits                          299, 297, 296 mV                266, 261, 258 mV                333, 331, 330 mV
detector gains, taps 1 to 4              1.17, 0.31, 0.52, 0.53          0.87, 0.27, 0.43, 0.44          1.18, 0.32, 0.57, 0.58
detector offsets under data, taps 1 to 4 -8.1, -6.5, -3.9, -3.6 mV       -10.8, -10.0, -5.8, -5.6 mV     -4.6, -3.6, -2.6, -2.3 mV
saturation thresholds, taps 1 to 4       734, 130, 133, 133 mV           778, 103, 93, 92 mV             802, 160, 173, 171 mV
integrator unit gm, taps 1 to 4          -20.9, -21.8, -21.9, -21.9 µA/V -13.3, -13.7, -13.7, -13.7 µA/V -30.7, -32.3, -32.4, -32.4 µA/V
integrator capacitance                   6.49 pF                         7.07 pF                         5.79 pF
held correction drift                    -0.024 mV/µs                    -0.265 mV/µs                    -0.012 mV/µs
loop time constant, tap 1                67 ns                           177 ns                          39 ns
======================================== =============================== =============================== ===============================

The launch step is the mean over the four launch codes. The integrator's input level at each tap is not in the parameter sets, and the ``model`` bench prints it in ``command.log`` under ``spec/model/CORNER/``.

.. end tables.py parameters

The characterisation took 299 to 300 CPU-seconds a corner in the model bench of the whole run of e4d508c (441 to 500 under the heavier load of the run of 33be091), most of it in the pulse and clock-path runs. With the closed transistor loop and the integrator's runs at each tap's level added, it took 479, 558 and 541 CPU-seconds at tt, ss and ff (``model`` bench, ``signoff sim`` at each corner), of which the loop's two runs take about 170 to 200. The pulse, amplifier and detector runs feed the reference input from a resistor divider at the ladder's code-8 level in place of the 160-device ladder, and drive the correction inputs from fixed levels through 10 kΩ in place of the integrator, as the ``offset_loop`` and ``input_linearity`` benches do.

The integrator's gm is measured at each tap's detector output level under data, read from the detector runs, because the cells' gm rises steeply from the level at DC to the level under data (from −10.3 to −18.8 µA/V a cell at tt with the former 32-fin stacks, in scratch AC runs). The ``model`` bench also runs the ``offset_loop`` deck (the input stage, two la_stages, the detectors of taps 1 to 3, the tap multiplexer and the integrator, closed on tap 1 under PRBS7 from the driver's levels) twice, from presets of the correction 40 mV apart, and reads the transistor loop's time constant from the difference of the two runs. The project row ``loop_tau_agreement`` holds the model run's time constant at the trained tap 1 (its settle test's 63% time) within 20% of the transistor loop's at every corner. The bench also prints the time constant from the characterised parts and the parts' errors in each half of the loop.

In the ``model`` bench (``signoff sim`` at each corner, model and schematic) the model run's time constant on tap 1 is 199, 445 and 115 ns at tt, ss and ff against the transistor loop's 189.0, 428.9 and 102.3 ns, which is +5.3%, +3.8% and +12.5%. The parts give 153.2, 331.0 and 99.3 ns. Against the transistor loop's halves, the parts' integrator rate is within 5%, their gain from the correction to tap 1 is 16 to 21% low, and their detector gain from tap 1 to the peak difference is 36 to 63% high. The correction acts on the input stage's outputs, so it moves tap 1's extremes by its gain at the crossing, while the characterised parts take the gain at the data's peaks. The detector's differential gain between the two loop runs is lower than the characterised one, whose shift is read after 32 bits. The two errors partly cancel, and the model run, which sees the channel's ISI and crosstalk, lies within 13% of the transistor loop. On tap 4 at the small input the model's time constant is 122, 592 and 38 ns and its settle time 0.276, 1.339 and 0.087 µs. The settle time on tap 4 is read with a 0.5 mV step and a 0.05 mV band at 3% of the swing, because a 1 mV step made the samplers decide constant words at ss and the logic held the loop. The specification bounds only the trained tap's settle time, so row ``settle_time_tap4`` records the figure without a bound.

The model's known simplifications are these. Its victim pulse is the mean of the pad's falling and rising edges, so it leaves out the 3 to 9 ps by which the pad's rising edge leads its falling edge. The duty loop settles with the data loop's time constant at tap 1.

Budget
------

``model/budget.py`` sets the energy, voltage and timing budgets beside a parameter set, and with a model run's ``trained.json`` as a second argument it estimates the bit error rate from the model's eye. Run it as ``python3 model/budget.py tests/cases/params_ss.txt`` (``make budget``). At ss it gives a worst-case eye of 83.0 mV at the pad from a 185.7 mV swing, 35.7 mV of ISI and 31.4 mV of crosstalk, 0.54 UI left after 28.9 ps of ISI and crosstalk jitter, and a sampling error of 0.060 UI against the 0.15 UI budget. With the ss model run's eye (86.2 mV at the pad, read at tap 1) it gives Q = 43 in voltage and Q = 50 in time, an estimated error rate below 1e-30. That estimate assumes 1 mV rms of input-referred noise and 0.5 ps rms of random jitter, which are assumptions and not measured figures, and ngspice's transient devices are silent. The energy figures in it are the lane bench's supply currents at tt.

Budget beside the transistor figures
------------------------------------

The table sets the budget and the model beside the transistor lane at each corner. The budget's energy is the allocation at tt, because the parameter sets carry no power figures. Its eye width subtracts the worst-case sum of ISI and crosstalk at the edge, so it lies well below the measured widths. No parameter set exists at doubled wire loads, and the transistor lane's eye at those loads is given under Doubled wire loads.

.. begin tables.py budget

This table is generated by ``doc/tables.py``. The budget and model figures come from ``build/budget/corners.json``, which ``make budget-corners`` wrote from the parameter sets ``tests/cases/params_tt.txt``, ``tests/cases/params_ss.txt`` and ``tests/cases/params_ff.txt`` and the model trained on them. The transistor figures come from ``spec/values.csv`` of the whole sign-off run (``signoff run signoff/isspeak.toml``) of commit 1a2ab04, made by ``.ci/run`` on a clean clone, which ended in SIGNOFF OPEN, and are schematic figures of the ``lane`` bench.

==================================== ===================== ====================== ====================== ======================
Figure                               Source                tt                     ss                     ff
==================================== ===================== ====================== ====================== ======================
supply, temperature                  parameter set         0.700 V, 25 °C         0.665 V, 105 °C        0.735 V, -20 °C
energy (pJ/bit)                      budget, tt allocation 0.53                   0.53                   0.53
energy (pJ/bit)                      transistor            0.83                   0.60                   1.14
pad swing (mV)                       budget                197.7                  185.6                  204.9
worst-case eye at the pad (mV)       budget                106.2                  82.2                   115.0
eye height at tap 1 (mV)             budget                188.9                  126.9                  222.9
eye height at tap 1 (mV)             model                 163.8                  114.2                  199.4
eye height at tap 1 (mV)             transistor            179.5                  118.4                  230.1
eye height at the sampler input (mV) model                 573.9                  441.7                  652.3
eye height at the sampler input (mV) transistor            —                      409.4                  —
eye width (UI)                       budget                0.582                  0.535                  0.591
eye width (UI)                       model                 0.801                  0.769                  0.811
eye width (UI)                       transistor            —                      0.777                  —
sampling error (UI, budget 0.15)     budget                0.052                  0.069                  0.043
error rate, voltage                  model eye             below 1e-30 (Q = 46.0) below 1e-30 (Q = 37.0) below 1e-30 (Q = 51.4)
error rate, time                     model eye             below 1e-30 (Q = 50.1) below 1e-30 (Q = 48.0) below 1e-30 (Q = 50.7)
bit errors                           transistor            0 in 127               0 in 127               0 in 127
==================================== ===================== ====================== ====================== ======================

The error rates assume 1 mV rms of noise at the pad and 0.5 ps rms of random jitter. A dash marks a corner at which the lane's row is not judged, and the ``lane`` bench prints that figure in its log under ``spec/lane/`` beside values.csv.

.. end tables.py budget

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

- The residual offset over the mismatch run misses 5 mV at tt and ff (6.00 and 12.02 mV in the whole CI run of 1a2ab04; see Residual offset over mismatch). The loop nulls the mean of each output's peak and valley under data, and the input stage's compression moves that mean with its tail current, most at ff.
- The input stage is linear to 4.9% and 4.0% over ±150 mV at tt and ss, and misses 5% at ff (7.7%) and at ss and −20 °C (7.1%).
- With mismatch the two duty loops hold both clocks' high times and the rising-edge spacing within 1 ps at tt and ff but not at ss (1.43, 1.46 and 1.39 ps in the whole CI run of 1a2ab04). See Clock path.
- The model's loop time constant on tap 1 differs from the transistor loop's by 25% at ff against 20%.
- At crossed corners outside CI, the ladder's end codes miss ±30 mV within 1 mV with fast transistors at 105 °C, and the driver's swing leaves 180 to 220 mV with the passives at either end of their spread.
- The whole CI run takes longer than the 30-minute aim (see the README).

Each design failure met so far is described in ``doc/failures.rst``.
