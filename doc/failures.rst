Design failures
===============

Each entry is a failure that a simulation of the slice showed while it was designed, with its cause and its fix or its present state. The figures are from the schematic netlists.

Receive swing short after the channel
-------------------------------------

The first driver had seven segments of 350 Ω, and a zero pulled four of them down. The ``driver`` bench at tt measured 198 mV at a receive pad loaded directly, but 167.6 mV at the receive pad behind the package trace.

Cause: the trace's copper gives 5.0 to 5.5 dB at 8 GHz only with about 18 Ω of DC resistance, and that resistance sits in series with the 50 Ω source and the 50 Ω termination. The pad's mid-level also moved 16 mV above ``vref``, which the offset loop would have had to absorb.

Fix: the driver now has six segments of 300 Ω (still 50 Ω together), and a zero pulls four of them down. The ``driver`` bench at tt gives 196.4 mV at the receive pad behind the trace, and the mid-level lands within 1 mV of ``vref``.

Input stage short of gain and linearity at the corners
------------------------------------------------------

The ``input_linearity`` bench gives a gain at the crossing of 2.07 at tt but 1.69 at ss, and the differential output deviates from a straight line by 4.9% (tt) to 7.9% (ff) over ±150 mV at the input.

Cause: at 0.7 V an NMOS pair whose gate rises to ``vref`` + 150 mV cannot also swing its drain 0.36 V below ``vdd`` and stay in saturation. The main tail sits near triode, so at ss (0.665 V) its current is set by its own drain voltage rather than by its mirror, and the stage loses gain there even when the bias holds I·R. The main pair uses the kit's highest-threshold flavour to keep the input device out of triode as long as possible.

Attempts, each a sweep of the input stage with the ``input_linearity`` bench's loads (scratch runs on the schematic, the same measure as the bench):

1. A bias that holds I·R at ss (see Bias current fell at the slow corner), with the stage at 2.5 times its first size so that it drives la_stage 1 at 704 fins (see la_stage 1 loaded the input stage): 5.08%, 5.77% and 7.62% at tt, ss and ff, and a gain of 1.71 at ss. The main tail sits near triode at 0.665 V, so no bias can set its current there.
2. Source followers shifting the input and the reference down into a pair with a saturated tail: 3.25% at tt at best, with a gain of 1.67, and every variant with a gain of 2.0 at ss read 9% or more.
3. The followers of attempt 2 with PMOS current sources on the outputs in place of part of the load current: 4.42%, 3.66% and 4.44% at tt, ss and ff, but a gain of 1.74 at ss, a bandwidth of 9.8 GHz with the detector loads, and half the correction range.
4. The main pair on the kit's highest-threshold flavour (``nmos_sram``), which is kept: 4.9%, 6.0% and 7.9%.
5. PMOS current sources from ``vdd`` into both outputs, mirrored from ``nbias``, with the main tail raised by the same current so that more of the load drop carries signal: 5.02% at tt with about 0.5 mA a side and 5.77% with about 1 mA a side, and with 20 Ω legs 5.65%, 6.88% and 4.34% at tt, ss and ff at a gain of 1.55, 1.27 and 1.76. The source on the high output has 0.1 V or less across it, so it loses current where the output rises and adds to the compression.
6. The correction pair at five eighths of its current (50-fin tails, 30 Ω between its sources) and the main tail raised to 2300 fins: 5.40%, 5.82% and 8.62% at a gain of 2.17, 1.77 and 2.47, and the correction range fell to 33.6 mV at tt (``amplifier`` bench).
7. The main pair doubled to 960 fins with 24 Ω legs: 4.92%, 4.02% and 7.69% at a gain of 1.78, 1.54 and 1.95, 9.34 GHz at tt and 9.83 GHz at ss with its loads, and 51, 50 and 52 mV of correction range. 16 Ω legs gave 6.75%, 4.69% and 9.82% at a gain of 2.14, 1.81 and 2.38, and 1440 or 1920 fins with 30 to 32 Ω legs read 8.0% and 8.7% at ff. A wider pair lowers its gate-source voltage, which helps the tail at ss and raises the input device's source at ff.
8. The correction pair moved from the outputs to the main pair's sources, so that its current passes through the main pair and the off side is no longer starved: 4.36%, 4.45% and 7.31% with 720 fins and 24 Ω legs (gain 1.96, 1.68 and 2.15, 13.8 GHz at tt), but the correction range fell to 6.6 mV at tt. The main pair's sources sit at 0.13 V, so the correction devices have 0.04 V and their tails 0.09 V across them, and both run in triode, where the gate difference hardly steers their current.
9. The input half at 1.5 and 2 times the reference half's fins and current, with its load and leg scaled down by the same ratio, so that the input device's drain swings less: 5.09%, 3.70% and 7.34% (1.5 times) and 4.88%, 3.80% and 6.59% (2 times) with the correction at the sources of attempt 8, whose range was not rerun. The reference half then steers further toward cut-off, and the systematic term grows (the mean of the outputs at ±100 mV less the output at the crossing, referred to the input, reads -3.3, -1.5 and -5.2 mV at 2 times, against -1.2, +1.5 and -4.4 mV with equal halves).

Attempts 5 to 9 are scratch runs on the schematic with the ``input_linearity`` and ``amplifier`` benches' decks at tt, ss and ff. Attempt 7 is now the design, and the others are not.

State: open. Gain 2 over ±150 mV needs ±150 mV on each output, close to the tail's full steering at 0.36 V of I·R a side, and the one topology that met 5% at every corner gave up gain, bandwidth and correction range. The two corners fail for different reasons. At ss the shared tail drops to 0.056 V when the input is 150 mV below ``vref``, so its current falls from 2.94 to 2.34 mA. At ff, 150 mV above ``vref``, the input device's gate sits at 0.78 V and its drain at 0.30 V, 0.48 V apart against its 0.437 V threshold, and its output conductance exceeds its transconductance (0.032 against 0.029 S). Moving the gates down with followers trades the one margin for the other, because the sum of the two is ``vref`` less the pair's overdrive. The correction's current must drop at least its own range on each load, so no change of the correction frees more than a few mV of the load drop. The design keeps the degenerated NMOS pair at attempt 7's sizes (960 fins, 24 Ω legs), because it meets the row at tt and ss and halves the compression that the offset loop leaves as a systematic offset on the full swing at ss. The ``input_linearity`` bench (``signoff sim`` on the cells of 47d43b2) gives 4.92%, 4.02% and 7.69% at tt, ss and ff with a gain at the crossing of 1.78, 1.54 and 1.95, and the ``amplifier`` bench gives 9.3 and 9.8 GHz for the stage with its loads and ±51.2 and ±49.9 mV of correction range at tt and ss. The stage before (480 fins, 8 Ω legs) gave 5.03%, 5.98% and 8.01% at a gain of 2.07, 1.69 and 2.38. At ff an output common mode near 0.49 V, which tracks ``vdd`` where the present one stays at 0.44 V, would keep the input device out of triode, and la_stage 1 and the tap-1 detector's valley followers would have to accept it; that is not built.

Tap-1 detector read data as offset
----------------------------------

With a 10 mV input offset at tt, the first peak detector reported a peak difference of −61 mV at tap 1, where about −16 mV was expected. Extrapolated, the loop would have nulled near 60 mV of pad offset and run the corrector to a rail. A run of the detector alone with a symmetric ±100 mV square wave gave equal peaks to within 0.001 mV, so the detector was not at fault.

Cause: the input stage is driven on one side only, and its output common mode moves with the data (0.497 V with the pad low, 0.393 V with it high, at tt), so one side swings 278 mV and the other about 160 mV. A detector that takes one peak a side reads that difference as offset.

Fix: each side of the detector now also has a PMOS valley follower, and each output is the sum (2·high + other side's high + own low)/4, so the common-mode swing cancels in ``peak_p`` − ``peak_n``. Open-loop at tt the detector now gives +2.84, −0.09 and −5.96 mV for ladder codes 7, 8 and 10 (+2, −2 and −10 mV at the input).

Saturation comparator without a DC solution
-------------------------------------------

With cross-coupled loads five fins against diode loads of four, the comparator's load latched, its DC solution was bistable, and the operating point of the ``saturation`` bench failed at ff even with node sets.

Fix: the cross-coupled devices now match the diodes, which converges at every corner without node sets. This removed the comparator's hysteresis, which the design still calls for. Every form of a few mV of hysteresis tried since (a small device switched by ``sat`` onto the peak side, the same behind a filter, one driven from the comparator's internal stage) gave 1 to 6 mV in a ramp test but broke the operating point of the ``saturation`` bench at one corner or more, so the comparator stays without hysteresis for now.

Tap-1 hold drifted over a run of equal bits
-------------------------------------------

The held side of the tap-1 detector moved by −1.07 mV at tt and −1.63 mV at ff over a seven-bit run, against a limit of 1 mV.

Cause: a nearly fixed leakage current into the 300 fF hold capacitor. The drift fell by exactly the capacitor ratio when the capacitor was changed.

Fix: 750 fF at tap 1, 300 fF at taps 2 to 4. The drift is now −0.43, −0.09 and −0.64 mV at tt, ss and ff (``saturation`` bench), and the loop's time constant did not change.

Detector sizes limited by the held nodes' lift
----------------------------------------------

The detectors were first sized for matching with their tails left at 40 µA: followers of 1280 fins at tap 1 and 128 at tap 4, steering pairs of 256 fins at taps 1 and 4, and taps 2 and 3 scaled from tap 1 by the square of the gain in front of them (followers of 384 and 128 fins, steering pairs of 80 and 32). The model bench at tt refused that set, because the characterised held node of tap 2 rose at 1.79 mV/ns and that of tap 4 at 3.56 mV/ns, against the model's limit of 1 mV/ns.

Cause: at 40 µA a 384-fin follower runs in weak inversion, so the unsaturated swing of the characterisation (about ±0.1 V at the tap) does not cut off the lower side's follower, which keeps charging its held node. At tap 4 the 256-fin steering pair needs less gate drive than the 128-fin follower, so the pair's common source sits above the held peak and its held-side device conducts into it. Hold capacitors of 1.2 pF at taps 2 to 4 brought the lift under 1 mV/ns in scratch reruns of the characterisation's detector run, but cut the detector gain of tap 2 at ss from 0.37 to 0.12, so they were dropped.

