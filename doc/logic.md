# Umaret logic

The logic closes the phase loop at the reference rate. It runs on FREF alone, with an asynchronous reset (rst_n, active low) that is released on a FREF rising edge. On the FREF falling edge it captures the TDC word q and the retimed count cv, which settle about 0.15 ns and 1 to 2.5 ns after FREF rises. On the next rising edge it forms the phase error PHE, and on the falling edge after that the loop filter updates the DCO word. The word therefore changes 1.5 reference cycles after the FREF edge that was measured, and half a cycle away from the TDC's sampling edge. The coarse code changes on the same falling edges as the word.

PHE is the reference phase k·N minus the variable phase, plus the TDC fraction, minus a quarter cycle. It is a signed number of DCO cycles with 10 fractional bits (phe[15:0]), and it holds at its limits rather than wrapping under a sustained frequency error. In lock, FREF sits a quarter DCO period before a CKV rising edge. A positive PHE means that CKV lags, and the filter then lowers the word, because every set t, c or d bit switches capacitance in and lowers the DCO frequency.

From a cold start the sequencer runs a band search, which picks the coarse code and measures the tracking gain, then acquires phase, shifts to the narrow tracking gains after lock, calibrates the flyback delay and tracks. A preset load skips the band search, so that a transistor bench can start in lock.

The units are one a file under rtl/.

| Unit | File | Function |
|---|---|---|
| TDC decoder | tdc_decoder.sv | first rising and falling CKV edges in the TDC word |
| phase detector | phase_detector.sv | unwrapped count, fraction eps and PHE |
| loop filter | loop_filter.sv | proportional and integral paths, gears, tracking word |
| lock detector | lock_detect.sv | lock from PHE and the count |
| band search | band_search.sv | coarse code, tracking gain, coarse step and start word |
| gain normaliser | gain_normaliser.sv | register gains to mantissa and shift in tracking units |
| sequencer | sequencer.sv | states, presets, coarse moves in lock |
| flyback calibration | flyback_calibration.sv | noise sweep of the delay codes and park |
| register block | registers.sv | bus registers and status |
| top | umaret_logic.sv | wiring, coarse code register, delay select |

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| fref | in | 1 | 50 MHz reference, the only clock |
| rst_n | in | 1 | asynchronous reset, active low |
| q | in | 112 | TDC word, q[i] is CKV i stage delays before the FREF rising edge |
| cv | in | 6 | CKV count (mod 64) captured by the retimer |
| addr, wdata, we | in | 4, 8, 1 | register bus, written on the FREF rising edge |
| rdata | out | 8 | register read data, one cycle after addr |
| c | out | 7 | coarse code |
| t | out | 63 | tracking thermometer, t[i] is set when the word's integer part exceeds i |
| f | out | 3 | tracking fraction, to the sigma-delta modulator |
| delay | out | 6 | flyback delay code |
| lock | out | 1 | lock flag |
| loss | out | 1 | set when lock falls for any reason, cleared at the next lock |
| phe | out | 16 | phase error monitor |

## Start-up sequence

The state is reported in status[7:4].

| State | Name | What happens | Next |
|---|---|---|---|
| 0 | reset | reset asserted | 1, or 4 when preset enable is set |
| 1 | band search | binary search of the coarse code | 2 |
| 2 | select | codes c and c + 1 measured | 3 |
| 3 | gain | tracking gain measured at the chosen code | 4 |
| 4 | acquisition | wide gains, loop released once the gains are up to date | 5 on lock, 1 after 1024 cycles without lock |
| 5 | locked | lock set, acquisition gear | 6 or 7 at the gear shift |
| 6 | calibration | flyback delay sweep | 7 when the calibration ends |
| 7 | tracking | tracking gear, coarse moves at the tracking ends | 5 if the filter leaves the tracking gear |

Wherever the sequencer is, a write of the ratio register starts a band search and a preset load starts acquisition with the presets. When lock falls in states 5 to 7, the sequencer returns to band search, or to acquisition with the presets while preset enable is set. An acquisition that has not locked 1024 cycles after its release also returns to band search and clears preset enable, because its presets evidently do not fit. The calibration runs once a lock, at the first gear shift, and only when it is enabled and the delay is not overridden.

