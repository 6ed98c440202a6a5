isspeak data slice
==================

isspeak is one data slice of a 16 Gb/s single-ended, low-swing die-to-die link in the ASAP7 FinFET kit: a data lane and a half-rate 8 GHz forwarded clock over an organic package. The transmitter is a 50 Ω source-series-terminated driver that swings about 200 mV at the receive pad, which is terminated with 50 Ω to ``vdd``. The receiver compares the pad with a reference at 6/7 of ``vdd`` in a pseudo-differential input stage, amplifies the difference in three resistor-loaded limiting stages and samples it with two StrongARM latches, one on each edge of the forwarded clock.

The receiver cancels its own offset with a peak-detector loop. A switched-current peak detector at each of the four taps reports the peaks of both sides of its stage's output, and a gm-C integrator of eight binary-grouped unit cells drives a correction pair in the input stage from the selected tap. The forwarded clock passes a quarter-scale replica of the data chain, so its delay follows the data path, then a 16-code delay line, a CML-to-CMOS converter and a matched buffer. A second loop holds the clock's duty cycle.

Every figure in this datasheet comes from the transistor schematics in ngspice with the kit's BSIM-CMG models, and the run that made it is named beside it. No layout has been drawn, so no figure is from an extracted netlist. The real-number model is not built yet, so no figure is from the model.

Operating conditions
--------------------

=========== ========= ====== ========== ========== ===========
Corner      Process   vdd    Temp.      Resistors  Capacitors
=========== ========= ====== ========== ========== ===========
tt          typical   0.70 V 25 °C      nominal    nominal
ss          slow      0.665 V 105 °C    +15%       +10%
ff          fast      0.735 V −20 °C    −15%       −10%
=========== ========= ====== ========== ========== ===========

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

The lane bench drives 127 PRBS7 bits after 32 warm-up bits through the package channel with both aggressors switching (PRBS9 from two seeds, in step with the victim), and compares the sampled bits with those sent. It runs at tap 1, delay code 8 and ladder code 8, because the training logic is not built yet, and it starts the data integrator from the loop's own operating point with the loop closed throughout. Eye figures are read on the differential sampler input at the best phase. ngspice's devices are silent in a transient, so these runs show no low error rate and no noise margin.

Figures from the ``lane`` bench of a whole sign-off run (``signoff run signoff/isspeak.toml``), schematic:

=========================================== ================ ======= ======= =======
Figure                                      Limit            tt      ss      ff
=========================================== ================ ======= ======= =======
bit errors in 127 bits                      0                0       30      0
eye height at the sampler input             ≥ 80 mV at ss    608 mV  413 mV  659 mV
eye width at the sampler input              ≥ 0.5 UI at ss   0.83 UI 0.77 UI 0.85 UI
eye height at tap 1                                          220 mV  144 mV  286 mV
energy, driver through samplers (pJ/bit)    ≤ 1.0 at tt      0.53    0.39    0.72
eye closed by the aggressors at tap 1       ≤ 25% (stretch)  12.3%   19.9%   6.0%
clock edge against the eye centre                            −0.01 UI −0.47 UI −0.35 UI
=========================================== ================ ======= ======= =======

At ss the fixed delay code 8 places the sampling instant 0.47 UI from the eye's centre, at its edge, and 30 bits are wrong. The clock path gains 27 ps of delay from tt to ss (``clock_path`` bench, pad to clock pin at code 0), while the data path gains less. The training logic's margin scan is what sets the code at each corner, and until it exists the every-corner PRBS row stays open. At ff the clock arrives 0.35 UI early at code 8 and no code of the line reaches the eye's centre (see Training).

.. image:: plots/eye_tt.png

Energy counts every supply of the victim's data and clock paths: the victim's driver and its termination current, the data receiver with its bias and ladder, the clock transmitter, the clock receiver with the delay line and buffers, and both samplers. The aggressors' supplies are not counted.

Doubled wire loads
------------------