Fix: taps 2 to 4 use 128-fin followers and 32-fin steering pairs, and the characterised lift is 0.38 to 0.46 mV/ns at tt. Tap 1 keeps 1280 and 256 fins with its 750 fF capacitors (0.02 mV/ns at tt). The model bench at tt passes with this set.

State: open for tap 4, whose steering pairs stay at 32 fins instead of the planned 256, so their offset (about 4.8 mV σ a device) is a larger term on tap 4 than the budget assumed. The offset bench has not been rerun with these detectors.

Offset loop bench read its time constant inside a faster pole
-------------------------------------------------------------

The first ``offset_loop`` bench printed a time constant of 32.7 ns, read from 6 ns windows that sat inside the roughly 10 ns pole of the detector's output sums.

Fix: the bench averages whole PRBS7 periods after 31.9 ns and takes the time constant from the tap-1 peak difference, which is zero at the loop's null. It gives 126 ns at tt, 251 ns at ss and 77 ns at ff. The loop's operating point (the lane's preset) sits 6 to 11 mV of correction away from where the transient settles, because the detector's DC response differs from its response to data.

Delay line steps compressed at the top codes
--------------------------------------------

The first delay line had three switched-load stages, each followed by a limiting buffer. At 8 GHz the loaded stages never settled, and the steps at tt fell from 4.5 ps at the low codes to about 2.2 ps at the high ones.

Fix: six equal limiting stages carry the load, and each code bit switches a capacitor on both outputs of every stage. The range is 47.3 ps at tt with steps of 2.6 to 4.0 ps, monotonic at every corner.

StrongARM latch kept its last decision
--------------------------------------

The first sampler's NAND set-reset latch took the StrongARM outputs on its upper NMOS devices. The latch then favoured its previous state by more than 10 mV and decided the same way on an alternating ±10 mV input.

Fix: the StrongARM outputs drive the NMOS device next to ``vss``. ±1 mV alternating inputs were then decided correctly at tt.

Lane without an operating point
-------------------------------

With every block on transistors, ngspice found no DC solution for the whole lane, and the receiver's operating point failed with its four saturation comparators in it.

Fix: the lane bench finds the data loop's operating point without the comparators (they draw no DC current from the peak nodes) with the pad at its mid-level, presets the slow nodes from it and starts the transient with ``uic``.

Sampling instant moves with the corner
--------------------------------------

At the fixed delay code 8 the lane samples at the eye's centre at tt, 0.47 UI off it at ss (30 wrong bits in 127) and 0.35 UI early at ff (no errors). The clock path's delay from pad to clock pin at code 0 is 80 ps at tt, 107 ps at ss and 64 ps at ff, and most of it (delay line, cml_to_cmos, clock_buffer) has no counterpart in the data path, a wider spread than the ±16 ps that the plan assumed.

Fix: every transmitter carries ``tx_launch``, a four-tap launch delay of 15.5 ps a tap at tt, and the training logic picks the forwarded clock's launch code with the phase code on the model. At the trained codes (launch 1, 2 and 3 at tt, ss and ff) the lane carries PRBS7 with no error at every corner and samples within 0.06 UI of the eye's centre (lane bench, scratch runs of this revision).

Clock faded along the delay line at ss with doubled wires
---------------------------------------------------------

In a whole sign-off run the lane at ss with every wire load doubled lost its clock: ``clk`` sat at ``vdd`` and ``clkb`` at 0 V while the clock pad still toggled. The lane starts the duty loop from zero correction, so the pad sits above ``vref`` about 58% of the time at ss. Each delay stage with 4-fin pairs had a gain of 1.24 at DC but 0.98 at 8 GHz there, and the last stage, which also drove the wire and the converter, only 0.73. The 8 GHz swing shrank along the line while the duty error grew, until the cross-coupled pair of cml_to_cmos latched.

Fix: 8-fin input pairs in all six stages (1.36 at 8 GHz), a separate output buffer for the wire and the converter, and bit capacitors retrimmed to 0.265, 0.432, 0.778 and 1.47 fF. The clock now reaches both samplers at tt, ss and ff with single and doubled wires at code 8, and the ``clock_path`` bench at ss with doubled wires gives 0.09 ps of duty error. At code 15 the clock still stops at ss with doubled wires when the duty loop starts from zero, which is listed as open.

Bit order against the clock offset
----------------------------------

With the clock source launched 6 ps before the data, the lane at launch code 1, phase code 8 and bit order 0 sampled on the eye's centre (+0.007 UI) but counted 64 errors in 127 bits. The bench pairs the samplers' reads starting on an even sent bit, because the TX die's word clock launches both the data and the clock, and at that offset clkb's sampler read the even bits, so every pair was swapped.

Fix: the clock source's offset moved by one UI, so that clk's sampler reads the even bits at tt at launch code 1 and phase code 8. The lane also logs its errors with the reads in time order, which do not depend on the bit order.

clk and clkb apart at the lane's start
--------------------------------------

At a clock offset of 56.5 ps the lane's clk sampler sat 0.096 UI early while clkb's sat 0.007 UI late. The duty integrator started at zero correction and drifted by −1.4 mV/ns over the compared window.

Fix: the offset was set to 59.3 ps, which centres the mean of the two instants, and the lane now presets the duty integrator from the model's settled value (review R16). Its drift over the window fell from about 180 mV to 4 to 12 mV of correction times the loop's time constant.

Margin scan too slow for the word clock
---------------------------------------

The first margin scan read its pass map through a 128-to-1 multiplexer whose address followed the scan state, and cleared all 640 map flip-flops from one net. Mapped to the kit's slow RVT cells and timed in OpenSTA without placement, it missed 1 GHz by 2.2 ns, and by 0.7 ps after OpenROAD's resizing.

Fix: the map is read through an address register and a data register, the centre search runs two entries behind the scan, the first offset row rewrites every entry instead of a clear, and the lock, dwell and search steps have their own small counters. The same check then closed at about 815 ps. This was a scratch synthesis, not the kit's OpenROAD flow, which is not built yet.

Delay-code increments wrapped at ss
-----------------------------------

The first ``model`` bench at ss printed a delay-line range of −60.5 ps. At the top codes the delay from the line's input to ``clk`` was about 140 ps, longer than the 125 ps clock period, so the first rising edge after the input edge belonged to the previous cycle.

Fix: each code's delay is chained through the line's differential output, so no link of the chain reaches a period. The range at ss is now 63.3 ps, and a synthetic test with delays longer than a period catches the slip.

Model settle time read inside the crosstalk's wander
----------------------------------------------------

The first ``model`` bench printed a settle time of 2.97 µs at tt, 17 of the model's own time constants, where 0.5 µs was expected. The correction wanders by about ±0.7 mV at the pad with the aggressors' crosstalk, whose pattern repeats only every 64,897 bits, so a 1 mV band about the settled level was left again long after the step had settled. The loop had also not reached its equilibrium when the step was applied, because training ends 500 cycles after its last re-acquisition.

Fix: the harness waits 3 µs after training before it reads the correction or applies the step, and the settle time is read from the difference between a run with the 10 mV step and a run with the same data and no step. The ``model`` bench now gives 0.436 µs at tt, 0.748 µs at ss and 0.307 µs at ff.

Model's peak detectors only followed a larger swing
---------------------------------------------------

At ff the first model refused the tap-1 detector's measured droop of −60 mV/µs (the held node leaks upward at −20 °C). With that droop taken as zero, training at ff settled the correction at 63 mV referred to the pad, and the loop's time constant read 2.4 µs.

Cause: the model's held nodes fell only by droop, so each held the largest swing it had ever seen. In the circuit the switched tail discharges the peak node of whichever side is higher and charges the valley node of the lower side, so those nodes track their input both ways within about 0.7 ns.

Fix: the model's detector tracks the higher side's peak and the lower side's valley with the measured attack time constant and holds the other two with the droop, an upward leak taken as zero. Training settles at 5.6, 9.6 and 2.7 mV at the pad at tt, ss and ff, and the model's eyes lie within 6% of the transistor lane's.

Input table short of an offset beyond the corrector's reach
-----------------------------------------------------------

The logic bench's case of an offset beyond reach could not be set up. The corrector reaches ±139 mV at the pad at tt (±480 mV at the integrator, 0.289 V/V), so the offset must be 220 mV, while the input stage's table ended at ±200 mV with 75 mV of room left above the data.

Fix: the characterisation sweeps the pad over ±460 mV, and the table carries 61 points, 10 mV apart within ±200 mV and 25 mV apart out to ±450 mV. The case now runs and training flags a failure (no eye) after 41,008 cycles.

Activity hold too late for short idle gaps
------------------------------------------

The logic bench's case of repeated gaps (300 gaps of one to three idle words, each followed by five to eight data words) leaves the correction 11.1 mV from its null at the pad, against 1 mV. A single 1 µs idle followed by data stays within 0.48 mV.

Cause: the logic sees a word only after the deserializer has assembled it, so the hold engages two to four words after the idle reached the detectors, and the hold is released only after the refresh words have reached the logic. During idle the higher side's peak node tracks the full DC level, and the loop moves by about 0.2 mV at the pad for each idle word it integrates. Each gap therefore pushes the correction by up to 0.6 mV, while the data words in between are mostly held, so the loop never pulls it back. With r the drift rate, τ the loop's time constant and T the idle and data time that the loop integrates, the correction settles r·τ·T(idle)/T(data) from its null, about 26 mV times that ratio at tt.

Attempts, each on the model at the tt parameter set:

1. Hold from the first received word without a one or a zero, release after 4 refresh words, 2 words of deserializer latency: 11.06 mV.
2. The same with 1 refresh word: 8.80 mV.
3. 1 refresh word and 1 word of deserializer latency: 7.70 mV.

No hold decided on whole received words can meet the case, because the ratio stays near one third even with no latency beyond the word itself. The fix must act within a few bits of the idle, so the receiver now holds its loop with ``activity_hold``, a run-length hold on the samplers' decisions ORed with the logic's hold. The model applies it on its own decided bits at the cell's design targets (700 ps from the last transition to ``run_hold``, 1.5 ns from the first transition after an idle to its release). The logic bench gained idle stretches of 6 to 48 bits at drawn bit positions and gaps of one to three whole words, both with the line at its last bit's level, at each corner's parameter set. The attempts below were each run on the model at the committed parameter sets (the first by hand, the other two with ``signoff sim`` at tt).

4. ``activity_enable`` raised when the settle on tap 1 ends, with the word-level hold unchanged. The stretches moved the correction 1.73, 0.86 and 2.25 mV at tt, ss and ff and the whole words 0.89, 0.99 and 2.22 mV. All six small-input cases failed with no signal. At a small input the offset that the loop leaves on tap 1 exceeds the input's half swing, so the samplers decided a constant, ``run_hold`` held the loop and tap 4 never acquired.
5. ``run_hold`` also sets the word-level hold, which then lasts until 4 words with neither an idle word nor ``run_hold``, and the enable rises once the loop has settled on the tap that training keeps. The six small-input cases trained to tap 4. The stretches read 0.62, 0.21 and 1.26 mV and the whole words 0.41, 0.22 and 1.07 mV, and the gaps at ``vdd`` 3.82 mV at tt. The margin scan's re-acquisition at ss left the correction 1.19 mV from its null (0.33 mV before), so ``run_hold`` disturbed the loop between scan points.
6. The enable rises with ``trained``, and the word-level hold lasts 8 words. The scan's correction is back to 0.33 mV, the gaps at ``vdd`` read 0.19 mV, the long idle 0.69 mV, and every case passes except the stretches at ff, at 1.13 mV.

Cause of the miss at ff: a stretch shorter than the latency (6 to 11 bits, counting the data bits before it at the same level) is never held, and the loop at ff is the fastest (τ of 39 ns in the ff set), so it follows each such run further. In scratch runs at ff with the logic of attempt 5, stretches of 6 to 11 bits alone read 2.76 mV and stretches of 12 to 48 bits 0.86 mV, and the same data with one repeated bit in every 80 to 128 and the activity hold disabled already read 1.02 mV. In scratch runs with the present logic and a release of 3 ns, every gap case stayed within 0.72 mV at every corner (stretches 0.35, 0.19 and 0.72 mV at tt, ss and ff). Why the longer release helps at ff was not isolated. With a latency of 600 ps and releases of 1.48, 1.56 and 1.47 ns at tt, ss and ff, close to what the ``activity_hold`` cell gives in its own bench, every gap case also stayed within 0.71 mV (scratch runs with the present logic).

State: open at ff with the design targets of 700 ps and 1.5 ns. Latency and release are the ``activity_hold`` cell's, and the parameter sets carry the targets until they are made again from model bench runs that characterise the cell.

Activity hold's first timer held data
--------------------------------------

The first ``activity_hold`` discharged its idle timer through 30 kΩ onto a 2-fin NMOS gate, recharged it through two stacks of 4-fin PMOS pairs, and released through 100 kΩ onto a 4-fin PMOS gate. In the ``activity_hold`` bench at tt (scratch run) ``run_hold`` was high for 68% of a PRBS7 period.

Cause: with the devices' own capacitance near 0.7 fF the timer's time constant was about 20 ps, not the 0.8 ns intended, and against 30 kΩ the reset stacks lifted the timer only to 0.62 V, and the disabling PMOS to 0.55 V.

Fix: the timer resistor is 265 kΩ on a 32-fin NMOS gate, and the release resistor 650 kΩ on a 40-fin PMOS gate, so each recharge device sits about a hundred times below its resistor. The held fraction is 0 at tt, ss and ff.

Activity hold's latency differed between idle levels
----------------------------------------------------

With 250 kΩ on the idle timer and the reset still made of two series PMOS pairs (one for each order of unequal decisions), the ``activity_hold`` bench at tt gave 628 ps of latency after an idle at one and 715 ps after an idle at zero (scratch run).

Cause: when the decision that ends the reset arrives, the pair that turns on shares its inner node's charge with the timer. The inner node sat at whatever level the last data left it, so the timer started its run lower by a data-dependent step, and the two idle levels end the data through different pairs.

Fix: a transmission-gate XNOR of the two decisions drives a single 6-fin PMOS on the timer, so no inner node touches it. The two idle levels then gave 569 and 571 ps at tt (scratch run), and 9.53 and 9.56 UI in the bench at tt.

Activity hold bench without an operating point
----------------------------------------------

With both timers' MOS capacitors tied drain and source to their rail, the ``activity_hold`` bench's operating point failed at tt, with single and doubled wire loads (scratch runs). ngspice's gmin and source stepping reported a singular matrix at the capacitor devices' inner node. An earlier sizing had found its operating point by gmin stepping.

Cause: the full bench's first Newton solve does not converge from ngspice's start, and in the stepping that follows the capacitor devices, which carry no current between drain and source, leave the matrix singular.

Fix: each capacitor's drain has a net of its own with its wire load, and the source alone ties to the rail. The bench's operating point is then found by the first Newton solve at tt, ss and ff, and the latency moved by under 0.1 UI.

Activity hold bench timed an idle from an edge that never came
--------------------------------------------------------------

The first pattern of the ``activity_hold`` bench started its idle at zero on a bit equal to the bit two before it. The latency after that idle read −1.9 ns, because the measure waited for the idle's first decision to move its sampler's output, and it did not move until the data resumed.

Fix: every idle's first bit differs from both bits before it, so the decision that ends the data always moves its own sampler's output, and a test in ``tests/test_activity.py`` checks the pattern.

Small input judged dead on tap 1
--------------------------------

With the no-signal judgement placed after the first settle on tap 1, the logic bench's small input (3% of the swing, as in the offset bench) with 30 mV of offset failed with no signal at tt after 2066 cycles. The tap-1 loop had taken the correction to −24.2 mV at the pad, which left about 6 mV against a half swing of 3 mV, so the samplers decided all ones.

Cause: at the small input the tap-1 detector's own offset, referred to the pad, is larger than the input's half swing, which is why training moves such an input to tap 4. Moved to after the last tap's settle, the judgement then failed the 15 mV case at ss after 4100 cycles: on tap 4 the model's loop enables one integrator cell and its time constant at ss is about 1.5 µs, so 2000 cycles took the correction only from −6.5 to −12.2 mV of the −14.1 mV it settles to.

Fix: the line is judged on the tap that training keeps, after that tap's settle, and the settle wait is 5000 cycles. In scratch runs 3000 and 4000 cycles already trained both small-input cases at ss, and 5000 leaves room for the slower end of the tap-4 loop. All six small-input cases (15 and 30 mV at tt, ss and ff) train to tap 4 in the logic bench, and training that keeps tap 1 took about 45,500 cycles instead of 43,600 with the scan of that time.

Offset that rails the correction reported trained
-------------------------------------------------

An offset of −220.3 mV at tt, the mirror of the logic bench's beyond-reach case, trains the logic with the correction at its rail (138.9 mV at the pad), and the received words never match the sent ones afterwards. The logic of b833f95 does the same. The positive case at +220.3 mV had failed with no eye after 41,008 cycles, but with the no-signal window and the 5000-cycle settle it also trains, at launch code 0 and phase code 14.

Cause: the case's offset (the correction's reach, the ladder's 32 mV and half of the half swing) was meant to close the eye at every ladder code, but ISI takes only about a quarter of the half swing on this channel. At the ladder's far codes a few sampling points still pass, while at ladder code 8, where the slice runs after training, the eye is closed. The margin scan judges a point by the number of ladder codes at which it passed, against half the best count, not by whether it passes at code 8, so whether the case fails depends on which points happen to pass. The received words at code 8 carry 7 to 16 ones at +220.3 mV and 0 to 7 at −220.3 mV, so the no-signal judgement, which looks for constant words, does not see them either.

The beyond-reach cases now use an offset past the correction, the ladder and the whole half swing (±269.7 mV at tt), which puts the threshold beyond the pad's extreme level at every ladder code, and both fail with no signal after 10,100 cycles. The offsets of ±220.3 mV stay in the logic bench as the railed-offset cases.

Fix: the streamed margin scan takes a point into a run only if it passes at ladder code 8, where the slice runs once trained, as well as reaching the minimum opening. In the logic bench of the merged logic (``signoff sim`` at tt) both railed-offset cases now fail with no eye, +220.3 mV after 46,128 cycles and −220.3 mV after 59,914.

A seed's DC null stood in for its equilibrium under data
--------------------------------------------------------

The first form of the offset bench found each seed's equilibrium as its DC null plus the shift that a run without mismatch showed under data, so that every seed needed only operating points. With seed 1 at ss the held chain's decision then flipped more than 20 mV below the pad's mid-level, far beyond what the stages after tap 1 could explain.

Cause: at DC each detector's steering pair (16 fins, about 9.5 mV of pair offset sigma) decides which side's follower carries the tail, so its offset sets the DC balance point. Under data the pair switches fully every bit and its offset drops out. A seed's DC null therefore carries a term that its equilibrium under data does not.

Fix: every seed's equilibrium is found under data, from two runs with the integrator held at two corrections. The integrator's own input offset, the loop's target, comes from a DC sweep of the integrator alone, because on tap 4 the closed loop at DC ran the integrator to a rail once the chain carried its mismatch.

Detector levels settle over a hundred bits
------------------------------------------

With 12 bits of warm-up before the averaged period, the offset bench's search without mismatch put the tap-1 equilibrium under data 43 mV of correction (about 12 mV at the pad) from the DC null at ss. With 124 bits it put it 0.6 mV away.

Cause: a follower's current falls steeply as its source approaches its gate less a threshold, so the held extremes reach their final levels slowly once the first few bits have brought them close. At ss the tap-1 valley node of the negative side still moved 0.15 mV a bit after 54 bits.

Fix: the runs without mismatch warm up for four PRBS5 periods (124 bits), and every seed's runs start with the detectors' held nodes preset to those runs' final levels (interpolated to the equilibrium's correction) and warm up for 12 bits.