During states 1 to 3 the loop filter is held and loads the word that the band search asks for, and the lock detector is held in restart. At the entry to state 4 the filter loads the start word, and the phase detector and the lock detector are held in restart until the gain normaliser has caught up with the new gain. The three are then released together.

### Band search

Band search holds the tracking word at 32 units and tries the coarse bits from the MSB down, starting at code 64. Each step counts the DCO phase r_v − eps over 16 reference cycles and keeps the bit while the count is at least 16·N. The TDC fraction is counted as well as whole edges, because whole edges alone leave about 3 MHz of doubt, enough to end the search one code past the pair that the select stage can still correct. The search then measures codes c and c + 1 over 64 cycles each and keeps the one nearer 64·N (at code 127 it measures 126 and 127). At the kept code it measures the phase advance over 64 cycles at words 16 and 48.

The gain K is the spread between those two advances divided by 64 cycles and 32 units, in DCO cycles per reference cycle per tracking unit. Its register 12 code, K·8192, is rounded and clamped to 1 to 255. Two divisions follow. The coarse step in tracking units is 32 (advance at c − advance at c + 1) / spread, and the start word is 16 + 32 (advance at 16 − 64·N) / spread, clamped to the word's range. Both are 6.10 numbers.

Every change of code or word reaches the DCO on the next falling edge, and the first counted FREF edge comes 2.5 cycles after the change. The extra cycle is there because, near the retimer's sampling edge, the phase detector picks the count by extrapolating the two samples before, and for two samples after a change those straddle it. The band search never restarts the phase detector. A measurement starts on the first valid sample after the settling time and is started again if phe_valid falls during it.

| Stage | Measurements | Cycles |
|---|---|---|
| search | 7 of 16 cycles | 147 |
| select | 2 of 64 cycles | 138 |
| gain | 2 of 64 cycles | 138 |
| start and divisions | 2 | 37 |
| total | | 460 (9.2 us) |

A stretch of invalid samples costs at most one measurement again. Acquisition and the 32-cycle lock count add about 40 cycles, so the loop locks about 10 us after reset in the top-level testbench, against a limit of 20 us.

### Gain normalisation

The gain registers hold loop gains that do not depend on the DCO (a = value/256 DCO cycles of correction per reference cycle per cycle of PHE, r = value/4096). The normaliser divides each by the gain K in use, which is the measured K, or register 12 while preset enable is set, and encodes the result as a 4-bit mantissa m and a signed 4-bit shift s, worth m·2^(s−3) tracking units.

The arithmetic is exact integer, and the model's gains follow it. With G the gain code (0 is taken as 1), recip = floor(2^18/G) and P = A·recip for alpha (worth P/2^13 units) or P = R·recip for rho (P/2^17 units). With the leading one of P at bit p, m is P/2^(p−3) rounded half up and s is p − 13 or p − 17, and a mantissa of 16 becomes 8 with s + 1. A shift above 7 saturates at m = 15, s = 7. A shift below −8 gives s = −8 and m = P/2^(F−11) rounded half up, with F the fraction (13 or 17). P = 0 gives m = 0. The rounding error is at most 1/16 of the value, so the bandwidth stays well within 20% of its target. A pass takes 24 cycles and starts whenever a gain register or K changes, and the four pairs change together at its end.

### Coarse moves

In states 5 to 7, with coarse moves enabled (register 5 bit 3), a tracking word whose integer part is below 4 or at least 60 moves the coarse code by one, down or up. On the same falling edge the loop filter adds the measured coarse step to the integrator (code down) or subtracts it (code up), so the DCO frequency does not jump and lock is kept. The integrator is not re-centred. Moves are at least 32 cycles apart, and none is made while the measured step is zero or 32 units or more. Note that after a preset load with no band search since reset the step is unknown, so the code stays where it is.