With every wire load doubled at ss, the ``lane`` bench of the same sign-off run gave a 397 mV, 0.77 UI eye at the sampler input (413 mV and 0.77 UI with single loads), 20.1% closure at tap 1 and no wrong bits, because the doubled loads happened to move the clock edge to 0.25 UI before the eye's centre. How the residual offset moves needs the offset bench, which is not built yet.

Transmitter and channel
-----------------------

The driver is a three-stage inverter pre-driver into six segments of 300 Ω (a 100 Ω transistor and a 200 Ω resistor), 50 Ω together. A one pulls all six up, and a zero pulls four down.

===================================== ========= ==================================================
Figure                                tt        Run
===================================== ========= ==================================================
swing at the receive pad after trace  196 mV    ``driver`` bench, ``signoff sim`` at tt
rise / fall at the transmit pad       15.5 / 17.5 ps  same run
driver power, balanced data           0.71 mW   same run
termination power, balanced data      1.22 mW   same run
victim loss at 8 GHz, pads excluded   5.25 dB   ``model`` bench, ngspice AC (limit 5.0 to 5.5 dB)
===================================== ========= ==================================================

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

The ladder sets ``vref`` at 6/7 ``vdd`` + (4·code − 30) mV: −30.0, −2.0, +2.0 and +30.0 mV at codes 0, 7, 8 and 15 at tt, with 1.4 mV of kickback ripple from the input stage and 20 µW (``ladder`` bench, ``signoff sim`` at tt).

Clock path
----------

=========================================== ======= ======= ======= =====================================
Figure                                      tt      ss      ff      Run
=========================================== ======= ======= ======= =====================================
delay line range over 15 steps              47.6 ps 57.9 ps 37.2 ps ``delay_line`` bench, whole sign-off run
largest step                                4.0 ps  5.4 ps  3.0 ps  same run
duty error of clk with the duty loop closed 0.65 ps 0.62 ps 0.59 ps ``clock_path`` bench, whole sign-off run
duty error of clkb                          0.65 ps 0.62 ps 0.59 ps same run
StrongARM resolve time at ±10 mV            13.3 ps                 ``strongarm`` bench, ``signoff sim`` at tt
=========================================== ======= ======= ======= =====================================

The line is six equal limiting stages and an output buffer, and each code bit switches a capacitor on both outputs of every stage. The clock path draws 1.21 mW at tt from pad to clock pins (``clock_path`` bench). It is monotonic at every corner. The clock_path bench presets the duty integrator and searches for its rest point instead of settling it from clear, and it runs without mismatch seeds.

Training
--------

The training logic is not built yet. When it is, it runs these steps, each wait bounded by a time-out, and flags a failure instead of hanging:

1. Clear the integrator, close the loop on tap 1 and wait for it to settle.
2. Read sat[4:1] with the loop running, move to the last unsaturated tap, wait and read again.
3. Centre the sampling phase with the margin scan over the phase code and the TX launch offset together, holding the loop for one offset point at a time and re-acquiring between points.
4. Re-acquire, then capture the tap, phase code, TX launch offset, ladder code and integrator value.

Two rules come from simulations of the slice. At ff the eye centre lies about 5 ps past delay code 15 (``lane`` bench at ff), so the TX launch offset of the forwarded clock must be selectable in coarse steps of about 12 ps and trained with the phase code. A line held at ``vdd`` pulls the loop away from its null, because only one side's peak is refreshed: the ``idle_line`` bench at tt shows the correction falling from its null at 0.7 mV/ns. The logic must therefore hold the loop after a few words without transitions and refresh a long hold with PRBS words before data resumes.

Known limits
------------

The open rows and the parts not built yet are listed in ``signoff/pending``. The main ones are the training logic, the real-number model with its budget, the offset bench with its mismatch run, the trained sampling phase (which the every-corner PRBS row needs at ss) and the eye centre at ff, which lies past the last delay code. Each design failure met so far is described in ``doc/failures.rst``.