Sampler alternated its decisions near its threshold
---------------------------------------------------

With mismatch seed 2 at ss, the odd sampler decided one and zero in turn on a constant input 32 mV beyond its threshold, at 8 GHz and at 4 GHz alike, so the offset bench could not find its threshold. Every internal node was fully precharged before each decision, and the pair's outputs started each regeneration with the same 23 mV head start.

Cause: the NAND SR latch hung on ``on`` and ``op`` directly, and its held state set the load of those nodes. With this seed's latch devices the difference in load outweighed the head start, so each decision favoured the opposite of the last.

Fix: ``on`` and ``op`` now drive a pair of small inverters, which load them alike whatever the latch holds, and the inverters drive a NOR SR latch that sets ``q`` when the ``in_p`` side falls, as before. The same seed then reads −31.0 mV of threshold, and no sampler of the ten seeds alternates.

Held operating point of the integrator at tt and ff
---------------------------------------------------

The integrator hold-droop bench first took its operating point with the loop already held, so that the drift would be steady from the first nanosecond. At tt and ff that operating point did not converge. Newton left the physical region on the inner nodes of the disabled cells' off stacks, and the kit's model returned NaN or a false root (one scratch stack converged with a node at −4 kV). No gmin, source-stepping, shunt or solver option helped.