The step is measured between c and c + 1 of the select stage, so a later move across a different carry of the binary bank is off by that bank's mismatch. In the top-level testbench a move from 32 to 33, with the step measured from 31 to 32, moved the DCO by 13% of a coarse step.

## Registers

Every register resets to a value that you set through a top parameter. The gain defaults suit a tracking unit of 0.5 MHz at 1 GHz (K = 0.01).

| Address | Bits | Name | Reset parameter | Default | Meaning |
|---|---|---|---|---|---|
| 0 | [4:0] | ratio | RATIO_RESET | 20 | N, 16 to 20. A write starts a band search and clears preset enable |
| 1 | [7:0] | alpha_acq | ALPHA_ACQ_RESET | 52 | a = value/256 in the acquisition gear |
| 2 | [7:0] | alpha_trk | ALPHA_TRK_RESET | 32 | a in the tracking gear |
| 3 | [7:0] | rho_acq | RHO_ACQ_RESET | 32 | r = value/4096 in the acquisition gear, 0 turns the integrator off |
| 4 | [7:0] | rho_trk | RHO_TRK_RESET | 8 | r in the tracking gear |
| 5 | [3:0] | control | CONTROL_RESET | 4'b1001 | [0] calibration enable, [1] delay override, [2] gear hold, [3] coarse moves enable |
| 6 | [5:0] | delay | DELAY_RESET | 32 | default and override delay code; reads back the code in use |
| 7 | [6:0] | coarse preset | COARSE_RESET | 64 | reads back the coarse code in use |
| 8, 9 | [7:0] | integrator preset | INTEG_RESET | 16'h8000 | low and high byte, 6.10 tracking units |
| 10 | [7:0] | period preset high | PERIOD_RESET | 12'h500 | period[11:4], DCO period in TDC stages, 8.4 |
| 11 | [7:4], [0] | period preset low, preset enable | PERIOD_RESET, ENABLE_RESET | 0, 0 | period[3:0]; a write with [0] set is a preset load |
| 12 | [7:0] | gain | GAIN_RESET | 82 | write: K preset; read: the K in use |
| 13 | [4:0], [7:5] | retimer window | WINDOW_RESET | 8'h46 | signed lag of the retimer in stages, half width in stages |
| 14 | [7:0] | status | | | read only: [0] lock, [1] loss, [2] calibration done, [3] calibration failed, [7:4] state |
| 15 | [5:0] | calibration result | | | read only: parked code, or register 6 after a failure |

The measured K resets to GAIN_RESET too, so the gains are defined before the first band search.

## Presets

While preset enable is set, the phase detector normalises the TDC fraction by the period preset and the normaliser uses register 12 as K. A write to register 11 with bit 0 set is a preset load: the sequencer cancels any band search, drives the coarse preset, loads the integrator preset into the filter in the acquisition gear, restarts the phase detector and enters acquisition. With ENABLE_RESET set, the logic leaves reset exactly as after a preset load, so a transistor bench starts in lock without any bus traffic. The normaliser's reset values are computed from the same parameters, so the gains are right from the first cycle.

## Phase detector

The decoder finds edges in a three-tap majority of the TDC word, so a tap caught on an edge and resolved the wrong way moves that edge by at most one stage. The end taps count themselves twice, which leaves every clean word decoded exactly as a plain scan would.

The retimer sees FREF a few stages later than the TDC does, so near a CKV falling edge the two can disagree on the CKV phase, and the count is then one off. Set register 13 to the measured lag (position, in whole stages) and a half width of 2 stages. Outside that window around the retimer's sampling edge, the detector reads the phase that the retimer saw from the TDC word at the lag. Inside it, the detector takes the count that brings PHE nearer the value extrapolated from the last two samples, which assumes a steady frequency. On the second sample after a seed only one error is known, and the count nearer that error is taken. A half width of 0 turns the extrapolation off. The characterisation measures the lag at -1.0, +0.3 and -2.1 stages at typical, slow and fast (schematic), so the reset value of 8'h46 must be overwritten with the corner's own lag.

