Design review
=============

The plan of the slice was reviewed before any design work by reviewers who had no part in it and had only the requirements and the plan. They worked concrete cases through it by hand and reported the faults they could show. A second reading of the plan and the requirements added cases S1 and S2. After the first transistor lane, its waveforms at tt, ss and ff were read and the plan was revised, and a reviewer with no part in the revision worked cases through the changed parts by hand (findings R12 to R16, which replace the fixes of S1 and S2). Each finding below is kept with its failing case, its severity, the fix that the design carries, and the test or run that covers it. "Built" means the test or run exists in this repository and runs in CI; "not yet built" means it is listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A full swing selects tap 1, so la_stage 1 to 3 and both samplers sit outside the loop. With pairs sized for bandwidth alone (about 8 fins, σ = 13.5 mV) the residual offset at the pad reaches σ = 8 mV against the 5 mV limit. The lever of the input stage at the 100 mV peak is its incremental gain of about 1.6, not its small-signal gain of 2.
     - high
     - The residual is written at the sampler input with every stage after the tap. The la_stages and samplers are sized for matching (360, 185, 90 and 25 fins) with current raised to keep bandwidth. The offset bench reports the worst of a full-swing input (tap 1) and a small one (tap 4).
     - Offset bench at every corner, both inputs, ten seeds (``offset``, rows ``residual_offset``, ``mismatch_samples`` and ``mismatch_sigma``).
     - built; the residual offset misses 5 mV (see the README's results) and is listed, with three attempts in the design failures
   * - R2
     - The clock path's delay that the data path lacks (cml_to_cmos, clock_buffer, delay line at code 0, the sampler's instant) is 65 to 90 ps. A model without it puts the trained phase code outside the transistor eye.
     - high
     - The model takes the data path's pad-to-sampler delay and the clock path's pad-to-instant delay at each code and corner. The lane prints how far the trained instant sits from the transistor eye's centre.
     - Row ``sampling_offset`` of the lane bench at every corner.
     - built
   * - R3
     - One replica could not judge detectors whose followers differ in Vgs by about 80 mV, while tap 1's decision window is 35 mV. Either every sat bit sets or none does.
     - high
     - Each peak_detector carries a replica follower at its own current density (``peak_ref``). The sat_comparator judges the mean of the two peaks against it.
     - ``saturation`` bench: sat[1] = 0 and sat[2] = 1 at the nominal input.
     - built
   * - R4
     - At ff the pad swing of 105 mV, 15 mV of crosstalk and an uncorrected 30 mV offset add to 150 mV. A ±130 mV input stage saturates every tap and training fails on a part that the loop could correct.
     - high
     - Training closes the loop on tap 1 before it judges saturation. The input stage swings 0.4 V a side with degeneration and is linear to ±150 mV.
     - ``input_linearity`` bench; the logic bench case with a 30 mV offset at the fast corner's swing.
     - built; linear to ±150 mV at tt and ss with the 960-fin pair, open at ff (7.69%, listed)
   * - R5
     - Fifteen steps of 3 ps give 45 ps, short of the 47 ps needed at tt. The R·C spread leaves 34 ps at ff. One RC stage cannot delay an 8 GHz clock by a quarter period.
     - high
     - The line is two or three switched-load stages with limiting buffers, 3.13 ps a step at tt. The model checks the eye centre's code at every corner.
     - ``delay_line`` bench over all 16 codes (monotonic, step, range); the model's centre code at every corner (logic bench, phase codes 3 to 13).
     - built
   * - R6
     - A held integrator drifts by about 30 mV per ms for each nA of leakage at 105 °C, so a scan row held for 1 ms can cross the whole correction range. The ladder has no zero code.
     - medium
     - The scan holds the loop one point at a time and re-acquires between points. The integrator has a clear switch. Scan offsets are stated relative to the acquired null.
     - Integrator hold-droop bench at ss (``hold_droop``, project row ``hold_limit``, at least 10 µs); logic bench case that holds through a whole row.
     - built; at a crossed corner outside CI (ff at 105 °C and 0.665 V) the hold limit is 12.5 µs with the present integrator cell (``hold_droop`` with ``--at``), above the logic's 10 µs, and 10.1 µs with ss transistors and the passives 15% and 10% low (``make crossed``)
   * - R7
     - Read at the sampler input, where la_stage 3 is fully switched, quiet and switching eyes both show about 600 mV, so aggressor closure reads 0% and a wrong model still agrees.
     - medium
     - Closure and a second model comparison are read at tap 1, where the chain is linear.
     - Rows ``aggressor_closure`` and ``model_agreement_tap1``.
     - built
   * - R8
     - Settling a 200 ns loop from 10 mV to 0.1 mV takes 14,700 bit times a seed, over 12 CPU-hours a mismatch run.
     - high
     - The offset bench finds each seed's equilibrium by search. The doubled-wire offset row runs at ss only. Circuit faults aim at the model bench.
     - Whole CI under 30 minutes, with the offset bench's CPU time printed.
     - built; each seed's equilibrium is found by search under data, the bench prints ``cpu_s`` (about 20 CPU-minutes a corner, listed against 15)
   * - R9
     - Reused la_stages in the clock path give 6.6 mV σ at the pad, 5 to 6 ps of duty error on each edge with no loop to trim it.
     - high
     - The clock receiver is a quarter-scale replica of the data chain with its own duty loop (duty_sense, integrator, the clock input stage's correction pair).
     - ``clock_path`` bench: duty error of clk and clkb with the duty loop closed, every corner; ``clock_mismatch`` bench over ten mismatch seeds (rows ``duty_clk_mismatch`` and ``duty_clkb_mismatch``).
     - built; with mismatch the duty error misses 1 ps at every corner, because the loop does not correct an error common to both clocks, and is listed
   * - R10
     - cml_to_cmos offset after the delay line's slowed edge becomes duty error, and sizing it for 2 ps fights the delay line's range.
     - high
     - A limiting buffer follows each delay stage, and cml_to_cmos sits inside the duty loop.
     - The same ``clock_path`` and ``clock_mismatch`` benches.
     - built; missed with mismatch as R9
   * - R11
     - In-step aggressors put ±15 mV on the victim's crossings, 8.6 to 11 ps of jitter. la_stage 1 with its detector load reaches 13 to 15 GHz. The eye width at ss comes out at 0.47 to 0.51 UI.
     - high
     - Coupling budgeted at 10% from a stated stripline geometry, crosstalk jitter at 7 ps, every stage held at 25 GHz with its real loads.
     - Row ``eye_width`` of the lane at ss, and the lane's eye plot.
     - built
   * - S1
     - At ff the clock path's unmatched delay falls by about 16 ps while the delay line's range shrinks to about 36 ps, so the eye centre needs code 16.5. A margin scan that sees only codes 9 to 15 centres at code 12, 0.17 UI early against the 0.15 UI limit.
     - high
     - A TX launch offset selectable in coarse steps of about 12 ps, trained together with the phase code. The code range is recomputed with each corner's own step and delay.
     - ``lane`` bench at ff, whose clock edge lands 0.36 UI before the eye centre at code 8.
     - replaced by R13
   * - S2
     - Idle or constant data (0xFFFF words for 1 µs, or the line held at vdd) refreshes only one peak. The loop reads the growing peak difference as offset and drives the corrector to its 40 mV limit, so isolated bits are lost for about 50 ns when data resumes.
     - high
     - The logic holds the loop after a few words without transitions and refreshes a long hold with PRBS words.
     - ``idle_line`` bench (the loop leaves its null at 0.73 mV/ns with the line at ``vdd``).
     - replaced by R15
   * - R12
     - The lane started the integrator at its DC null, not at the loop's equilibrium under data, and its 10 ns window cannot settle a 251 ns loop. The tap-1 eye's extremes sat +3 mV (tt), +18 mV (ss) and −19 mV (ff) off centre with no mismatch. The input stage's sides swing 108 and 184 mV at ss, so the detectors balance differently under data than at DC.
     - high
     - The lane presets the data integrator from the model's equilibrium under data and prints the preset's distance from equilibrium. The model takes the input stage's two sides as a measured table.
     - ``lane`` bench: ``preset_distance_data_mv`` (project row ``preset_distance``, at most 2 mV, every corner); rows ``model_agreement_tap1`` and ``residual_offset``.
     - built; the preset's distance is 0.015 mV at tt, 0.097 mV at ss and 0.017 mV at ff (whole sign-off run of ee274cd), within the project's 2 mV
   * - R13
     - The clock-to-data skew moves 0.88 UI over corners, more than a 0.75 UI line spans. At delay code 8 the clock samples 0.53 UI late at ss and 0.35 UI early at ff, so no code serves both.
     - high
     - ``tx_launch``, a four-tap CMOS delay of about 0.25 UI a tap in every transmitter (code 0 in the data transmitters), trained with the phase code and the bit order. Its selector is a two-level transmission-gate tree (46 devices instead of 66), whose every inner node sits on a tap through an on switch.
     - ``tx_launch`` bench at every corner and at ss and −20 °C (project rows ``launch_*`` and ``launch_*_ss_cold``); the model's centre code at every corner (logic bench); rows ``prbs`` and ``sampling_offset`` at every corner.
     - built; the lane carries PRBS7 with no error at tt, ss and ff at the trained codes
   * - R14
     - Ten seeds and two inputs make twenty equilibrium searches a corner, 25 CPU-minutes, and a fault on the offset row would rerun it at three corners. CI would take 40 minutes or more.
     - high
     - The offset bench presets the detectors' hold nodes too, finds the flip level at DC with the loop held, and is timed on one seed at ss first. Circuit faults aim at the model bench and a short block bench.
     - Whole CI within 30 minutes on 8 cores, with the offset bench's CPU time printed.
     - open; circuit faults aimed at the model and saturation benches, the offset bench timed on one seed at ss and then on ten, printing its CPU time (1341 to 1468 s a corner in the whole run of 33be091); with the logic's flow and its derate fault in it, that whole CI run took 65.2 minutes on 8 cores, so the 30-minute aim is missed and listed
   * - R15
     - Holding the loop only after four idle words is late, and gaps of one to three words never trigger it. Three idle words in every four leave the loop tens of mV from its null.
     - medium
     - The integrator is gated word by word: held from the first received word that lacks a one or a zero, released after the detectors' refresh time of words with both. A hold longer than the leakage allows raises a re-acquire request.
     - Logic bench cases: idle for 1 µs then data, repeated gaps of one to three words, a long hold that raises the request.
     - replaced by R25's ``activity_hold``; the repeated gaps of one to three words stay within 0.5 mV (``logic`` bench)
   * - R16
     - The lane preset the data integrator but started the duty loop's integrator at zero correction. A 20 mV correction error moves clk and clkb by several ps in opposite directions, and at ss with doubled wires it stopped the clock at code 15.
     - medium
     - The lane presets the duty integrator and the duty trim integrator from their settled values and prints the duty integrator's drift over the window.
     - ``lane`` bench: ``preset_distance_duty_mv``; row ``sampling_offset`` at every corner; the lane at ss with doubled wires.
     - built; the lane at ss with doubled wires runs at its trained code, and delay code 15 there has not been run again since the preset (listed)

Findings of the second revision
-------------------------------

The whole sign-off run of b833f95 was read as a review package: the netlists of the loop and clock cells, the offset bench's sweeps, flip levels and device draws seed by seed at every corner, the logic and its bench, and the run's process accounting. Cases were worked by hand and with short single-threaded ngspice runs at ss on copies of the decks, and the plan was revised (findings R17 to R31). A reader with no part in that revision then worked cases through the changed parts by hand (R32 to R36). R25's fix replaces R15's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R17
     - The offset bench's per-seed search overstated the worst seeds, because each seed warmed up for 12 bits from the presets of the runs without mismatch and the detector answered only 0.24 to 0.92 of each step. Seed 6 at ss on the full input read +11.29 mV, where a four-period warm-up gives +5.40 mV.
     - high
     - Each seed and input runs one transient that warms up four PRBS5 periods once, then moves the held correction between one-period windows with ``alter`` and ``resume``, so every window starts from the state that the last one left. Tap 1 refreshes for four periods and tap 4 for three before each window, each secant's slope stays within 0.67 to 1.5 times the slope before it, and the search ends on two windows in a row within 0.1 mV of the target. A search that ends farther, or whose slope changes sign over a resolved move, is refused and fails the bench.
     - ``offset`` bench at tt, ss and ff (scratch runs of the bench script, and the whole CI run); unit tests of the acceptance on synthetic searches (unbracketed, sign change, lagging window, garbled values).
     - built
   * - R18
     - At ff the small input's equilibrium without mismatch was never bracketed, so every small-input seed at ff started about 35 mV of correction from its equilibrium.
     - high
     - The small input's search without mismatch starts from the tap-4 DC null nearest zero correction, from a DC sweep of the held correction with the pad at its mid-level. The bench prints ``systematic_offset_mv``, the residual of the runs without mismatch, beside the worst case.
     - ``offset`` bench at tt, ss and ff; unit tests of the null's reader.
     - built
   * - R19
     - The detector's lever under the channel's data is 0.74, 0.50 and 0.86 at tt, ss and ff against the 1.6 assumed, because each output sums a side's peak and valley with weights of a quarter, and its 16-fin steering pairs set most of its offset.
     - high
     - Each detector output is its own side's (peak + valley)/2 behind 250 kΩ, and the saturation mean has its own 1 MΩ network into ``sat_comparator``. Tap 1 has 1280-fin followers and 256-fin steering pairs. Taps 2 to 4 have 128-fin followers and 32-fin steering pairs, because larger devices there let the held nodes rise faster than 1 mV/ns.
     - ``saturation`` bench at tt, ss and ff (sat[1] = 0, sat[2] = 1); ``offset`` bench lever from pad to detector difference on tap 1: 0.97 at ss and 1.80 at ff against 0.50 and 0.86 before.
     - built; tap 4's steering pairs are 32 fins, not 256
   * - R20
     - On tap 4 a single integrator cell's offset exceeds what the tap-4 detector answers at the small input. Seed 6 at ss ended 8.3 mV of detector difference from its target with a slope of −0.245.
     - high
     - The integrator's unit pairs are 64-fin stacks on 0.8 pF a side, and the tap multiplexer enables 8, 6, 5 and 4 cells at taps 1 to 4. The ``model`` bench prints the settle time on tap 4 at the small input.
     - ``hold_droop`` at ss (21.9 µs); ``model`` bench settle time on tap 4 (row ``settle_time_tap4``); ``offset`` bench, small input, every corner.
     - built
   * - R21
     - la_stage 1 (88 fins) and the samplers are the largest terms outside the loop on tap 1. Seed 7 at ss put +6.0 mV at the pad through la_stage 1 alone, and the samplers read up to −35.1 mV at ff.
     - high
     - la_stage 1 has a 704-fin pair at 1.5 mA with 200 Ω loads, la_stage 2 a 176-fin pair at 0.9 mA with 333 Ω, and the input stage is 2.5 times its first size to drive la_stage 1. Every StrongARM device is doubled. A bias that held I·R at ss through a weak-inversion copy spread the tails' current by 42% under mismatch and was not kept.
     - ``offset`` bench; ``amplifier`` and ``input_linearity`` benches at every corner; lane eye rows at ss and energy at tt in the whole CI run.
     - built; the input stage's gain (1.54 at ss with the wider pair) and its linearity at ff stay open
   * - R22
     - Nothing compares the model's loop dynamics with the transistors'. At ss the model's time constant is 251 ns and the transistor loop's 136 ns.
     - medium
     - The characterisation measures the integrator's gm at each tap's detector level under data. The ``model`` bench runs the ``offset_loop`` deck twice, preset 40 mV of correction apart, and prints ``loop_tau_error_pct``, the model run's time constant on the trained tap against the transistor loop's.
     - Project row ``loop_tau_agreement`` within ±20% at tt, ss and ff (``model`` bench).
     - built
   * - R23
     - A dead lane trained. The self-synchronising PRBS checker predicts a constant stream without error (0 ⊕ 0 ⊕ 0 = 0), so with ``rx_word`` held at 0x0000 it locked, every scan point passed and training ended trained. The bench's beyond-reach case used a positive offset only, whose all-ones words the checker did reject.
     - high
     - The checker counts a word of all zeros or all ones as an error. On the tap that training keeps, after its settle, more than half constant words in a window of 32 fail training with reason 4 (no signal). A scan point qualifies only if it passes at ladder code 8 and reaches the minimum opening.
     - ``logic`` bench: a line stuck at zero, a line stuck at one, offsets beyond reach of either sign (project rows ``logic_loss_of_signal`` and ``logic_loss_of_signal_cases``) and offsets that rail the correction of either sign (``logic_offset_rail``); unit tests of the checker and of dead lines on the training stub.
     - built; every such case is flagged and none trains (``signoff sim`` of the logic bench at the merged logic)
   * - R24
     - The re-acquire request dropped four words after the hold released, so a long hold was never followed by a settled loop, and a second long idle left 1.54 mV at the pad.
     - high
     - The request stays raised until ``resettle_words`` (800, 3.2 τ at tap 1 at ss) busy words in a row pass with no hold, and any idle word restarts the count.
     - ``logic`` bench case ``reacquire_ss``: two holds past the limit back to back, the correction within 1 mV of its null before the holds when each request drops (project row ``logic_reacquire``); a reference model of hold and request in the unit tests.
     - built; −0.14 and +0.05 mV from the null at the two drops
   * - R25
     - A hold decided on received words acts three to four words late, and an idle that straddles a word boundary is never held. Gaps of one to three idle words moved the correction 11.1 mV at the pad against 1 mV.
     - high
     - ``activity_hold``, 17 transistors on the samplers' decisions: an idle timer (265 kΩ on a 32-fin MOS gate) recharged while ``q_even`` and ``q_odd`` differ, and a release timer (650 kΩ on a 40-fin gate), ORed with the logic's hold at ``tap_mux``. ``run_hold`` reaches the logic through a synchronizer as status bit 9 and also sets the word-level hold. The model holds its own loop on its decided bits at the characterised latency and release.
     - ``activity_hold`` bench at tt, ss and ff and with doubled wires at ss and ff (project rows ``activity_latency_min``, ``activity_latency_max``, ``activity_release_min``, ``activity_release_max``, ``activity_held_fraction``, ``activity_disabled``); ``logic`` bench gap cases of 6 to 48 bits at drawn bit positions and of whole idle words at tt, ss and ff (rows ``logic_activity_gaps``, ``logic_activity_gap_cases``, ``logic_bench``); lane row ``run_hold_fraction``; model tests on synthetic bits.
     - built; latency 9.5 to 9.7 UI and release 1.47 to 1.56 ns at tt, ss and ff (``activity_hold`` bench)
   * - R26
     - The bit order could not be observed, because the model's deserializer gave the same instants for both orders, and the word boundary was never trained.
     - medium
     - The bit-order axis is gone. ``word_align`` finds the slip (0 to 15 bits) on a framing word, training captures it on ``slip[3:0]``, the model's deserializer is bit-exact to it, and the lane pairs its samplers from its parity.
     - ``logic`` bench cases at planted slips of 0, 1 and 15 at latencies of 0 and 8 words (project rows ``logic_slip`` and ``logic_slip_cases``); unit tests of the pairing; the lane at tt at the trained slip.
     - built; every planted slip found with no wrong bit, and the lane at tt carried 127 bits with no error at slip 14 (``signoff sim`` of the lane on the scan's branch)
   * - R27
     - The scan stored a 640-flip-flop map and judged each point against half the global best, which accepts an eye a few mV tall. About 1.9k of the routed logic's 6073 cells served the map.
     - medium
     - The scan streams. It steps the 16 ladder codes at each of the 64 points, holds the loop one code at a time, and keeps only the current and the best run of points that pass at code 8 and reach ``min_opening``. One point's count stays readable for debug.
     - ``logic`` bench case ``small_eye_tt`` (project row ``logic_small_eye``); ``scan_ss``; unit tests of the minimum opening; the flow bench prints the routed logic's cell count.
     - built; synthesis fell from 6073 to 2722 cells (the flow's synthesis on the scan's branch)
   * - R28
     - The reset test looked only for unknown outputs, so a wrong reset value passed, reset was never asserted mid-scan, and ``rst_n``'s release was not synchronised.
     - medium
     - ``rst_n`` asserts asynchronously and is released through a two-flip-flop synchronizer. The reset bench reads the datasheet's reset table and checks every output against it at power-on and in the middle of a margin scan, and then trains again.
     - ``reset`` bench: ``wrong_reset_values`` and ``retraining_failures`` (project rows ``reset_values`` and ``reset_retraining``) beside the locked rows; unit tests of the table reader with a wrong value caught in a copy.
     - built
   * - R29
     - The duty loop nulls only the difference of the two clocks' mean levels. Seed 3 at ss leaves an error common to both high times of 1.83 ps, and at ff the preset search stops 1.42 mV from its target with no figure.
     - high
     - A second sense in ``duty_sense`` compares the mean of clk and clkb (100 kΩ each onto 20 fF) with a 0.4957·vdd divider, and a second ``integrator_cell``, always enabled and never cleared, trims pull-downs beside both of ``cml_to_cmos``'s inverters. The mismatch bench searches both integrators with a two-dimensional secant. A complement sense with a spacing latch was tried twice, read worse and was taken out.
     - ``clock_mismatch`` bench at tt, ss and ff.
     - built, open: met at tt and ff, missed at ss (listed, three recorded attempts)
   * - R30
     - The CPU budget under-counted the run by half, and the faults ran in two serial chains: the derate fault reran a 61 CPU-minute flow, and the die-too-small fault stopped the flow with no figure, so it was a listed miss.
     - high
     - The ladders are PMOS switch trees (40 devices instead of 154) and ``tx_launch``'s selector a transmission-gate tree (46 instead of 66). ``integrator_cell`` has 54 devices instead of 74 at the same gate area. Each bench keeps one ngspice run and adds a second only while the load average shows an idle core. The integrator fault is aimed at the closed transistor loop's time constant at ss (``offset_loop``, row ``loop_tau_tap1``), one short run instead of three model runs. The flow floorplans first and routes only a floorplan that can pass.
     - ``flow`` bench (project row ``core_utilisation``); faults ``flow_derate_left_out``, ``flow_die_too_small`` and ``integrator_cap_too_large`` (row ``loop_tau_tap1``); whole CI time and CPU in the README.
     - built; the whole CI run of 1a2ab04 took 51.3 minutes and 279.6 CPU-minutes on 8 cores (376.5 CPU-minutes for 6556dc3), the faults 2.9 minutes; the 30-minute aim and the 45-minute bound are listed as ``ci-time``
   * - R31
     - Numbers that the specification states for blocks had benches that CI never ran: the driver's 200 mV swing and the ladder's 4 mV steps over ±30 mV were held by no row.
     - medium
     - Rows for the driver's settled swing at the terminated pad (180 to 220 mV), every ladder step (3.5 to 4.5 mV) and the ladder's end codes (within 1 mV of ∓30 mV from its centre), at every corner. The ladder's ends are now held by two diode thresholds, because a plain string's step followed the supply by 5%.
     - ``driver`` and ``ladder`` benches at tt, ss and ff (project rows ``driver_swing``, ``ladder_step_min``, ``ladder_step_max``, ``ladder_code0``, ``ladder_code15``), and at ss and −20 °C (the same rows with ``_ss_cold``).
     - built; met at tt, ss and ff (``signoff sim`` of each bench)
   * - R32
     - A run-length hold at four bits engages on ordinary PRBS7 data, which carries runs of 7, 6 and 5 bits. With a 1.5 ns release the hold is high for 64 of 127 bits, and a 10 mV step then settles in 1.16 µs at ss.
     - high
     - The run threshold is ten bits, above the longest run the data carries. ``run_hold`` reaches the logic, and the re-acquire count counts only words with neither hold.
     - ``activity_hold`` bench (held fraction under PRBS7, idle latency) at every corner; the model's settle time at ss with the hold modelled.
     - built; held fraction 0 under PRBS7 at tt, ss and ff (``activity_hold`` bench), and the model's settle time at ss is 0.591 µs with and without the hold modelled (``model`` bench)
   * - R33
     - At a small input with a raw offset larger than its half-swing, a judgement on the samplers' decisions before the loop acts sees a constant on a live line and fails training.
     - high
     - Loss of signal is judged only on the tap that training keeps, after that tap's settle, with the activity hold disabled, and the settle wait is 5000 cycles for the tap-4 loop at ss. The logic raises ``activity_enable`` with ``trained``, because an enable after tap 1's settle locked the small-input cases out.
     - ``logic`` bench cases at 3% of the swing with 15 and 30 mV of offset at each corner's parameter set, each training to tap 4 with no flag (project rows ``logic_small_input`` and ``logic_small_input_cases``), while the dead lines still flag.
     - built
   * - R34
     - A longer warm-up in every search window would triple the offset bench's CPU, to about 262 CPU-minutes for four runs.
     - high
     - The warm-up is made once a seed and input, and later windows need only the detectors' refresh. Each run's CPU time is read by the one ngspice runner, and the bench prints its CPU-seconds a seed and in all.
     - ``offset`` bench's ``cpu_seed`` figures and the recorded row ``offset_cpu``; whole CI time.
     - built; the bench's CPU stays above the aim (``offset-cpu``)
   * - R35
     - A threshold common to the converter's two halves cannot move the spacing of clk's and clkb's rising edges, which sets the sampling instants, and no high-time sense sees the paths' rising-delay difference.
     - medium
     - ``clock_mismatch`` prints the worst error of the spacing from clk's rising edge to clkb's against a UI, held by the project row ``spacing_mismatch``. A first loop that senses the spacing through a latch set by clk and reset by clkb was built, read worse at every corner and was taken out.
     - ``clock_mismatch`` bench at tt, ss and ff (project row ``spacing_mismatch``); unit tests of the spacing's sign and known answer.
     - built, open: met at ff, missed at tt and ss (listed, three recorded attempts)
   * - R36
     - A PRBS carries no word boundary: 16 · 8 = 128 ≡ 1 mod 127, so slip s + 1 at latency L is the same stream as slip s at L + 8, and a slip found against the PRBS is arbitrary.
     - medium
     - The far transmitter sends the framing word 0xED14, whose 16 rotations are all distinct and none constant, and ``word_align`` finds the slip at which the received word equals it, with a time-out and reason 5.
     - ``logic`` bench cases at planted slips of 0, 1 and 15 at latencies L and L + 8; unit tests of the framing word's rotations and of a line that never aligns.
     - built
   * - R37
     - Three statements held under fewer conditions than written: the residual's reference level, the driver's 50 Ω and PRBS7 never held.
     - low
     - The datasheet names the eye-instant mid-level, 50 Ω at tt, and the hold at ss_low_rc.
     - Documents only.
     - fixed