Fix: the bench takes its operating point with the loop running and raises hold through the tap multiplexer at 0.1 ns, as the logic does. The off stacks' inner nodes then relax for hundreds of nanoseconds at ss and past a microsecond at ff, and slopes read in the first 40 ns were up to twice the steady drift at ss. The bench therefore reads its slope from two averaged windows between 0.4 and 1.2 µs.

Clock path search divided by zero once converged
------------------------------------------------

The ``clock_path`` bench's secant search for the duty integrator's preset computed a new preset after every run, including the last. Once two runs read the same settled input, as happens when the search has converged, the step divided by zero and ngspice's error voided the run. The committed runs never met this, because their inputs still changed by 2.2 µV at the last step at tt, but a test with an exactly linear stand-in loop did.

Fix: the search keeps a preset whose settled input is below 10 µV (about 2 fs of duty), and a preset that changes nothing still stops the run. The figures at tt are unchanged.

Residual offset over mismatch
-----------------------------

The offset bench's first run at ss, with ten seeds, gave a worst residual offset of 18.4 mV at the pad against 5 mV. The spread over seeds was 9.4 mV (sigma) with the full swing on tap 1 and 10.6 mV with the small swing on tap 4, and the runs without mismatch put the loop's equilibrium under data within 0.6 mV of correction of its DC null.

Cause: the plan's offset budget took the tap-1 detector and integrator to reach the pad over a lever of 1.6. The bench's runs without mismatch show that the detector difference moves by only 0.49 mV for each mV of offset at the pad on tap 1, and by 0.63 mV on tap 4, where the small swing leaves the detector's steering pair only partly switched. Each detector output sums a side's peak and valley with weights of a quarter, which halves its differential gain, and the followers lose a little more. The integrator's own input offset therefore reaches the pad about twice over on tap 1 and about one and a half times over on tap 4, where a single cell serves. The stages after tap 1 (la_stage 1 at 88 fins, about 2.4 mV at the pad) and the samplers (offsets up to 31 mV, about 13 mV sigma, at their input) add to it on tap 1.

Attempts, each the offset bench at ss with seeds 1 to 10 on the schematic:

1. The integrator cell's input and load stacks at 8 fins a device: 18.4 mV worst, 9.4 mV and 10.6 mV sigma on taps 1 and 4.
2. The stacks at 32 fins a device (the diodes of the load mirror at 16): 10.7 mV worst, 6.1 mV and 5.7 mV sigma. The hold-droop bench then gives a hold limit of 13.2 µs at ss (16.0 µs before). This sizing is kept.
3. The stacks at 64 fins a device: 10.7 mV worst, 5.2 mV and 4.3 mV sigma. The worst seed on tap 1 did not move, because la_stage 1 and its sampler set it, and the hold limit fell to 10.8 µs at ss, so this sizing was not kept.

The cell now has the 64-fin stacks with its capacitor doubled to 0.8 pF a side, which gives a hold limit of 21.0 µs at ss (``hold_droop`` bench), and tap 4 enables four cells (taps 1 to 4 enable 8, 6, 5 and 4). The offset bench has not been run with them.

State: open, listed with the best figure. Meeting 5 mV over twenty samples needs a sigma near 2 mV, which takes detectors whose outputs carry the whole differential swing (with the saturation mean taken apart), la_stage 1 and the samplers at their matching sizes with current raised to keep bandwidth, and more than one integrator cell on tap 4.

Search of the equilibrium, redesigned
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The earlier search read each seed's detectors 12 bits after presets from the runs without mismatch, so the detectors answered only part of each step and the worst seeds were overstated. The bench now finds each seed's equilibrium in one transient a seed and input. It warms up for four PRBS5 periods at the equilibrium without mismatch, reads the mean detector difference over one period, and then moves the held correction by a secant, the first move along the settled slope of the runs without mismatch. Each move refreshes the detectors for 124 bits at tap 1 and 31 bits at tap 4 before its window. A search ends when two windows in a row at one correction lie within 0.1 mV of the integrator's target. A search that has not ended after its last allowed window, or whose slope changes sign, is refused, and the bench fails after it has printed the figures of the accepted searches under names that begin with ``accepted_``. The small input's search without mismatch starts from the tap-4 DC null nearest zero correction.

Findings of this work that changed the plan:

1. With PRBS9 aggressors the mean detector difference over one period wandered by about 0.8 mV at a fixed correction (scratch run at ss, tap 1, 430 bits), so windows taken at different times cannot be compared to 0.1 mV. The aggressors now send PRBS5 10 and 21 bits ahead of the victim, the channel run is 105 bits long, and the receiver's source repeats the channel's second period, which the third repeats within 0.4 µV.
2. At ss the tap-1 detectors answered 60% of a 10 mV move of correction within 55 bits (a time constant of about 45 bits), and the tap-4 detectors 95% (scratch runs at ss on the periodic source). In the first trial at ss, with PRBS9 aggressors and the planned 24-bit refresh, the search without mismatch on tap 1 ended 2.1 mV from its target after six windows and its slope changed sign. Tap 1 therefore refreshes for 124 bits.
3. At DC the tap-4 difference is not monotonic in the correction. At ss it rises through zero at −13.95 mV and folds back through zero near +43 mV, where the chain limits, and at ff it falls through zero at −7.86 mV, so the DC null is the crossing nearest zero.
4. Near its target the tap-4 difference reads up to 0.19 mV apart at one correction, depending on the moves before (small input without mismatch at ss, −14.47 mV), and at ff it moves 1.2 to 2.5 mV for each mV of correction.
5. A last secant step along the slope of two close windows, which the first build took, moved the small input's equilibrium at ss by 2.2 mV of correction, because that slope read 0.044 against a settled 0.177. A search now ends at its last window's correction.

Baseline on the circuit before the third revision's cells (schematic, seeds 1 to 10):

- ss, a run of the bench's script by hand at commit caa4ea4 with the header and netlist that ``signoff sim signoff/isspeak.toml offset --corner ss`` wrote, eight windows a search. Six of the 20 searches were refused: seed 5 (small input, 0.27 mV from its target after eight windows), seed 6 (small input, 0.98 mV from its target after eight windows between −68 and −115 mV of correction), seed 7 (full input, slope sign changed between two windows 1.4 mV apart; small input, cut off after eight windows), seed 9 (full input, cut off after eight windows) and seed 10 (small input, 0.47 mV from its target after eight windows between +17 and +49 mV). The bench failed. Over the 14 accepted searches the worst residual was 11.85 mV (seed 2, full input, odd sampler with a −31.1 mV offset), with 5.83 mV sigma on the full input and 5.43 mV on the small one. The systematic offset was 0.69 mV (full input) and 0.19 mV (small input). At the pad the integrator's term was 2.22 mV sigma on the full input and 4.87 mV on the small one, the samplers' 1.28 and 1.15 mV, and the rest (chain and detectors, as the root difference) 5.24 and 2.10 mV. Seed 6 on the full input read +3.70 and +5.68 mV, where the earlier search had read +11.29 mV. The run took 1905 CPU-seconds (114 to 215 a seed) on a machine shared with other runs.
- ff, the same by hand at commit 1431904 with twelve windows a search (a first run at 1357da4 with eight windows was refused at the same place, 0.20 mV from the target). The full input's search without mismatch settled at +4.17 mV of correction. The small input's search without mismatch started from the DC null at −7.86 mV and bracketed its target (−1.82 to +1.76 mV of detector difference about it), then read +0.014 mV at −7.62 mV in its twelfth window, so the confirming window was cut off and the search was refused. The bench failed before the seeds.
- tt, ``signoff sim signoff/isspeak.toml offset --corner tt`` with the bench of commit 1431904 (twelve windows). The full input's search without mismatch settled at −4.80 mV of correction (settled slope 0.210). The small input's search started from the DC null at +1.38 mV and was refused after twelve windows, 1.14 mV from its target. Its secant through two windows 1.1 mV apart read a slope of 0.034 and threw the next move to +10.4 mV, and the search oscillated between −12.2 and +15.9 mV. The doubled-wire copy of the same call ended 0.34 mV from its target. The bench failed before the seeds.

State: open. Five refusals at ss are searches that did not settle within eight windows. Seed 7's full input did settle (two windows at −19.11 mV within 0.03 mV of its target), but its first move of 1.4 mV read a slope of −0.007 through the detectors' lag, so the sign check refused it. On tap 4 seeds 5, 6 and 10 need 22 to 115 mV of correction, where the difference moves by unequal amounts for equal moves and the secant over- and undershoots, and their large targets come from the single integrator cell on tap 4 (review R20). At tt and ff the small input's search without mismatch already fails, because on tap 4 a secant through two close windows can read a small fraction of the settled slope. In a first-order model of the detectors (a 45-bit time constant and a 93-bit refresh, twelve cases of target and slope error) a secant kept within a factor of 1.5 of the settled slope converged in all twelve and an unlimited one in nine, so that limit is the next attempt. The bench was not rerun at ss with twelve windows.