After every restart the reference is seeded so that the first PHE lies in [−1/2, 1/2), so when eps is 3/4 or more the reference is set one cycle back. The seed waits for a sample outside the window (at most eight samples), because there a wrong count would later show as a whole-cycle step, and it waits for the reciprocal of the period when the period has just jumped by more than a stage. phe_valid stays low meanwhile, so units that use PHE, r_v or eps must wait for phe_valid rather than count cycles. r_v − eps is the DCO phase at FREF in cycles.

With preset enable clear, the period is averaged from the CKV high and low times that the TDC shows while the fraction sweeps, and it is held while lock is set.

## Loop filter

Each gain is a 4-bit mantissa m and a signed 4-bit shift s, worth m·2^(s−3) tracking units per DCO cycle of PHE (from 2^−11 to 240). alpha acts on each PHE, rho is added to the integrator each reference cycle, and m = 0 turns a path off. The integrator keeps 21 fraction bits, so no gain rounds a term. The filter moves to the tracking gains on the first sample with lock set, gear hold clear and abs(PHE) < 1/16, and returns to the acquisition gains when lock clears or gear hold is set. At either change the step of the proportional term is added to the integrator, so the word does not jump. A coarse move adds a signed step (6.10 tracking units) to the integrator on the falling edge where the coarse code changes.

## Lock and loss

Lock is set when abs(PHE) stays below 1/8 cycle for 32 cycles and the CKV count over the last 16 reference cycles is within 2 of 16·N. It is cleared when abs(PHE) exceeds 1/2 cycle for 8 cycles or the count check fails, and also whenever the sequencer holds the loop (band search, a preset load). The loss output and status bit 1 are set whenever lock falls, whatever the cause, and cleared at the next lock.

## Flyback calibration

The calibration unit measures the PHE noise at every flyback delay code and parks the dither clock's delay in a quiet part of the line. A start pulse from the sequencer steps the code from 0 to 63. At each code the unit skips 16 valid PHE samples while the loop settles, then sums the square of 256 samples, which makes 64 × 272 = 17,408 reference cycles when phe_valid stays high. A sample with phe_valid low is not counted, so a sweep never finishes while PHE is invalid. A start while the unit is busy restarts the sweep. Each sum is stored as a 12-bit mantissa and a 5-bit exponent, and once the sweep ends all 64 readings are scaled to the largest exponent.

The modulo is found from the autocorrelation of the readings with their mean removed. Each lag from 0 to 17 sums the products of the first 47 codes with the codes that many places later, so every lag uses the same number of terms. The modulo is the first lag of at least 4 codes that is a local maximum, reaches half the zero-lag value, and comes after a lag where the autocorrelation fell below zero. The dip rule keeps the slow fall of a long period from passing as a repeat, and the shortest repeat wins over the spacing of the two largest readings. A parabola through the peak and its neighbours refines the modulo to a sixteenth of a code. The readings one refined period apart are then summed for every offset from 0 to the modulo, and the largest sum among offsets below the modulo marks the first maximum. The code is parked half a refined period after that maximum, where the delay and its drift over supply and temperature are smallest.

Failure is flagged and the default code (register 6) is kept when no lag up to 16 qualifies as a repeat (a flat curve, a silent PHE, or a curve that repeats every 20 codes or more, such as 62.5 codes), or when the average reading at the maxima is less than 1.25 times the mean reading. The analysis after the sweep takes about 600 cycles for a 7-code repeat and about 950 for a 16-code repeat.

The top drives delay from register 6 when the delay is overridden, from the calibration unit while it is busy or has parked successfully, and from register 6 otherwise.

The calibration runs once after lock, so the parked delay must hold as the supply and temperature move. The logic bench case "parked code at the supply and temperature ends" scales the record's flyback delays by their characterised ratios at 1.71 V, 1.89 V, -40 C and 125 C, and requires the parked code to land at least a quarter DCO period from where the noisiest code lands at nominal. It prints the distance at each end, and it fails when the record holds no such ratios.

