Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. The first closed loop on transistors was then reviewed in the same way from its netlists, benches, logic and recorded runs, with a few block benches run at extra corners and the top-level deck timed in variants. A second reading of the plan at that point gave C1 to C5, and a last reading of the revised plan gave P1 to P5. Each finding was shown with a worked case, the plan was changed as listed, and no limit was eased.

The last column names the test or run that covers each finding in this build, or says plainly that its part is not built yet or comes later. Testbenches under ``tests/rtl`` run in Icarus through ``tests/rtl/run.sh``. The logic bench (``benches/logic.py``) closes the logic around the edge model, and it runs its cases only from the per-corner parameter files in ``tests/cases``. Those files are written by ``model/write_cases.py`` from the records of a model bench run (``benches/model.py``), whose characterisation (``model/characterise.py``) simulates the blocks at each corner. Open items are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The phase detector dropped every whole-cycle jump, so a frequency error was seen modulo 50 MHz. A ratio write from 16 to 20 while locked left the lock flag set at 800 MHz, and a 30 MHz band-search residue settled as a false lock at (N-1) times FREF.
     - blocks
     - Full-width variable phase unwrapped from the 6-bit count difference and seeded after every restart, a fixed integer correction from the TDC, continuity only near the retimer's sampling edge, a ratio write restarts band search, and lock also needs the 16-cycle count within 2 of 16N.
     - ``phase_detector_tb``: N+1 and N-1 cycles a reference cycle step PHE by exactly one cycle and hold it at the limit, and the count unwraps over 600-cycle drifts. ``lock_detect_tb``: the count window of ±2 over 16 cycles, and no lock with the count one high every cycle. ``top_loop_tb``: ratio 16 to 20 while locked (lock falls, loss is set, relock at 1.0 GHz inside 20 us), a preset start 50 MHz off, and a DCO stuck at N+1 that never shows the lock flag. ``sequencer_tb``: a ratio write restarts band search. The logic bench's cases "ratio 16 to 20" and "starts 30 and 50 MHz off" wait for the parameter files.
   * - R2
     - The loop bench's phase step read as 5 ns is a whole number of DCO cycles, which the remover erased, and read as a quarter cycle it sat on the loss threshold.
     - blocks
     - The step is well inside the loss threshold (0.4 DCO cycle since F14), loss of lock is abs(PHE) > 1/2 cycle for 8 cycles, and settling is judged on the phase error from edge times averaged over each reference cycle.
     - ``lock_detect_tb`` keeps lock through 7 samples above 1/2 cycle and drops it on the 8th. ``tests/test_measure.py`` checks the settling and peak measures on a known second-order response for both signs of step. The model bench applies the 0.4-cycle step at each corner and fails if the lock flag falls after it, once the characterisation is built. The loop bench in the tree still applies the older 0.2-cycle step in its settling run.
   * - R3
     - The filter output rescaled the whole integral at the gear shift, which kicked the word by 14 MHz and fired loss of lock after every search.
     - blocks
     - The integrator accumulates rho times PHE, and the shift waits for abs(PHE) < 1/16 and adds the change of the proportional term to the integrator.
     - ``loop_filter_tb``: gear shift only below 1/16, and closed-loop gear shifts with the integral preset to ±2, ±8 and ±14 units (no loss, abs(PHE) < 1/4, word within 1 unit across the shift). ``top_loop_tb`` passes its gear shift after a cold start with lock held. The logic bench's "gear shift" case waits for the parameter files.
   * - R4
     - An MSB-first band search can end one coarse step plus two counts off on one side, beyond a tracking span of 1.5 steps, and the repeated search picked the same code forever.
     - blocks
     - Tracking span at least 2.5 of the largest coarse step at every corner after mismatch, c and c+1 measured after the search and the nearer kept, and a word within 4 units of either end moves the coarse code.
     - The dco bench prints the tracking span in coarse steps at each corner. ``band_search_tb``: six DCO curves and 16 target positions across one coarse step give the best code, the nearer of c and c+1, K and the coarse step within 3% and the start word within a unit. ``top_loop_tb``: cold start to lock inside 20 us with the word at least 4 units from either end. The logic bench's "target across a coarse step, count errors" case (16 positions at each corner with the retimer's ±1 count injected) waits for the parameter files.
   * - R5
     - A binary bank of single MIM squares follows the kit's area law with its edge term, so the step from code 63 to 64 was 1.91 LSB at the fast corner and the overlap went negative.
     - blocks
     - Bit i is 2^i identical unit MIM cells, each with its own switch, and the coarse bank has no MOS bits.
     - The dco bench prints every adjacent-code step at each corner, and the coarse_overlap row holds at every corner.
   * - R6
     - With a 30 ps TDC bin and a 2.5 MHz unit, a noiseless run of the loop at the slow corner gave up to 51 ps peak-to-peak in a 0.5 us window before any aggressor.
     - blocks
     - TDC stage at most 23 ps at the slow corner, tracking unit at most 1 MHz at the slow corner, and a written jitter budget of 40 ps.
     - The tdc bench prints the stage delay and the dco bench the tracking unit at each corner. The model bench prints the median and worst window over 20 us in tracking (djitter_median_ps, djitter_worst_ps) once the characterisation is built. The transistor window that must lie in that range comes with the reworked loop bench, which is not built yet.
   * - R7
     - At the fast corner with N = 16 a 64-cell line spans only 1.01 dither periods, so two maxima of a noise meter that repeats with the dither period appear only by chance, and single-inverter cells invert every other tap.
     - blocks if the meter repeats with the dither period
     - Non-inverting cells of two current-starved inverters. The meter is expected to repeat with the DCO period, and the line grows to 128 cells if the model shows fewer than two maxima.
     - The flyback bench holds the span at every corner. ``flyback_calibration_tb``: a 62.5-code period with the worst code at 20 flags failure and keeps the default code, as do a 20-code period, a flat curve and a silent PHE. The logic bench's "calibration with a 62.5-code period" case (failure flagged, default code kept). The model bench prints disturbance_maxima and calibration_failed at each corner: the transistor disturbance shows 6 to 10 maxima inside the line, but the calibration flags failure because the disturbance is far below the TDC's noise floor: at typical and slow in every run, and at fast with N = 16 in the CI run, where one earlier run parked code 16 (``calibration-model`` in ``signoff/pending``).
   * - R8
     - The logic sampled the TDC word on the FREF edge that overwrites it, paired with a count one cycle old, and the flow never saw it because q was unconstrained.
     - loses margin
     - The logic captures q and cv on the FREF falling edge, and the flow gives q and cv input delays from the tdc and retimer benches.
     - ``capture_tb`` (q and cv changing after FREF rises, and the logic's FREF delayed by 0.5 ns, give the same PHE sequence). The flow is not built yet.
   * - R9
     - Lock drove the TDC fraction to its wrap point, and with a 47% duty cycle the half-period normalisation left a 0.06-cycle step in PHE.
     - loses margin
     - PHE carries a quarter-cycle offset, and the normalisation averages high and low times while the fraction sweeps and is held in lock.
     - ``benches/tdc_sweep.py`` with ``tests/rtl/tdc_sweep_tb.sv`` (``make tdc-sweep``). The full sweep at the fast corner took 13.2 CPU-minutes on the TDC of this release and counted 131 failures, 80 decoded steps of 2 to 12 stages and 51 taps caught between the rails (doc/runs/tdc-sweep-fast.txt). It stands in ``signoff/pending`` until it passes on a regenerating TDC. ``phase_detector_tb`` checks the offset, the averaging and drifts at 45% and 55% duty in the logic alone.
   * - R10
     - The whole transistor loop at the lowest loop gain would take over 50 minutes a corner, and the benches summed to more than a 2-core machine can run in its time limit.
     - blocks landing
     - Presets start the loop in lock, and where a corner exceeds 30 minutes CI uses the two-run form, keeping the whole loop as a recorded make target. CI stays under 150 CPU-minutes and prints each bench's CPU time.
     - ``scripts/cpu_report.py``, run by ``make check``, prints each bench's CPU time, and the loop bench prints the CPU time of each of its runs. The loop bench uses the two-run form at every corner (see the changes from the plan). CI is over 150 CPU-minutes and stands in ``signoff/pending``.
   * - R11
     - 96 stages of 13 ps span 1.248 ns, under the 1.25 ns row at the fast corner, and a unit range of 1 to 2.5 MHz cannot hold over the unit's spread across corners.
     - minor
     - 112 stages spanning at least 1.3 ns at the fast corner, and the unit budget is stated at the slow corner.
     - The tdc_span row at every corner, and the dco bench's unit step at each corner.

Review of the first closed loop
-------------------------------

F6 to F12 and C3 concern circuits and the layout, which come later, and they stay open until those parts land.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The jitter and spur figures measured the loop's start transient. Perfect edges 742 ppm off gave 88 ps and -36.5 dBc through the project's own measures, and the characterisation ran at a 20 ps step against the loop run's 10 ps, which alone moves the ring by about 650 ppm.
     - wrong figure
     - Every transistor run starts in lock from the model's state, characterisation decks use the loop run's maximum step, a window more than 100 ppm from the model's frequency fails (P4), and the spur is taken after the window's mean frequency is removed.
     - The characterisation decks, which the loop bench now shares with the model, use the loop run's maximum step. Both transistor runs start from the model's state. The window run refuses a window more than 100 ppm from the model run from the same presets, and takes the spur with the window's mean frequency removed (``test_window_figures_refuse_a_window_off_the_model`` and ``test_window_figures_remove_a_frequency_offset_that_the_model_shares`` in ``tests/test_loop_measures.py``, ``test_spur_of_a_pure_frequency_offset_is_removed_with_its_mean`` in ``tests/test_measure.py``). In the first window runs the transistors ran 404 to 977 ppm from the model, so every window was refused. After the DCO and supply rework and the characterisation under the loop's conditions, the windows came within 85.2 and 32.8 ppm of the model at typical and fast in the CI run of this release (doc/attempts.md).
   * - F2
     - The correction check regressed the word on the PHE before it, both logic outputs, so its slope is -alpha whatever the DCO does and a tracking bank wired with the wrong sense passes.
     - wrong figure
     - The correction is the CKV frequency per reference cycle, from clk_out edges, against the word.
     - The lock run fits the CKV frequency over each interval between word changes, from clk_out edges, against the word at the bank inputs, and requires -0.5 to -2 times the characterised tracking unit. ``test_lock_run_of_the_wrong_sense_is_not_locked`` and ``test_correction_fails_a_bank_of_the_wrong_sense_size_or_none`` fail a bank of the wrong sense. In the lock runs the slope was -0.626, -0.869 and -0.303 MHz a unit against -0.630, -0.927 and -0.305 characterised (typical, slow, fast).
   * - F3
     - The retimer sees CKV 5 to 8 TDC stages after the TDC does, but the continuity window covered 2 stages. At the slow corner with FREF 4 stages before the TDC's falling edge, a true PHE of +0.33 read -0.67.
     - wrong behaviour
     - The window's position and half width come from register 13, set from the lag measured at each corner.
     - ``phase_detector_tb``: lags of -8 to +8 stages with the window at the lag, swept and held at 13 places across it, a 48-stage period with the retimer 6 stages late (the window left at 0 shows the one-cycle error, the window at 6 is clean), and 30 to 70 MHz errors with 5.6 to 7.6 stages of lag. The logic bench's "retimer lags -8 to +8" waits for the parameter files, and the measured lag waits for the characterisation.
   * - F4
     - After a restart the first PHE was eps - 1/4, anywhere in [-1/4, 3/4). At eps = 0.9 it read +0.65, the acquisition gain threw the word to its end, and the count slipped.
     - wrong behaviour
     - The reference is seeded so that the first PHE lies in [-1/2, 1/2).
     - ``phase_detector_tb``: restarts at eps 0 to 0.95 with the retimer 0.3 and 6.3 stages late (first PHE at eps 0.9 is -0.35 and every first PHE in range), the first of them right after the period moved from 48 to 80 stages, and restarts where the register's lag gives the wrong count. The logic bench's "restart at eps 0.9" at each corner waits for the parameter files.
   * - F5
     - The TDC flip-flops have no regeneration, so a tap caught on an edge stays between the rails (q27 at 0.39 V at the slow corner), and the decoder took the first 1-to-0 it saw. One bubble moved the edge by two stages (43 ps at slow).
     - blocks the jitter row
     - Regenerating flip-flops with static outputs, and a decoder that tolerates a bubble beside an edge (the three-tap majority of P2).
     - Decoder: ``tdc_decoder_tb`` and the drifts with a bubble beside an edge in every word in ``phase_detector_tb``. Every tap now has a flip-flop of two latches, each with a pass gate, an inverter and a clocked keeper, so master and slave regenerate. The tdc bench counts every q more than 10% of the supply from a rail 1 ns after FREF rises (row ``tdc_capture``) and just before and 1 ns after FREF falls (row ``tdc_hold``): none at any corner. The captured word still carries one wrong bit beside each edge, which the decoder's majority moves by at most one stage (``tdc-bubbles`` in ``signoff/pending``).
   * - F6
     - The chain paired low-threshold NMOS with standard PMOS, so bins alternated (18.2 and 25.4 ps at slow) while the row judged the 21.6 ps mean.
     - loses margin
     - Equal rise and fall propagation, the largest bin at slow at most 23 ps as the project's own row, and a longer lead-in.
     - The chain is of standard-threshold devices, each stage a main inverter from the node before and a skip inverter from three nodes back, with the skip inverter's ratio set so rising and falling edges travel alike at slow, and a lead-in of 16 loaded stages. Row ``tdc_largest_bin`` (at most 23 ps) in the tdc bench: 18.3, 22.0 and 16.3 ps (typical, slow, fast).
   * - F7
     - Both supply domains returned through one vss pin, and the damping resistor was a bare poly sheet of about 3.7 Ohm with its contact heads, about 2.3 Ohm in the 200 to 250 MHz dither band. The network was never simulated.
     - loses margin
     - Separate vssa and vssd pins, MOS and MIM decoupling, damping from the kit's high-resistance poly, and a supply bench.
     - The supply and supply_digital benches (.ac of each domain through its package pins) hold the impedance at 50 MHz under 1.9 Ohm and over 200 to 250 MHz under 1.6 Ohm at every corner, rows of the project's own (1.31 and 0.95 Ohm at typical). The decoupling is thin-oxide gates and MIM damped by res_high_po, and vssa and vssd have their own pins.
   * - F8
     - The flyback bias current was (vddd - VGS)/R, so the line span moved 9.9% for a 5% supply drop and a delay parked near 4 ns moved about a sixth of a DCO period toward the worst code.
     - loses margin
     - A supply-independent bias (now P1), parking half a modulo after the first maximum, and a flyback bench over every code and both supply ends.
     - The park rule is in ``flyback_calibration_tb`` (see C5). The bias and the flyback bench at the supply ends wait for the regulated rail (see C5).
   * - F9
     - The coarse switches were 0.42/0.15 um, so switched-in plates swung about ±0.24 V at typical and every ring node carried a lossy, noisy RC that moves with corner.
     - loses margin
     - Wider switches, a switched-in plate within about 0.1 V of ground, and switch noise in the noise estimate.
     - The coarse switches are 1.0/0.15 um a unit, and the dco bench prints the largest swing of a switched-in plate (0.065, 0.079 and 0.054 V at typical, slow and fast). Switch noise is not in the noise estimate yet.
   * - F10
     - The dco bench timed rises 2 to 6 after start, while the ring was still 310 ppm slow of its value at 300 ns.
     - loses margin
     - Time the frequency after the plates settle.
     - The dco bench now sweeps the codes in 12 to 15 transients. Each transient first waits 6 ns for the package resonance that the ring's start excites, and after a coarse change into a code with n trailing zero bits it skips 0, 0, 1, 2, 4, 6 or 7 periods (n = 0 to 6) before it times one period of ring1. In copies run 40 periods longer at nine codes, the timed period lay within -194 to +201 ppm of the mean of the last ten periods at ordinary points, and within +366 ppm at the first point of a transient (slow, code 0). The floating plates still drift by about 10 to 60 ppm every ten periods, 40 periods after a change.
   * - F11
     - f[2:0] was sampled by three unrelated CKD flip-flops, so a change from 3 to 4 could read 7 or 0 for one dither cycle, and t and d changed 4 to 8 ns apart.
     - loses margin
     - f enters the CKD domain as one word, and the t-to-d skew is in the model.
     - The modulator takes f through a holding register that loads only a sample that still equals f one period later. The sdm bench steps f at 32 phases of CKD each way and counts held words that are neither the old nor the new word (row ``sdm_word``): none at any corner, against 4 on the old modulator. The t-to-d skew is in the model's record (``skew_t_d``).
   * - F12
     - The varactors' p+ regions sit on vddd-driven lines inside the vdda n-well, so if vddd leads vdda at power-up, 64 junctions conduct.
     - loses margin
     - The controls are driven from vdda-domain buffers or an equivalent arrangement.
     - The powerup bench ramps vddd 0.5 V ahead of vdda through the package with the controls driven by kit buffers, and its row holds the largest forward current of any bank or buffer junction within ten times that junction's steady-state current (0.067, 1.008 and 0.053 times at typical, slow and fast).
   * - F13
     - A ten-cycle top-level run cost 50 to 67 CPU-minutes, because every one of 3,400 MOSFETs is evaluated at every iteration and the XSPICE bridges added about 40% more points through rejected steps.
     - blocks landing
     - Remove the rejections' cause, test device bypass against the figures, run the loop bench's two runs side by side, and keep the other benches under 50 CPU-minutes.
     - The cause was found: ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device. The transistor deck sets ``xtrtol`` to 7, which cut a ten-cycle run from 31,856 to 22,748 time points and 27% of its CPU; device bypass moved the ring by 875 ppm and saved nothing, so it is off (doc/runs/loop-cpu.md). A ten-cycle run still costs about 45 CPU-minutes and the 13-cycle lock run about 54, over the 35 planned. The loop bench runs the two side by side, each in its own ngspice process (``cpu-budget`` in ``signoff/pending``). ``scripts/cpu_report.py`` prints each bench's CPU time after ``make check``.
   * - F14
     - The model-against-transistor comparison could not be made, because the transistor run had no step and ten cycles in the tracking gear cannot show settling (1.6 us at slow).
     - blocks a row
     - A lock run with a 0.4-cycle step at the comparison gains (P3), compared with the model started from the same state.
     - The loop bench's lock run applies the 0.4-cycle step at the comparison gains on transistors and in the model from the same presets and FREF phase. At fast the settling time is within 5.7% and the undershoot within 16.0% of the model. In the CI run of this release the fast corner agreed within 0.70% in settling and 2.09% in undershoot, and at typical the comparison was refused for a pre-step offset of +237.6 ppm (doc/attempts.md).
   * - F15
     - The behavioural blocks were not fitted to the transistors: no TDC offset, no TDC-to-retimer lag, a dither unit taken equal to a tracking unit, and no dither disturbance, because every characterisation held f at 0.
     - loses margin
     - The model characterises each of these from transistors at its corner.
     - ``model/characterise.py`` measures each of them on transistors at the corner (the retimer lag at -1.0, +0.3 and -2.1 stages, k_dither 1.04 to 1.42 times k_track, the disturbance of a d change at 0.4 to 1.2 ps), and the model bench prints every value. ``tests/test_characterise.py`` tests the measures on signals with known answers.
   * - C1
     - At the slow corner with N = 20 the noise curve repeats every 6.7 codes with about nine similar maxima. If the two largest are 13 codes apart, a modulo taken from their spacing parks on the next maximum with no failure flagged.
     - blocks the jitter row
     - The modulo is the shortest repeat of the whole curve, from its autocorrelation, limited to 16 codes.
     - ``flyback_calibration_tb``: "two largest maxima not adjacent" (6.7-code period, the two largest maxima two periods apart) parks half a period after the first maximum, as do three more 6.7-code curves. The logic bench's "calibration with non-adjacent largest maxima" waits for the parameter files.
   * - C2
     - A coarse move in lock that re-centres the integrator leaves up to 15 MHz of frequency jump, so PHE passes 1/2 in two cycles and loss of lock fires while the link runs.
     - blocks a mode
     - The integrator shifts by one coarse step in tracking units, measured in band search, on the edge where the code moves.
     - ``loop_filter_tb``: a compensated coarse move in lock leaves abs(PHE) under 0.05 cycle, and an uncompensated one moves it past 1/8. ``sequencer_tb``: moves at both ends with the measured step, and none when disabled, unmeasured or too large. ``band_search_tb``: the coarse step within 3%. ``top_loop_tb``: a slow drift through the top tracking end holds lock with a frequency jump under 20% of a coarse step. The logic bench's "slow drift through a tracking end" waits for the parameter files.
   * - C3
     - No planned run held the rows with the extracted DCO in the loop.
     - blocks a row
     - Once drawn, the DCO's layout key in ``signoff/umaret.toml`` puts the extracted DCO into every bench at every corner.
     - Comes later with the drawn DCO.
   * - C4
     - A quiet transistor window can pass while the model's worst window misses 40 ps.
     - wrong figure
     - The window run starts from the model's worst window, and the bench fails when the model's worst window exceeds 40 ps.
     - The loop bench runs the model's cold start through calibration, prints the median and worst 0.5 us window (``model/windows.py``, tested in ``tests/test_edge.py`` with the worst window in both orders), and withholds the transistor window's deterministic jitter, so that row fails, when the worst exceeds 40 ps (``test_model_window_over_its_limit_withholds_the_transistor_jitter``). The window run starts from the integrator and coarse code that the model held two cycles before its worst eight-cycle span. The model's worst window is 12.7, 24.9 and 8.0 ps (typical, slow, fast).
   * - C5
     - A delay parked at about 7 ns drifts by about 8% over the supply range, half a DCO period, onto the worst phase.
     - loses margin
     - Park half a modulo after the first maximum, with a supply-independent bias.
     - ``flyback_calibration_tb`` parks within an eighth of a period (plus half a code) of half a period after the first maximum, and at least a quarter period from every maximum, in every periodic case. The characterisation times the flyback line at 1.71 V, 1.89 V, -40 C and 125 C, and the logic bench's "parked code at the supply and temperature ends" checks the park of the typical cold start against those tables. That case fails while the model's calibration does not park (R7). The cases "parked code at the line's ends, ring-shaped noise" give the calibration a noise curve shaped by the record's disturbance at each corner, so it parks, and judge that park at each end: typical passes, slow and fast fail (0.221 and 0.185 period from the noisiest code). The line's delay follows the supply (up to 0.27 DCO period at typical and 0.44 at slow and fast). A bias proportional to vddd/R (P1) and a MIM-loaded cell were tried and did not hold it, because the switches, the tap tree and the cells' gate delays follow the supply (design failure notes, "Flyback line following the supply"). ``review-c5`` stays in ``signoff/pending``.

Last reading of the revised plan
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A constant-gm flyback bias gives a current as 1/(μR²), so the line is 34% faster at 125 C and 47% slower at -40 C than at 27 C. A park made at 27 C moves 0.17 to 0.51 DCO period when hot, and the slow corner's span falls under 5 ns.
     - blocks a row
     - The reference current is proportional to vddd through the poly resistor, so a cell's delay follows R·C.
     - Not in the product. The characterisation times the line at -40, 27 and 125 C and both supply ends. A bias of this form was tried outside the product: the current held within about 2% over temperature, but the codes where the calibration parks still moved by 0.27, 0.44 and 0.44 DCO period over the supply at typical, slow and fast, because the cells' delay barely follows the current (see C5). The flyback bench's own rows come with the line's rework.
   * - P2
     - A decoder that needs two like bits on each side of an edge rejects the bubbles that occur. A rising edge at taps 40/41 with tap 42 bubbled reads 0 0 1 0 1 1, neither transition qualifies, and the next edge, a whole cycle away, is taken.
     - blocks the jitter row
     - Edges are found in a three-tap majority of the polarity-corrected word, which moves an edge by at most one stage.
     - ``tdc_decoder_tb``: that exact word, and one bubble on each tap beside every rising and falling edge for 6 periods and 3 duty cycles (no move of more than one stage). The logic bench's "bubble beside an edge" waits for the parameter files.
   * - P3
     - Settling within 10% of a 0.4-cycle step in six cycles needs a loop gain between about 0.22 and 0.29. At 0.29 the loop settles in 4.5 cycles and at 0.30 in 8.0, so a 3% gain error is a 78% settling error.
     - blocks a row
     - The lock run uses comparison gains set through the registers where settling moves smoothly with gain, the proportional path alone at about 0.36 (register 1 at 92, rho 0, gear hold).
     - ``test_comparison_gain_settles_smoothly`` in ``tests/test_equations.py`` (7 to 10 cycles and 15 to 25% undershoot at 0.36, under 10% spread for a gain 5% either way). The model bench prints settling at the comparison gains and with the DCO gain 5% above and below (165.3, 165.1 and 166.1 ns at typical in one model bench run). The lock run on transistors comes with the reworked loop bench, which is not built yet.
   * - P4
     - Over an eight-cycle window 100 ppm is 16 ps, less than one slow TDC bin (21 to 23 ps), so a locked window that meets 40 ps can fail a 100 ppm test against N times FREF.
     - blocks a row
     - The window's mean frequency is held within 100 ppm of the model's over the same cycles from the same state, and the run starts two cycles before the model's worst eight-cycle span.
     - Not built yet, because it comes with the reworked loop bench.
   * - P5
     - A coarse move across 63 and 64 changes seven bits. Bit 6 drives 64 switches and bit 0 one, so a 30 ps lag of bit 6 runs the ring at code 0 meanwhile, about 37 ps of phase at 0.8 GHz.
     - loses the jitter row at every coarse move
     - c[6:0] is retimed inside the DCO on one CKV-derived edge, with each bit's driver scaled to its load.
     - The DCO holds c[6:0] in a register of seven flip-flops clocked from ring3, each followed by stages scaled to its bit's load, and the dco bench moves the code from 63 to 64 while the ring runs and prints the phase step against an ideal move at the instant the bit-6 gates rise. The step is 9.74, 13.46 and 18.61 ps (typical, slow, fast, timed at 200 steps a period), over the 5 ps of the project's own row (``umaret:spec:coarse_phase_step`` in ``signoff/pending``, five attempts in doc/attempts.md), because on one edge the plates of two ring nodes switch away from their node's low level.

Review of the logic and the model
---------------------------------

The landing of the logic, the model and the reworked loop bench was reviewed in the same way: the circuits, the logic, the model and the benches were read side by side, small decks or copies of each part were run (the logic through Yosys and an OpenROAD placement with static timing, the DCO alone over 80 to 220 ns, the loop equations and the edge model on the committed corner cases, mutations of the loop bench's analysis under its unit tests), and a clean-clone CI run was read. M6 to M10 and M15 to M17 are assigned to later work on the logic's flow and on the corners, and they stay in ``signoff/pending`` until that work lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The lock run's settling and undershoot were referred to the two cycles before the step, before a frequency offset between model and transistors has built its static phase error. With the loop's difference equations at the comparison gain, +750 ppm and a +0.4 step read "not settled", and with a -0.4 step a 12% DCO-gain error (38.6% peak error alone) read as 10.1% and 0.4%, a false pass.
     - wrong figure
     - A twin transistor run from the same state without the step, subtracted from the lock run cycle by cycle, and the pre-step offset from the model printed. The comparison is refused above 100 ppm where the twin does not run.
     - ``tests/test_loop_step.py``: on synthetic edges with the model's dynamics, +750 ppm reads under 2% for both step signs once the twin is taken off, a 12% DCO-gain error fails for both, and the same offset without a twin reads as response. ``make loop-twin CORNER=C`` runs the twin beside the lock and window runs and subtracts it. In CI the twin is not run, because nine top-level decks at once would not fit in memory (see the changes from the plan): the loop bench prints ``prestep_offset_ppm`` at every corner and refuses the comparison above 100 ppm (``test_step_comparison_without_a_twin_is_refused_off_the_model``).
   * - M2
     - When the calibration flags failure the window run uses the default code, and the figure's text read as a calibrated code. Nothing showed what the calibration had to find.
     - wrong figure
     - The figure names the code in use and whether the calibration parked or flagged failure, and the model bench prints the noise curve that the meter read and the deterministic jitter at every delay code.
     - The loop bench's jitter figures name the delay code and whether the calibration parked or flagged failure (``test_code_text_says_whether_the_calibration_parked``). The model bench prints the noise curve that the meter read and the deterministic jitter at every delay code under override, with the worst and the spread over codes as figures (``tests/test_code_sweep.py``).
   * - M3
     - The window run kept only the integrator and coarse code of the model's worst span and restarted the model from reset. On the typical case the worst eight-cycle span is 12.78 ps, while the model restarted from those presets reads 5.24 ps over the judged cycles.
     - wrong figure
     - Print the model's own run from the same presets over the same cycles beside the transistor figure, and choose presets and a FREF phase by model runs that reproduce the worst span within 1 ps, or say that none did.
     - The loop bench searches 40 model runs (four start cycles, FREF left where the model puts it or moved by up to two TDC stages) for a start that reproduces the worst eight-cycle span within 1 ps, takes the one that moves FREF least, and prints the model's own figure over the same cycles (``model_window_djitter_ps``), with a text that says when no start reproduced the span (``tests/test_loop_step.py``, window start cases).
   * - M4
     - Seven mutations of the loop bench's analysis passed every unit test: the count check forced true, vdda counted twice, vddd's current taken at vdda's voltage, the step time dropped from the settling measure, the window start moved, the correction range widened by 2, and the lock flag reduced to "set once".
     - wrong figure
     - Tests that fail on each.
     - Each mutation was applied by hand to a copy and fails at least one test: the count check forced true (``test_lock_run_with_one_clk_out_edge_removed_is_not_locked``), vdda counted twice and vddd's current at vdda's voltage (``test_supply_power_sums_each_pin_at_its_own_voltage``, 3.3 mA at 1.8 V and 1.1 mA at 1.71 V), the step time dropped (``tests/test_loop_step.py``), the window start moved (``test_window_run_is_judged_from_its_third_cycle``), the correction range widened (``test_correction_holds_the_bank_within_a_factor_of_two``, senses -2.2 and -0.45 fail, -1.8 and -0.55 pass), and the lock flag reduced to "set once" (``test_whole_lock_run_whose_flag_rises_and_falls_is_not_locked``).
   * - M5
     - The power figure is V·I of the two supplies over eight cycles, and the logic in co-simulation is not counted. The text did not say so.
     - minor
     - Say so, and add the logic's power from the flow once it exists.
     - The power figure's text says that it is V·I of the vdda and vddd pins and that the logic in co-simulation is not counted (``test_power_text_says_that_the_logic_is_not_counted``). The logic's power waits for the flow.
   * - M6
     - The logic cannot meet 50 MHz: the half-cycle paths after the falling-edge capture, the filter's scale and adds and the calibration's divider run 33 to 40 ns in the slow library against 10 to 20 ns.
     - blocks the flow rows
     - Capture q and cv, register the edge indices, form PHE over a full cycle, and pipeline the filter's multiply and the calibration's multiply-accumulate and divider, with the extra latency in the model and the loop equations.
     - Later work with the logic's flow (``review-m6`` and ``flow`` in ``signoff/pending``).
   * - M7
     - Three units of the logic do not parse in Yosys's native Verilog front end.
     - blocks the flow
     - The flow reads the logic through slang.
     - ``make build`` reads the logic through ``read_slang``. The flow script is later work.
   * - M8
     - The calibration sweep has no cancel, so a ratio write, a preset load or a loss of lock during its 17,408 cycles leaves the delay code stepping and applies a park made from mixed readings.
     - wrong behaviour
     - Cancel on search, presets or loss, and clear done.
     - Later work with the logic's flow (``review-m8`` in ``signoff/pending``).
   * - M9
     - The retimer window's reset value is a lag of +6 stages while the characterised lags are -1.0, +0.3 and -2.1 stages, and every bench writes the register, so no test runs with the reset value.
     - wrong behaviour
     - Reset to a window that covers the lags of all three corners.
     - Later work with the logic's flow (``review-m9`` in ``signoff/pending``).
   * - M10
     - Three logic-bench cases cannot show their fault: the starts 30 and 50 MHz off pass if nothing ever locks, the target across a coarse step injects count errors only in the first states, and the lag case sets the register equal to the model's lag.
     - wrong figure
     - Each case must fail on a logic that does nothing, and the lag case runs with the register off the true lag.
     - Later work with the logic's flow (``review-m10`` in ``signoff/pending``).
   * - M11
     - The loop equations used 1.5 cycles of latency, but in lock nearly every correction goes through the modulator, which adds 6.27 ns at typical. With it the bandwidth is 7 to 9% higher and the phase margin 66.0 to 66.6 degrees.
     - wrong figure
     - Latency of 1.5 cycles plus the modulator's delay from f to d, and the reset gains read from the registers.
     - Not fixed as proposed. The reset gains are read from the register block (``test_gain_resets_come_from_the_register_block``). The modulator's delay was not added to the latency, because the edge model closed around the logic contradicts it: its step response follows the equations within 1.4% at 1.5 cycles and misses them by 5 to 12% with the delay added (``test_large_step_follows_the_logic_latency``, ``test_small_step_follows_the_logic_latency``; see the changes from the plan).
   * - M12
     - The DCO alone, with ideal supplies, drifted 171 ppm at coarse 40 and 558 ppm with every coarse unit off between its first 20 ns and 200 ns, because the plates of switched-off units float.
     - blocks four rows
     - Every coarse plate has a DC path with a time constant of a few nanoseconds and negligible loss at 1 GHz.
     - The ``dco_drift`` row of the dco_start bench (at most 20 ppm between 20 to 40 ns and 180 to 200 ns after start-up at code 63): while a coarse unit is out, a return switch ties its plate to its own ring node, so the plate follows the node with no time constant and adds no damping (plan changes, "DCO"). The drift is 0.36, 0.048 and 0.16 ppm (typical, slow, fast; CI run of commit 309f7fa). The planted fault ``floating_coarse_plates`` removes the return switches, and signoff runs the dco_start bench on the patched copy and must see the row fail, which it did in that run (337 ppm at slow in an earlier ``signoff sim`` run of the patched copy).
   * - M13
     - The ring moves 1,210 to 1,240 ppm per mV of supply, and vdda and vddd returned through one 0.5 Ohm ground pin, so FREF at 50 MHz against 229 MHz moved the DCO by 460 ppm and the bank controls driven from vddd added about 290 ppm.
     - blocks four rows
     - Separate vssa and vssd pins, the bank controls buffered inside the DCO from vdda, and the DCO's supply sensitivity printed at each corner.
     - The top level and every bench feed vdda, vssa, vddd and vssd each through its own package pin, and the DCO buffers its tracking, dither and coarse controls from vdda. The dco bench prints ``ppm_per_mv`` at each corner (1,171, 1,127 and 1,125 ppm per mV). The loop bench's characterisation times the DCO under the loop's conditions and prints its offset from the fast-reference top level (``f_mid_offset_ppm``), and ``make frequency-check`` records that comparison from the model bench. On the first DCO, once the grounds were split, FREF at 50 MHz against 229 MHz moved the ring by under 1 ppm, and the kit buffers on vddd moved it by 315 ppm, which the buffers inside the DCO remove.
   * - M14
     - The sigma-delta disturbance that the calibration hunts is real but small: its code-dependent share of the phase error's variance is 1 to 5% of the TDC's quantisation, the meter needs a 25% peak, and the deterministic jitter moves at most 1 ps across the 64 codes. The claim that the fast corner sits at the edge of what the meter sees was untrue.
     - wrong claim
     - The calibration fails safe on this design, the documents say so with these figures, and the model bench prints the noise curve and the jitter at every code.
     - The model bench prints the noise curve, the deterministic jitter at every code and the code-dependent share of the phase error's variance at every corner (``tests/test_code_sweep.py``). The README gives the figures of the last run and says that the calibration flags failure on this design. The deterministic jitter moved 6.8, 9.0 and 4.6 ps across the codes in development runs of the model bench (typical, slow, fast), more than the 1 ps of the finding, while the meter's curve stayed flat.
   * - M15
     - The flyback cells are not current-starved, because the starving PMOS puts about 8.4 fF on its drain against about 4 fF on the node it switches. With ideal currents the delay still moves ±7% over the supply.
     - blocks review-c5
     - A cell whose delay the starved current sets, and a bias that holds the parked codes within an eighth of a DCO period over supply and temperature.
     - A regulated 1.59 V rail for the line, set from a bandgap, held the parked codes within 0.069 DCO period over the supply and 0.099 over temperature at every corner in a flyback bench of its own, but the top level reached no operating point with it, so it is held back, and its cell was still not current-starved (``review-m15`` and ``review-c5`` in ``signoff/pending``; design failure notes, "Flyback line following the supply").
   * - M16
     - The TDC stage row judged the mean bin (21.57 ps at slow) while the bins alternate 25.4 and 18.2 ps, and four capture errors at slow were printed but judged by nothing.
     - wrong figure
     - Rows on the largest bin and on capture errors, with a regenerating flip-flop.
     - Rows ``tdc_largest_bin``, ``tdc_capture`` and ``tdc_hold`` in the tdc bench, with the regenerating flip-flops of F5.
   * - M17
     - Only CKV carried a route load in the top level, and the tdc bench loaded q with 2 fF while the loop deck used 7 fF.
     - loses margin
     - Estimated route loads on every net between blocks, defined once and shared by the top level and the block benches.
     - spice/route.spice holds one load a kind of net, the top level places it on every net between blocks, and each block bench places the same subcircuits on the nets its block drives (plan changes, "Route loads").
   * - M18
     - The TDC term of the jitter estimate used the largest bin, a falling-edge bin that the model never uses, and a fixed 32 tracking units, and the record dropped the falling-edge bins it measures.
     - minor
     - Take the bins at the lock point and the units in use from the record, and keep the falling-edge bins.
     - The record keeps the falling-edge bins, and the edge model runs falling edges on them (``test_falling_edges_run_on_their_own_bins``). The jitter estimate's TDC term takes the bins where the rising edge sits in lock and the tracking units in use (``test_lock_bins_take_the_bins_where_the_rising_edge_sits_in_lock``, ``test_loop_sums_take_the_tdc_term_at_the_lock_point``).
   * - M19
     - With vdda first at ss, 1.71 V, -40 C, the ring never started: the off plates' paths to mid-rail damped it.
     - blocks
     - Return switches tie off plates to their node.
     - Startup bench rows ``startup_running`` and ``startup_code``, every corner and crossing.