Searches with fewer refresh bits
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the third revision's cells the bench spent most of its time in the seeds' searches, and a tap-4 search took 3 to 9 windows, each move followed by 93 bits of refresh. The search now reads one 31-bit window after another with no fixed refresh. After the first move, which follows the warm-up at once, a move waits until two windows in a row at one correction differ by at most a tenth of the latest one's miss (or 25 µV), and its secant runs through the last window at each of the last two corrections. The acceptance (two windows in a row within 0.1 mV of the target at one correction), the sign check, the slope clamp, the seeds, inputs, window and time step are unchanged. The search for the integrator's target without mismatch now starts along the secant through the settled windows of the zero-difference search, because the slope that the sign check reads last comes from the first window after a move, which still lags.

Both runs below are the bench's script run by hand at ss with two workers, on the header and cell netlist that ``signoff sim signoff/isspeak.toml offset --corner ss`` wrote (commit 1eb2e91 for the fixed refresh, ec983e5 for the drift-bound search), on a machine shared with other runs. The copy with doubled wires was not run.

With the fixed refresh the worst residual was 4.80 mV, every search was accepted, the systematic offset was 0.29 mV, the sigma terms at the pad were 0.93, 0.63 and 1.92 mV (integrator, samplers, chain) on the full input and 0.28, 0.63 and 2.33 mV on the small one, a search took at most 5 windows on tap 1 and 9 on tap 4, the seeds' searches covered 4340 bits on tap 1 and 5270 on tap 4, and the bench took 2219 CPU-seconds, 1900 of them in the data runs. With the drift-bound search the worst residual was 4.80 mV, every search was accepted, the systematic offset was 0.40 mV, the sigma terms were 0.88, 0.63 and 1.97 mV on the full input and 0.28, 0.63 and 2.32 mV on the small one, a search took at most 16 and 25 windows, the searches covered 3875 and 4650 bits, and the bench took 1769 CPU-seconds, 1520 of them in the data runs.

Every seed's residual moved by at most 0.08 mV at the pad on both samplers, except seed 7's full input (+0.18 mV, its correction held 0.53 mV lower). The same decks outside the search (channel, integrator, samplers) took about 20% less CPU in the second run, so part of the CPU difference is the machine's load. The bits searched fell by only 11% on tap 1 and 12% on tap 4.

Findings:

1. After a move the tap-4 difference often overshoots and then drifts back over several windows. Seed 4's small input needed 25 windows (899 bits, against 868 with the fixed refresh), because each secant ran through a window that still drifted by less than the bound but kept moving the same way, and the next move undershot.
2. A search can end while its windows still drift through the tolerance band. The small input's target search without mismatch ended on +0.267 and +0.123 mV against a target of +0.210 mV, falling by 0.14 mV a window, so its settled value lies about 0.17 mV from the target. This moved the equilibrium without mismatch by 0.19 mV of correction on tap 4 and 0.32 mV on tap 1, and the systematic offset from 0.29 to 0.40 mV.

State: open, and the drift-bound search was not kept, because of finding 2. The bench keeps the fixed refresh. The search meets the residual's agreement but saves a fifth of the bench's CPU at most, not the half that the offset-cpu item needs. The next attempts are an end rule that also bounds the drift between the two accepted windows, and a move that extrapolates the settled value from three windows at one correction, which the overshoot of finding 1 makes unsafe with a single time constant.

Residual offset with the third revision's cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The third revision changed the loop's parts (review R19 to R21): detectors whose outputs carry each side's (peak + valley)/2, the integrator's 64-fin stacks on 0.8 pF with four cells on tap 4, la_stage 1 at 704 fins, la_stage 2 at 176 and the samplers doubled. Each attempt below is the offset bench's script run by hand on the schematic with seeds 1 to 10, with the header of the corner and the cell netlist that the sign-off writes, on the commit named.

1. The merged cells of aadfe00 (input stage at 480 fins with 8 Ω legs). At ss 19 of the 20 searches were accepted, with a worst of 5.41 mV over them (seed 10, full input), sigma 2.50 mV on the full input and 2.19 mV on the small one, and a systematic part of 2.07 mV. Seed 5's small input was refused, because its slope changed sign over a 2 mV move with 31 bits of refresh on tap 4. With the bench of 0097347 (three periods of refresh on tap 4, the slope clamp following the search), tt gave 8.10 mV worst (full input; small input 0.85 mV) with a systematic part of 0.95 mV, and ff 19.19 mV (full input; small input 0.36 mV) with −2.09 mV, every search accepted. The lever from pad to detector difference on tap 1 was 1.53, 0.97 and 1.80 at tt, ss and ff, against 0.74, 0.50 and 0.86 with the earlier detectors.
2. The input stage at 960 fins with 24 Ω legs (47d43b2), which meets the linearity row at tt and ss. At ss the systematic part fell from 2.07 to 0.83 mV, and every search was accepted, but the worst rose to 6.75 mV (seed 2, full input, −6.75 mV), with sigma 2.99 mV on the full input and 2.48 mV on the small one.

3. The input stage's local bias at four times its fins and current, and tap 2's detector at 64-fin followers and 16-fin steering pairs, whose held node had lifted at 1.46 mV/ns at tt with the wider input pair and stopped the model (3e2617d). Every search was accepted at every corner. The worst is 6.45 mV at tt, 5.51 mV at ss and 12.65 mV at ff, each on seed 2's full input (−6.45, −5.51 and −12.65 mV). The sigma is 2.53, 2.54 and 4.29 mV on the full input and 0.49, 2.47 and 0.20 mV on the small one, and the systematic part is 0.38, 0.35 and 2.02 mV. The integrator's terms are 0.60, 0.91 and 0.52 mV and the samplers' 0.27, 0.63 and 0.15 mV on tap 1. The bench took 2912, 2401 and 2724 CPU-seconds. A run with taps 2 to 4 all at 64 and 16 fins was stopped before its seeds, because the small input's spread at ss follows the tap-4 detector.

Cause: the full input's outliers follow the input stage's main tail current. Seed 2's search at tt (copies of its deck, scratch runs) settled at +26.8 mV of correction, at +0.26 mV with no mismatch in the input stage, at +6.6 mV with none in the input stage's local bias and tail, and at +23.1 to +25.7 mV with none in the tap-1 detector, its tails, the main pair or the correction pair. The loop nulls the mean of each output's peak and valley under data, and the stage's compression of the larger swing moves that mean with the tail's current, so a mismatch in the 10-fin and 40-fin devices of the local bias, which moves the tail's current by tens of percent, moves the null as an offset does. With the wider pair of attempt 2 seed 2 settled at +26.1 mV, at +8.7 mV with no mismatch in the local bias, and at +15.8 mV with the local bias at four times its fins and current. On the small input at ss the residual follows the tap-4 detector, whose lever from the pad is 2.5 there against 17 at tt.

State: open, listed with the best figures, 6.45, 5.41 (19 of 20 searches, attempt 1) and 12.65 mV at tt, ss and ff. At ff the input stage's compression leaves 2.0 mV of systematic offset and makes the null follow the tail's current most, so the next attempt is the input stage whose output common mode follows ``vdd`` (about 0.49 V at ff, see Input stage short of gain and linearity at the corners), with its main tail's current set by devices sized for matching. At ss the small input needs a tap-4 detector with larger steering pairs that does not lift its held node, for example with a tail current that keeps the followers out of weak inversion.


Duty loop against threshold mismatch
------------------------------------

With the specification's mismatch on every transistor of the clock receiver, bias, ladder and samplers, seeds 1 to 10, the ``clock_mismatch`` bench reads a worst half-period error of 2.23 ps for clk and 2.11 ps for clkb at ss with the integrator's 8-fin stacks, against 1 ps. With the loop at zero correction the errors reach 30 ps, so the loop does most of its work.

Cause: the loop nulls only the difference of the two clocks' mean levels. An error that lengthens or shortens both clocks' high times alike is not sensed, and it reaches 1.83 ps at ss (seed 3). In one indicative run of that seed, mismatch on cml_to_cmos and clock_buffer alone gave most of it. The loop also settles where that difference equals the duty integrator cell's own input offset, which moves clk and clkb apart by about 0.09 ps for each mV.

State: a second loop is built (review R29, see Common duty loop against threshold mismatch below). The 32-fin stacks of the integrator cell had halved its offset (3.1 mV rms at ss) and the difference part (0.52 ps), but left the common part.

Common duty loop against threshold mismatch
-------------------------------------------

The second loop averages clk and clkb together, compares the mean with a divider reference, and trims cml_to_cmos through its own integrator_cell. Four converter trims were tried in the ``clock_path`` deck at tt (``signoff sim``) and in the ``clock_mismatch`` bench at tt, each read as the mean's change for a volt of the trim integrator's output difference:

1. A current pair that pulled equal currents from both amplifier outputs, 10 µA tail. A trim of 43 mV moved the mean by 0.29 mV (0.007 V/V, 0.05 ps), because the cross-coupled pairs after the amplifier (in cml_to_cmos and clock_buffer) hold the two halves complementary and absorb a shift of their thresholds.
2. Footers under both halves' inverters, shared by clk and clkb. The gain was 0.055 V/V (4- and 6-fin footers) and 0.107 V/V (1 and 3 fins), but a footer carries an inverter's whole pull-down. Under mismatch at tt, seed 2 read 112 mV of common error at zero trim, and its search stopped the clock at a trim of 0.84 V.
3. Trimmed stacks beside full inverters. The gain was 0.011 V/V, too weak for the range that mismatch needs.
4. Trimmed pull-downs that carry most of each inverter's pull-down beside one untrimmed fin (two fins on the first inverters, four on the output inverters). The gain is 0.049 V/V at tt and the mean sits 3.4 mV from its reference at zero trim, so the integrator's ±0.48 V covers about ±4 ps. The untrimmed fin keeps the clock running at any trim. This is the design.

With the reference at half the supply the ``clock_path`` bench at tt read 0.55 ps on both clocks once both loops had settled. The mean filter settles to the clocks' area, and the clocks' edges put that area 3 mV under their duty at the half-supply crossings, which the duty rows measure. The divider now sits at 0.4957 of vdd, which cancels this at tt. The offset grows with slower edges, so it is not cancelled at ss.

Duty rows and spacing with both loops
-------------------------------------

With both loops (the fourth trim above, on the cells of b014f57) the ``clock_mismatch`` bench (``signoff sim`` at each corner) reads:

