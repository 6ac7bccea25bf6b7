Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. Each finding below was shown with a worked case. The plan was then changed as listed, and no limit was eased. The last column names the test or run that covers each finding in this build, or says plainly that the part is not built yet. Parts not built yet are listed in ``signoff/pending``.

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
     - Full-width variable phase unwrapped from the 6-bit count difference and seeded after every restart, a fixed integer correction from the TDC, continuity only within two stages of the retimer's sampling edge, a ratio write restarts band search, and lock also needs the 16-cycle count within 2 of 16N.
     - ``tests/rtl/phase_detector_tb.sv`` (whole-cycle errors without wrapping, count unwrap, seeding after restart, continuity near the retimer edge). The relock after a ratio write and the starts 30 and 50 MHz off need band search and the sequencer, which are not built yet.
   * - R2
     - The loop bench's phase step read as 5 ns is a whole number of DCO cycles, which the remover erased, and read as a quarter cycle it sat on the loss threshold.
     - blocks
     - The step is 0.2 DCO cycle, loss of lock is abs(PHE) > 1/2 cycle for 8 cycles, and settling is judged on the phase error from edge times averaged over each reference cycle.
     - ``tests/test_measure.py`` checks the settling and peak measures on a known second-order response for both signs of step. The loop bench's settling run applies the step at each corner and counts the loop as locked only if the lock flag holds through it. The model's step is not built yet.
   * - R3
     - The filter output rescaled the whole integral at the gear shift, which kicked the word by 14 MHz and fired loss of lock after every search.
     - blocks
     - The integrator accumulates rho times PHE, and the shift waits for abs(PHE) < 1/16 and adds the change of the proportional term to the integrator.
     - ``tests/rtl/loop_filter_tb.sv`` and ``tests/rtl/top_loop_tb.sv`` (gear shift with the integral preset to plus and minus 2, 8 and 14 units).
   * - R4
     - An MSB-first band search can end one coarse step plus two counts off on one side, beyond a tracking span of 1.5 steps, and the repeated search picked the same code forever.
     - blocks
     - Tracking span at least 2.5 of the largest coarse step at every corner after mismatch, c and c+1 measured after the search and the nearer kept, and a word within 4 units of either end moves the coarse code.
     - The dco bench prints the tracking span in coarse steps at each corner. Band search and the model's cold start are not built yet.
   * - R5
     - A binary bank of single MIM squares follows the kit's area law with its edge term, so the step from code 63 to 64 was 1.91 LSB at the fast corner and the overlap went negative.
     - blocks
     - Bit i is 2^i identical unit MIM cells, each with its own switch, and the coarse bank has no MOS bits.
     - The dco bench prints every adjacent-code step at each corner, and the coarse_overlap row holds at every corner.
   * - R6
     - With a 30 ps TDC bin and a 2.5 MHz unit, a noiseless run of the loop at the slow corner gave up to 51 ps peak-to-peak in a 0.5 us window before any aggressor.
     - blocks
     - TDC stage at most 23 ps at the slow corner, tracking unit at most 1 MHz at the slow corner, and a written jitter budget of 40 ps.
     - The tdc bench prints the stage delay and the dco bench the tracking unit at each corner. The model's median and worst window are not built yet.
   * - R7
     - At the fast corner with N = 16 a 64-cell line spans only 1.01 dither periods, so two maxima of a noise meter that repeats with the dither period appear only by chance, and single-inverter cells invert every other tap.
     - blocks if the meter repeats with the dither period
     - Non-inverting cells of two current-starved inverters. The meter is expected to repeat with the DCO period, and the line grows to 128 cells if the model shows fewer than two maxima.
     - The flyback bench holds the span at every corner. The calibration and the model's disturbance curve are not built yet.
   * - R8
     - The logic sampled the TDC word on the FREF edge that overwrites it, paired with a count one cycle old, and the flow never saw it because q was unconstrained.
     - loses margin
     - The logic captures q and cv on the FREF falling edge, and the flow gives q and cv input delays from the tdc and retimer benches.
     - ``tests/rtl/capture_tb.sv`` (q and cv changing after FREF rises, and the logic's FREF delayed by 0.5 ns, give the same PHE sequence). The flow is not built yet.
   * - R9
     - Lock drove the TDC fraction to its wrap point, and with a 47% duty cycle the half-period normalisation left a 0.06-cycle step in PHE.
     - loses margin
     - PHE carries a quarter-cycle offset, and the normalisation averages high and low times while the fraction sweeps and is held in lock.
     - ``benches/tdc_sweep.py`` with ``tests/rtl/tdc_sweep_tb.sv`` (``make tdc-sweep``). The full sweep takes about 80 CPU-minutes at the fast corner and has not been run in full. A shortened run at fast showed a bubble in the TDC word, and both stand in ``signoff/pending``.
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

Second review
-------------

These cases were found by reading the plan and were not simulated by the reviewer. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - ID
     - Failing case
     - Rule now in the plan
     - Status
   * - C1
     - At the slow corner the noise meter repeats every 6.7 codes and shows about nine maxima of similar height. When the two largest are two periods apart, the modulo is taken as two periods and the park lands on the next maximum, with no failure flagged.
     - The modulo is the shortest repeat of the whole noise curve (its autocorrelation peak), limited to the codes that one DCO period can span. The logic bench gets a case whose two largest maxima are not adjacent.
     - Not built yet. The calibration comes with the sequencer.
   * - C2
     - A tracking word that drifts to within 4 units of an end moves the coarse code and re-centres the integrator, a jump of about 15 MHz that fires loss of lock while the link runs.
     - The integrator is shifted by one coarse step expressed in tracking units, from the c, c+1 and tracking-gain measurements, not re-centred. The logic bench gets a slow-drift case.
     - Not built yet. The sequencer comes later.
   * - C3
     - No run holds the rows with the extracted DCO in the loop, so layout coupling could add jitter that every planned run misses.
     - A slow-corner configuration puts the extracted DCO into the dco, duty, model and loop benches under the same limits, and its CPU time is in the budget.
     - Not built yet. The DCO layout comes later.
   * - C4
     - The deterministic jitter row judges one quiet 0.5 us transistor window, which can pass while the model's worst window over 20 us misses 40 ps.
     - The transistor window starts from the model's state at the start of its worst window, and the loop bench fails if the model's worst window exceeds 40 ps.
     - Not built yet. The model comes later.
   * - C5
     - A delay parked near code 47 (about 7 ns) moves by about 8% over the supply range, which is more than the half DCO period between the good and the worst point, so jitter returns to its uncalibrated value without loss of lock.
     - The delay is parked half a modulo after the first maximum in the line, where the delay and its drift are smallest, and the model checks that the code still holds after supply and temperature change.
     - Not built yet. The flyback bench prints the line's delay at each corner.
