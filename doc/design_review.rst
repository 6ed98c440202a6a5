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
     - built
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
     - built; at a crossed corner outside CI (ff at 105 °C and 0.665 V) the hold limit is 5.6 µs, which is listed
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
     - ``tx_launch``, a four-tap CMOS delay of about 0.25 UI a tap in every transmitter (code 0 in the data transmitters), trained with the phase code and the bit order.
     - ``tx_launch`` bench at every corner; the model's centre code at every corner (logic bench); rows ``prbs`` and ``sampling_offset`` at every corner.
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
     - built; the 1 µs idle passes, the repeated gaps fail (11.1 mV) and are listed
   * - R16
     - The lane preset the data integrator but started the duty loop's integrator at zero correction. A 20 mV correction error moves clk and clkb by several ps in opposite directions, and at ss with doubled wires it stopped the clock at code 15.
     - medium
     - The lane presets the duty integrator from its settled value as well and prints its drift over the window.
     - ``lane`` bench: ``preset_distance_duty_mv``; row ``sampling_offset`` at every corner; the lane at ss with doubled wires.
     - built; the lane at ss with doubled wires runs at its trained code, and delay code 15 there has not been run again since the preset (listed)