- At tt, a worst half-period error of 0.735 ps (clk) and 0.892 ps (clkb) and a worst rising-edge spacing error of 1.004 ps (seed 2), in 421 CPU-s.
- At ss, 1.133 ps and 1.200 ps, and a spacing error of 1.398 ps (seed 2), in 454 CPU-s.
- At ff, 0.481 ps and 0.916 ps, and a spacing error of 0.832 ps, in 425 CPU-s.

Cause: the common part at ss reaches 1.08 ps. Of this, about 0.4 ps is the area offset above, which the reference cancels only at tt, and up to 0.9 ps comes from the trim integrator's own input offset (±5 mV over the seeds), because the mean moves only 5.6 mV for each ps of both high times against 11.2 mV for the difference loop. The spacing error is what the first loop leaves: it equalises the high times, so half the difference between the two paths' rising-edge and falling-edge mismatch stays in the spacing, and the converter's trimmed pull-downs add their own mismatch to those paths.

State: open, one attempt with both loops. The next attempt is the first loop sensing the spacing itself (a latch set by clk's rising edge and reset by clkb's, averaged against its complement), which the plan names for this case. A larger sense for the common loop would need gain ahead of its integrator, because a passive mean gives only half the difference loop's volts per ps.

Second attempt, a spacing latch and a complement sense. duty_sense held a latch set by clk's rising edge and reset by clkb's. Each side was a stack of two NMOS devices that pulled one latch node low, one gated by the clock and one by the clock's complement three inverters later, so set and reset act on rising edges alone and never overlap. The latch's two outputs fed the first integrator through the 50 kΩ filters, 11 mV for each ps of spacing. The second loop compared the mean of both clocks' copies (two inverters on) with the mean of their complements (one inverter on), 11 mV for each ps of both high times, twice the passive mean's and with no reference. The sense grew by 20 devices and lost its divider. The clock's device sat at the top of each stack, the inverters had one fin a side, the latch two and the stacks six. An earlier form, whose pulses ended at the clock's first complement, left the latch half switched when the pulse ended, and the ``clock_path`` bench at tt settled with clk 3.29 ps and clkb 1.13 ps off (``signoff sim`` on that form, 225 CPU-s).

Third attempt, the same sense with 3-fin inverters and latch and 8-fin stacks, and then each clock's device moved to the foot of its stack, so that the partner clock's falling edge and the stack's inner node no longer reach the latch while it switches (the cells of 17ba829).

Worst errors over the ten seeds of clk's and clkb's high times and of the spacing (``signoff sim signoff/isspeak.toml clock_mismatch``, schematic with mismatch):

- Second attempt at ss: 2.347, 1.749 and 2.707 ps, in 485 CPU-s.
- Third attempt with the larger devices at ss: 2.108, 2.025 and 2.737 ps, in 512 CPU-s.
- Third attempt with the clock's device at the foot at ss: 1.677, 1.490 and 2.115 ps, in 481 CPU-s.
- The same at tt: 1.116, 1.367 and 1.565 ps, in 433 CPU-s.
- The same at ff: 0.920, 1.149 and 1.299 ps, in 508 CPU-s.

With no mismatch the last form holds the spacing within 0.07 ps at ss, 0.021 ps at tt and 0.001 ps at ff, and leaves both high times 0.53 ps long at ss, 0.25 ps at tt and 0.14 ps at ff.

Cause: over the seeds the spacing error follows half the difference of the two high times (at ss, seed 2 reads +2.12 ps of spacing with clk +1.52 ps and clkb −0.65 ps, seed 8 +1.72 ps with +1.27 and −1.43 ps, seed 6 −1.02 ps with −1.12 and +1.05 ps), so the latch still reads the falling edges. Larger sense devices did not move it (2.71 to 2.74 ps), so the sense's own mismatch is not the cause. The clock's device at the foot cut seed 2 from 2.74 to 2.12 ps, so part of it was the partner clock's falling edge coupling into the latch. The rest is not found. The latch switches where the clock passes its NMOS threshold rather than half the supply, so a rising edge whose shape changes with the clocks' overlap would move it, but no run has checked this. The common part reached 1.20 ps at ss. With no mismatch it is 0.53 ps there, and the trim integrator's offset (up to 5.5 mV) adds up to 0.49 ps. The inverters' unequal rising and falling delays set the first part, but they were read only at tt with no mismatch (within 0.22 ps of each other, scratch run), not at ss.

State: open. Both attempts read worse than the first on all three rows at tt, ss and ff, so the tree keeps the first attempt's cells (b4bfb82 returns them). The next step is to find the rest of the latch's dependence on the falling edges in seed 2's deck, for example a latch set and reset at half the supply through matched inverters, and to balance the complement's inverter over the corners.

No operating point at ss and −20 °C
------------------------------------

At the crossed corner of slow transistors at −20 °C, the benches that hold a decoder (tx_launch at launch code 2, ladder, input_linearity, amplifier and saturation) found no operating point. Every stepping method failed and Newton ended with NaN on every node that no source holds. The ladder deck also failed at tt and −20 °C, but solved at tt and 0 °C, at ff and −20 °C and at ss and 105 °C.

Cause: the NAND decoders of the reference ladder and of tx_launch left nodes between two off devices of their stacks (for example the stack node of tx_launch's code 1 gate at code 2, or those of the ladder's taps 8 to 15). Their leakage at −20 °C is near ngspice's gmin, so Newton throws them far enough for the model to overflow. With a 10 GΩ shunt on every node the ladder's operating point solved (``vref`` 0.541 V) in a scratch run. The logs list ``nbias`` first among the NaN nodes only because it is the first node that no source holds, and the bias cell alone solves there (``nbias`` at 0.401 V, scratch operating point at ss and −20 °C).

Fix: both selectors are binary switch trees with a true and a complement switch at every level, so every inner node always sits on a tap through an on switch. The reference ladder holds 40 devices instead of 154 and tx_launch 46 instead of 66. The ``ladder``, ``tx_launch``, ``driver``, ``input_linearity``, ``amplifier`` and ``saturation`` benches now find their operating points at ss and −20 °C (``make crossed`` on the cells of f64a9d4), and project rows hold the ladder, the launch steps, the driver's swing, sat[1], sat[2] and the input stage's linearity there. The input stage's linearity misses there (7.08% against 5%), as it does at ff.

State: open for the ``offset_loop`` and ``idle_line`` benches, which still find no operating point at ss and −20 °C (the same run). In both logs the singular matrix lies in the integrator cells, at one cell's ``clear_b`` and at internal nodes of clear switches and load diodes. This points at the cells' 8-high stacks, because a disabled cell carries no current in its load and diode stacks, so their inner nodes sit between devices with no current, as the decoders' stack nodes did. A 10 GΩ shunt on every node lets the ``idle_line`` deck solve there (scratch run, drift 0.540 mV/ns), so the failure comes from nodes without a DC path, but which of the cell's nodes lead was not isolated. ngspice names ``nbias`` as the node in trouble because every cell's tail stack hangs on it. The cell needs every stack node defined while it is disabled, and the integrator cell is not changed here.

Launch step lengthened by the selector tree
-------------------------------------------

The first tree for tx_launch, 2-fin transmission gates on both levels with tap 2's second inverter in rvt as before, gave launch steps of 15.5, 18.0 and 15.5 ps at tt (``signoff sim`` of the ``tx_launch`` bench) against 15.5 ps for every step of the decoder's single level of gates.

Cause: at codes 2 and 3 the unselected pair's node still hangs on tap 0 or tap 1 through an on gate, and those taps lie in the selected path, so codes 2 and 3 carry an extra load that codes 0 and 1 do not.

Attempts, each the ``tx_launch`` bench at tt (``signoff sim``, schematic):

1. First-level gates of 1 fin, which halve the hanging load, with tap 2 all lvt: steps of 15.4, 16.2 and 15.3 ps at tt. At ss and −20 °C the ``driver`` bench then found no operating point for its data held low, with a singular matrix at an internal node of a 1-fin gate that was off with both its terminals low. The earlier decoder cell failed in the same deck too (scratch run with the cell of c80e040), with a singular matrix at one of its 2-fin gates.
2. 2-fin gates on both levels with tap 2 all lvt: steps of 15.5, 17.1 and 15.5 ps at tt, 21.7 to 23.5 ps at ss and 11.6 to 13.2 ps at ff, and the ``driver`` bench solves at ss and −20 °C. This design is kept.
3. A 3-fin inverter at the third or fourth place of tap 2 in place of 2 fins (scratch runs of the same deck at tt): 15.5, 16.9 and 15.5 ps, or 15.5, 15.0 and 17.3 ps. Neither was kept, because the step moved to its neighbour.

State: met. Every step lies inside the rows' 8.5 to 37.2 ps at every corner, and the step from code 1 to 2 stays about 10% longer than the others.

Hold limit with fast transistors at 105 °C
------------------------------------------

At the crossed corner of fast transistors at 105 °C and 0.665 V, the held data integrator drifts 0.62 mV/µs, which is 0.18 mV/µs at the pad, so the correction leaves its 1 mV window after 5.6 µs against the 10 µs that the logic's default hold of 10,000 word-clock cycles needs. The row ``hold_limit`` is read at ss, the locked corner at 105 °C, where the limit is met, but this crossing leaks about 16 times more than the ff corner at −20 °C.

These figures are from the integrator's 8-fin stacks. A rerun with the 32-fin stacks gave 0.69 mV/µs at the integrator on the minus side and 0.18 mV/µs on the plus side, 0.20 mV/µs at the pad through the 0.29 gain, and a hold limit of 4.97 µs, so those stacks made it no better at hot ff. That run does not show which leakage path leads.

State: met at that crossing with the present cells. With the 64-fin stacks on 0.8 pF a side the drift is −0.154 mV/µs on the plus side and 0.244 mV/µs on the minus side, 0.081 mV/µs at the pad through a gain of 0.333, and the hold limit 12.3 µs against the logic's 10 µs (``hold_droop`` bench through ``make crossed`` on the cells of f64a9d4). At ss with resistors 15% low and capacitors 10% low the limit is 10.1 µs, so the margin at both hot crossings is small.

Whole sign-off run past an hour
-------------------------------

The landing run of ae3fea3, the commit that closed the offset and clock-mismatch benches, took 64 minutes on 8 cores and failed, against an aim of 30 minutes. In a whole run of the same design on a clean clone, the lanes at tt, ff and ss with doubled wires were still in their transients 42 minutes after they started, past the lane bench's 40-minute time-out.