That case needs the cold start's calibration to park, and on the transistors' own disturbance it does not (a dither update moves CKV by about 1 ps against TDC bins of 13 to 22 ps). The cases "parked code at the line's ends, ring-shaped noise" therefore give the calibration a noise curve at each corner. FREF is jittered at each code in proportion to the rms of the record's disturbance tables where that code's update lands in the ring's cycle, 10 ps rms at the noisiest code, and the model's own disturbance is set to zero. The calibration must park, and the park is then judged at each end as above. These cases test the park rule against the line's drift, not the meter's sensitivity.

## Tests

Run `tests/rtl/run.sh` from anywhere in the repository. It needs Icarus Verilog (`iverilog -g2012`, `vvp`) and Yosys with read_slang, and it exits non-zero if any testbench reports a failure or a tool fails. Every testbench ends with a line `checks = N, failures = M`.

| Testbench | What it checks |
|---|---|
| tdc_decoder_tb | clean words at every rising-edge position for 6 periods (43.7 to 103.8 stages) and 3 duty cycles decode exactly; one bubble on each tap beside every rising and falling edge moves the edge by at most one stage; the rising edge at taps 40/41 with tap 42 bubbled is not taken a period away |
| phase_detector_tb | quarter-cycle offset, whole-cycle errors held at the limit, count unwrap, period averaging, r_v − eps against the true CKV phase on every sample, retimer lags of −8 to +8 stages with the window at the lag, 30 to 70 MHz frequency errors with 6 to 8 stages of lag, a bubble beside an edge in every word, restarts at eps 0 to 0.95 with the first PHE in [−1/2, 1/2) |
| capture_tb | moving q and cv, and a FREF delayed by 0.5 ns, give the same PHE sequence as steady inputs |
| loop_filter_tb | exact words for known PHE with gains from 2^−11 to 240, clamps, sign, rho 0, gear shift below 1/16 only, gear hold, coarse moves with and without a valid PHE, a reference model over 4000 cycles of random inputs, gear shifts in closed loop with the integral at ±2, ±8 and ±14 units, a compensated coarse move in lock against an uncompensated one |
| lock_detect_tb | lock on the 32nd small sample, loss after 8 large ones, the count window of ±2 over 16 cycles |
| flyback_calibration_tb | modulo, park and failure cases of the noise sweep |
| band_search_tb | against a behavioural DCO with six curves and 16 target positions across a step: the best code, the nearer of c and c + 1, K within 3%, the coarse step within 3%, the start word within a unit, 21 cycles a search step, missing samples, restart and cancel |
| gain_normaliser_tb | every gain code from K = 0.004 to 0.02 against exact division, half a mantissa step at most, saturation and zero, outputs held until a pass ends |
| sequencer_tb | every state change: cold start, release after the gains settle, lock, gear shift, calibration once a lock, coarse moves at both ends with their step, ratio write, loss with and without presets, preset load, acquisition time-out, reset with presets |
| reset_tb | no unknown output bit during or after reset, with and without presets (reset_unknowns) |
| top_loop_tb | cold start at N = 16 to lock within 20 us and within 100 ppm, ratio 16 to 20 while locked (loss, then relock at 1.0 GHz), a slow drift through the top tracking end (lock held, frequency jump under 20% of a coarse step), a preset start 50 MHz off and a stuck DCO at N + 1 (no lock flag while the count is wrong) |

The script also synthesises umaret_logic in Yosys, where the check pass must find no problem, and builds the d_cosim wrapper benches/cosim/umaret_cosim.sv. The wrapper sets each reset value from a define of the same name with PRESET_ in place of _RESET (PRESET_RATIO, PRESET_ALPHA_ACQ, PRESET_ALPHA_TRK, PRESET_RHO_ACQ, PRESET_RHO_TRK, PRESET_CONTROL, PRESET_DELAY, PRESET_COARSE, PRESET_INTEG, PRESET_PERIOD, PRESET_GAIN, PRESET_WINDOW, PRESET_ENABLE). The wrapper stops at time zero when PRESET_ALPHA or PRESET_RHO is defined, because those gain codes no longer exist and a bench that sets them would otherwise run with the default gains.