Cause: the run holds about 20,000 CPU-seconds under that load, and the benches start two ngspice runs each, so 16 or more runs shared the 8 cores and the lanes, the longest path, ran at half speed. The profile of a lane transient shows 84% of ngspice's time in the device load (BSIM-CMG evaluation), about 3.2 Newton iterations a time point and a time point every picosecond, so only fewer devices, fewer time points or fewer runs make it faster. The lane and model benches each characterise their corner, because benches share no results.

Fix:

1. KLU in the lane transient and the clock-mismatch transients (about 10% on the lane, with the same time points and figures). KLU in the offset bench's integrator sweeps took a third off them at tt and ss, but at ff their operating point failed (gmin and source stepping both gave up), so those sweeps keep the default solver.
2. Nine bisection rounds for the offset bench's samplers (0.25 mV resolution, offsets within 0.03 mV of eleven rounds). A 2 ps maximum step in its channel and data runs took a third fewer iterations and kept every residual within 0.26 mV at tt and ss, but at ff it moved the small input's nominal detector difference by 5 mV and the nominal search ran away to −241 mV of correction, so the bench keeps 1 ps. Its samplers need 1 ps in any case: at 2 ps seed 1's odd sampler read 16.8 mV instead of 10.6 mV.
3. The offset and clock-mismatch benches run at a lower priority (nice 10), so the lanes keep their cores, and the lane and offset time-outs are 60 minutes.

The 2 ps maximum step was also tried on the lane and kept out of it (next entry).

State: open. With these changes the whole run of ee274cd took 45.6 minutes and 299 CPU-minutes on 8 cores. Its lanes finished within 25 minutes and the offset benches within 35, and the three reruns of the model bench for its circuit fault, which start only once every row is done, took 9 more. The run of 6bf2c83 before it, with an integrator sweep at ff broken by KLU and the characterisation helper's scratch runs beside it, took 55.6 minutes. Meeting 30 minutes needs about half the CPU, for example fewer devices in the lane's slow nodes or a cheaper characterisation.

Lane aborted at ff with a 2 ps maximum step
-------------------------------------------

With a 2 ps maximum step the lane took 35% fewer iterations over its first 0.6 ns at tt, but at ff it stopped 33 ps into the run with a time step too small at the tap select input. The lane starts with ``uic`` from zero on every node except the presets, with the supplies already at ``vdd``. Supplies that rise over 20 ps carried the ff run past that point and it stopped again at 0.59 ns, so the lane keeps its 1 ps maximum step and KLU alone. The clock-mismatch bench also keeps 1 ps: at 2 ps seed 3's open-loop duty error at tt moved by 0.25 ps and the nominal search at tt did not settle.

Duty-preset search without a settled point at ff
------------------------------------------------

At ff, seed 3's duty-preset search in the ``clock_mismatch`` bench ends 1.42 mV from its target after six runs (misses of +2.09, −1.88 and +1.42 mV at presets of −83.40, −84.33 and −83.89 mV), and the bench stops, so the two duty rows have no figure at ff.

Cause: the settled input is the difference of the two clocks' mean levels over one period, and at a 1 ps maximum step it jumps by about 3 mV within 0.2 mV of preset (3.87, 3.57 and 0.57 mV at presets of −83.89, −84.11 and −84.33 mV; 0.91, 0.58 and 0.26 mV with a 0.5 ps step). That is more than the search's 1 mV tolerance, so no preset meets it. At tt the 1 ps and 0.5 ps runs differ by 1.4 mV at seed 3's rest point too.

Fix: the jump came from the window's ends, which sat on clk's rising edge while clkb fell. ngspice moves a measure's window end to the next time point, which at a 1 ps step adds up to a step of a switching clock. The bench now integrates each clock over one period that starts and ends while that clock is low, where the moved end adds nothing, and a stand-in test reads the means' difference within 0.5%. Every search at tt, ss and ff converged in the runs of b014f57 (see Duty rows and spacing with both loops).

Ripple incrementer at the slow corner of the logic
--------------------------------------------------

The first run of the logic through the stock flow (scratch run, 40% core utilisation, the platform's adder map) met setup at the slow corner by 1.41 ps after global routing, against a 1000 ps word clock. The worst path ran from ``sequencer.count[0]`` to ``sequencer.count[15]`` through sixteen half-adder cells in series, about 25 ps each at the slow corner with the 5% derate.

Cause: the asap7 platform maps every adder and incrementer to its half-adder and full-adder cells before ABC sees the logic, so a 16-bit counter becomes a ripple chain that ABC cannot restructure. The flow's repair stops at zero slack, so it left the chain just meeting.

Fix: ``flow/config.mk`` leaves the carry chains to ABC (an empty ``ADDER_MAP_FILE``) and asks the repair for 50 ps of setup margin. In a scratch run with that configuration the slow corner's setup slack after routing was 172 ps, and the cell count fell from 6339 to 6073.

Offset-loop bench without an operating point at ff
--------------------------------------------------

The ``offset_loop`` bench at ff (−20 °C, 0.735 V) finds its first operating point with the loop closed (35.62 mV of correction), but once the integrator is cleared and the circuit reset, the transient's operating point fails gmin and source stepping on the default solver, with singular-matrix warnings at the cleared integrator cells. No time constant or null comes out at ff.

Cause: not found. In scratch runs KLU finds the cleared operating point. A preset of the correction by ``.ic`` in place of the clear failed the same way at tt, with singular-matrix warnings at the cells' clear switches.

Fix: the bench presets the correction by ``.ic`` and adds a 1 TΩ shunt at every node (``.options rshunt=1e12``), as the characterisation's held integrator already did. Both transients then start at tt, ss and ff (``offset_loop`` bench at tt and ss, and the same deck in the ``model`` bench at ff).

Offset-loop bench read the detectors' settling as the loop
----------------------------------------------------------

With the integrator's capacitor doubled, the ``offset_loop`` bench's single transient from a cleared or preset integrator read −267 ns at tt from a step of the reference and 514 ns at tt from a preset, with nulls of 8 and 68 mV of correction. The detectors' held extremes settle from their DC levels for hundreds of bits, and over the bench's two windows after 31.9 ns that settling moved the peak difference as much as the loop did.

Fix: the bench runs the loop twice, preset 40 mV of correction apart, and reads the time constant from the difference of the two runs over the same period (the correction's mean difference over the difference of its drifts), so the detectors' settling, common to both runs, drops out. A stand-in with 3 mV of common creep and a 400 ns loop reads its time constant within 0.2%. The two runs cost about 170 to 200 CPU-seconds against 71 for the single one.

Model's loop time constant against the transistor loop's
--------------------------------------------------------

At ss the model's time constant from its characterised parts was 251 ns and the transistor loop's (``offset_loop`` bench) 136 ns, and at tt 146 ns against 94.5 ns. No row compared them.

Cause: the characterisation measured the integrator's gm with its inputs at the detectors' output level at DC, about 0.30 V at tt, where the cells' tail stack is not in saturation. Under data the detector outputs sit near 0.39 V. Scratch AC runs of the integrator with the 32-fin stacks at tt gave −10.3 µA/V a cell at 0.30 V, −18.8 at 0.40 V and −20.4 at 0.45 V. The transistor loop at tt integrated 0.045 mV/ns for each mV of peak difference against the parts' 0.026, while its lever from correction to peak difference (0.236) was within 12% of the parts' (0.268).

Fix: the characterisation reads each tap's detector output level under data from its detector runs and measures the cells' gm there, one figure a tap, and the model integrates each tap with its own gm. The held drift is read from 0.4 to 1.2 µs, because the larger stacks' inner nodes were still relaxing in the former 10 ns window. The ``model`` bench runs the ``offset_loop`` deck in its own characterisation and prints the model run's time constant against it, with the parts' errors in each half of the loop. In the ``model`` bench (``signoff sim`` at each corner, 64-fin stacks on 0.8 pF) the model run's time constant on tap 1 is 199, 445 and 115 ns at tt, ss and ff against the transistor loop's 189.0, 428.9 and 102.3 ns (+5.3%, +3.8% and +12.5%), and the parts' integrator rate lies within 5% of the transistor loop's.

State: the rate is fixed. The parts' lever from correction to peak difference is still 28%, 36% and 7% high at tt, ss and ff, so the time constant from the parts reads 19%, 23% and 3% short. The correction pair acts on the input stage's outputs, so it moves tap 1's extremes by the stage's gain at the crossing, while the parts take the gain at the data's peaks (16 to 21% low). The characterised detector gain, whose shift is read after 32 bits, is 36 to 63% above the detector's gain between the two loop runs. Neither part was changed, because the detector changes with review R19, and the model run, which the settle-time row judges, agrees within 13%.

Layout fault that stopped the flow
----------------------------------

The first layout fault gave the logic a fixed 24 µm die whose core holds less than half of its cells. In the release run of f0653fc the flow stopped at global placement (utilisation 221%), the flow bench exited with an error, and the sign-off did not count the fault as caught, because no row went from pass to fail on a figure.

Cause: a fault that stops a bench leaves its rows without a value, and the sign-off counts only a figure that crosses its limit.

Fix: the ``flow`` bench floorplans first and prints the core utilisation that the floorplan reports, which a project row holds to the placer's density, and the derate in the constraints that the timer writes at the floorplan. It places and routes no floorplan that fails either figure. The die-too-small fault is aimed at the utilisation row, and the fault that leaves the derate out of the constraints at the derate row. Each was run on a patched copy with ``signoff sim signoff/isspeak.toml flow --corner tt`` on three cores at 4740980. The die-too-small case read 199% utilisation and the derate case a 0% derate, each at the floorplan, in 74 and 71 CPU-seconds, and each failed its row on that figure.

Whole sign-off run with the logic's flow
----------------------------------------

With the logic's flow and its derate fault added, the whole CI run of 33be091 took 65.2 minutes on 8 cores (455 CPU-minutes), against 45.6 minutes (299 CPU-minutes) for ee274cd and the 30-minute aim. The sign-off command starts the flow bench only after the benches that simulate cells, about 20 minutes into the run, where it took 17 minutes and 62 CPU-minutes on 8 threads. The derate fault then runs the whole flow again after every row, so the faults took 17.7 minutes against 11 before.

Cause: the detailed router takes two thirds of the flow's CPU time. Its first two passes leave about 1,400 and 100 violations, mostly end-of-line and spacing on M2, and each pass costs 13 to 18 CPU-minutes for the 7,655 instances.

Attempts: a lower placement density (0.45 against 0.60) changed the router's work little (1,475 against 1,495 violations after the first pass). Taking half of each layer's capacity from the global router, against the platform's quarter, cut the detailed router from 46 to 32 CPU-minutes in scratch runs and is kept. Listing the flow first in the configuration did not make the sign-off start it earlier. The state is listed as ``ci-time``.

The flow bench now routes only a floorplan that can pass (see Layout fault that stopped the flow), so the derate fault no longer runs a second routed flow. The flow bench alone took 36 CPU-minutes on three threads at f5ade88, against 62 on 8 threads in the run of 33be091, and a layout fault about 1.2 CPU-minutes. The bench now runs on at most four threads, and the streamed margin scan halved the logic (3374 routed cells against 6006). The whole CI run of e4d508c took 37.1 minutes and 229 CPU-minutes on 8 cores, with the flow at 17 CPU-minutes, the rows at 26.7 minutes and the faults at 9.2. State: open against the 30-minute aim, and listed as ``ci-time``.

Driver swing read before the pad settled
----------------------------------------

The ``driver`` bench read the receive pad's levels at the end of a 12-bit low run and a 12-bit high run, and gave 196.25 mV at tt. At that point the pad still moved by about 0.6 mV every 100 ps, because the package trace's skin-effect branches (the slowest about 230 ps) had not settled, and the high level sat 0.9 mV below ``vdd``.

Fix: the bench reads the settled levels from two operating points with the data held low and then high through its 50 Ω source, and keeps the transient levels only for the delay thresholds. The ``driver`` bench (``signoff sim``, schematic) now gives 198.13 mV at tt, 185.99 mV at ss and 205.46 mV at ff.

Ladder ends followed the supply
-------------------------------

The reference ladder was a resistor string from ``vdd`` to ``vss``, so every step was ``vdd`` · 140/24500. The ``ladder`` bench (``signoff sim``, schematic) put codes 0 and 15 at −28.48 and +28.47 mV from the centre (the mean of codes 7 and 8) at ss and at ±31.50 mV at ff, against −30 and +30 mV within 1 mV, with steps of 3.79 mV and 4.20 mV. Holding both ends within 1 mV needs the step within 3.3% at every corner, and the supply alone moves it by 5%.

Cause: a step in proportion to ``vdd``. A step set by a current mirrored from the bias block would spread further, because that current is (``vdd`` − Vgs)/R. Scratch operating points of the bias block give I·R of 0.303, 0.272 and 0.336 V at tt, ss and ff, −10% and +11%. NMOS sinks from the bias block cannot hold the centre on 6/7 ``vdd`` either, because they can only add a positive share of Vgs to a tap's level, while tap 0 must sit a fixed 30 mV below 6/7 ``vdd``.

Attempts, each the ``ladder`` bench at ss and ff on the schematic:

1. Both ends held by a diode threshold in place of the supply. Tap 15 is a 1 : 6 divider between ``vdd`` and an 8-fin NMOS diode to ``vss``, tap 0 a 1 : 6 divider between a 4-fin NMOS diode hung from ``vdd`` and ``vss``. Both ends then follow 6/7 ``vdd``, and the string's current follows the two Vgs, which move little over the locked corners because slow transistors are paired with heat and fast ones with cold. The step moved by −2.1% at ss and +1.3% at ff. The four true-code buffers were dropped, so the cell holds 154 devices against 160. Codes 0 and 15 sat at −29.38 and +29.37 mV at ss and ±30.40 mV at ff, with steps of 3.91 to 3.92 and 4.05 mV and the centre 0.09 and 0.22 mV from 6/7 ``vdd``. The settling time fell from 7.88 to 5.73 ns at ss and from 4.43 to 2.90 ns at ff, but the kickback ripple rose from 0.92 to 0.96 mV at ss and from 1.89 to 1.95 mV at ff (1.39 to 1.45 mV at tt). At tt the ripple's waveform was unchanged within about 0.1 mV, except that ``vref`` drifted toward its loaded level sooner through the lower source resistance, which widened the window's peak to peak.
2. The same string with the decoupling capacitor raised from 0.6 to 0.7 pF, which the lower source resistance allows. Codes 0 and 15 sit at −29.38 and +29.37 mV at ss and ±30.40 mV at ff, the ripple is 0.81 and 1.67 mV (1.23 mV at tt) and the settling time 6.63 and 3.35 ns (4.66 ns at tt). This design is kept.

State: met at tt, ss and ff. The output resistance at ``vref``, switch included, is 2.0 to 3.8 kΩ at tt against 3.5 to 5.2 kΩ before (scratch AC runs at codes 0, 7, 8 and 15), and the ladder draws 85 µW at tt against 20 µW. The diodes' thresholds now set the span, so their mismatch moves the ladder. In scratch operating points at tt, one sigma on the upper diode (14 mV for its 4 fins) moved the ends by 0.52 mV and the centre by 0.92 mV, and one sigma on the lower diode (9.9 mV for its 8 fins) moved the centre by 0.96 mV. The offset loop removes a centre error as an input offset, and no ladder row carries mismatch samples. At the crossings outside CI the ends miss with fast transistors at 105 °C and 0.665 V (−28.25 and +28.23 mV, steps of 3.76 mV) and with fast transistors, cold and resistors 15% high (code 0 at −28.96 mV), because both diode thresholds fall there together (``make crossed`` on the cells of f64a9d4). No attempt has been made on it.

Bias current fell at the slow corner
------------------------------------

The first bias block set its reference current as (``vdd`` − Vgs)/R through a 2-fin diode at 10 µA a fin. At ss the supply is 35 mV lower and the diode's Vgs 27 mV higher, so I·R of a resistor-loaded stage fell to 0.89 of its tt value and rose to 1.12 at ff (scratch operating points of the bias block with a 10-fin tail into 1 kΩ).

Attempt: the resistor fed a 24-fin diode at about 0.2 µA a fin, whose Vgs falls with temperature about as fast as the slow corner raises it, and a PMOS mirror copied four times that current into the 2-fin output diode. The same operating points gave 0.98 of the tt value at ss and 1.09 at ff, and the block drew 29.6 µA at tt against 20.2 µA. A first version with 50 fF on the reference node let ``nbias`` sag through the first nanosecond of a transient started with ``uic`` (2.89 ps of duty error in a scratch ``clock_path`` run at tt), and without it the bench read 0.669 ps.

The copy of the reference current runs in weak inversion, so the stated threshold mismatch spread a 10-fin tail's current by 42% (sigma, twenty seeded operating points at tt) against 12% for the 2-fin diode at 10 µA a fin. In the ``clock_mismatch`` bench at tt (``signoff sim`` on the cells of 98b6e71) ``nbias`` ranged from 0.338 to 0.434 V over the ten seeds, and the worst half-period errors rose to 3.39 ps on clk and 4.23 ps on clkb against 1.51 and 1.62 ps. A copy with 480-fin diodes spread 12% but held I·R only to 0.92 at ss, and the offset bench's operating point failed at the reference node for seed 9. The input stage's gain at ss was 1.71 with the new bias against 1.69, because its main tail sits near triode at 0.665 V and no bias can then set its current there.

State: open. The resistor-referenced bias with its 2-fin diode is kept, and the input stage's gain at ss stays listed as ``input-stage-gain``.

la_stage 1 loaded the input stage
---------------------------------

With la_stage 1's pair raised from 88 to 704 fins for matching (1.5 mA tail, 200 Ω loads) and the input stage unchanged, the ``amplifier`` bench at tt gave a bandwidth of 6.6 GHz for the input stage against 13.6 GHz, and 6.0 GHz for the chain against 8.2 GHz (scratch runs). A 352-fin pair gave 9.3 to 9.4 GHz for the input stage.

Cause: la_stage 1's input capacitance, most of it the pair's gate-drain capacitance multiplied by the stage's gain, sits on the input stage's outputs.

Fix: the input stage is 2.5 times its first size (92 Ω loads, 3.9 mA main tail, 480-fin pair, correction pair and tails alike), so its voltages and its linearity are unchanged. The ``amplifier`` bench at tt gives 13.4 GHz for the input stage and 8.6 GHz for the chain (2.0 times its earlier size gave 11.0 and 8.0 GHz). The data chain draws 5.99 mW at tt against 2.79 mW, and the clock receiver's quarter-scale chain 1.50 mW against 0.70 mW.

Integrator cell with shorter input stacks
-----------------------------------------

Every device of a lane transient is evaluated at every 1 ps step, and the nine integrator cells held 666 of the lane's 1755 devices with 57 inner stack nodes a cell. The first cut made the input pair a stack of four 128-fin devices in place of eight 64-fin devices, the same gate area and so the same matching. The ``hold_droop`` bench at ss (``signoff sim``, schematic) gave a hold limit of 7.18 µs against 22.5 µs for the unchanged cell, and the row ``hold_limit`` (at least 10 µs) failed.

Cause: while the loop is held, the tail foot is off and the tail node floats, so the two input stacks, whose gates still sit at the detectors' levels, conduct between ``out_p`` and ``out_n``. The shorter stack has four times the width over length, and the drift at the pad rose from 0.044 to 0.139 mV/µs. A stack of unequal devices with the same width over length and gate area matches worse, because its narrow devices carry most of its offset.

Fix: the input pair keeps its eight-high stacks. The loads became four-high stacks of 128 fins with a four-high diode, which left the hold limit at 22.3 µs. Two-high loads of 256 fins gave 10.4 µs, too close to the row, so they were dropped. The common-mode tail became eight-high, like the main tail, with the diode at the loads' size, so the loads still carry half the main tail's current. The cell has 54 devices and 37 inner stack nodes. The ``hold_droop`` bench at ss gives 22.4 µs, and the ``offset_loop`` bench at ss gives a loop time constant of 233 ns against 236 ns and a null under data of 23.06 mV against 23.37 mV (``signoff sim``, schematic).
