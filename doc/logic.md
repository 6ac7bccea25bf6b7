# Umaret logic

The logic closes the phase loop at the reference rate. It runs on FREF alone, with an asynchronous reset (rst_n, active low) that is released on a FREF rising edge. On the FREF falling edge it captures the TDC word q and the retimed count cv, which settle about 0.15 ns and 1 to 2.5 ns after FREF rises. On the next rising edge it forms the phase error PHE, and on the falling edge after that the loop filter updates the DCO word. The word therefore changes 1.5 reference cycles after the FREF edge that was measured, and half a cycle away from the TDC's sampling edge.

PHE is the reference phase k·N minus the variable phase, plus the TDC fraction, minus a quarter cycle. It is a signed number of DCO cycles with 10 fractional bits (phe[15:0]), and it holds at its limits rather than wrapping under a sustained frequency error. In lock, FREF sits a quarter DCO period before a CKV rising edge. A positive PHE means that CKV lags, and the filter then lowers the word, because every set t, c or d bit switches capacitance in and lowers the DCO frequency.

The units are one a file under rtl/: tdc_decoder, phase_detector, loop_filter, lock_detect, registers and the top umaret_logic. Band search, the sequencer and the flyback calibration are not yet part of it, so the coarse code comes straight from its register.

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
| lock, loss | out | 1, 1 | lock flag, and the flag that a lock was lost |
| phe | out | 16 | phase error monitor |

## Registers

Every register resets to a value that you can set through the top's parameters (RATIO_RESET, ALPHA_RESET, RHO_RESET, DELAY_RESET, COARSE_RESET, INTEG_RESET, PERIOD_RESET, ENABLE_RESET). The defaults are listed below.

| Address | Bits | Name | Default | Meaning |
|---|---|---|---|---|
| 0 | [4:0] | ratio | 20 | N, 16 to 20 |
| 1 | [3:0], [7:4] | alpha codes | 13, 12 | proportional gain in acquisition and tracking, 2^(code−8) tracking units per cycle of PHE |
| 2 | [3:0], [7:4] | rho codes | 9, 7 | integral gain in acquisition and tracking, same form, per reference cycle |
| 3 | [5:0] | delay | 32 | flyback delay code |
| 4 | [6:0] | coarse preset | 64 | coarse code |
| 5, 6 | [7:0] | integrator preset | 32.0 | low and high byte, 6 integer and 10 fractional bits of tracking units |
| 7, 8 | 7[7:0], 8[7:4] | period preset | 80.0 | DCO period in TDC stages, 8.4 fixed point |
| 8 | [0] | preset enable | 0 | use the presets (see below) |
| 9 | [1:0] | status | | read only, [0] lock, [1] loss |
| 10 | [6:0] | coarse readback | | read only, the coarse code in use |
| 11 to 15 | | reserved | | read as 0 |

The defaults suit a tracking unit of 0.5 MHz at 1 GHz and give a tracking bandwidth near 1.3 MHz. Scale the codes by the tracking gain that you measure at the chosen band.

## Presets

While preset enable is set, the TDC fraction is normalised by the period preset. A write to register 8 with bit 0 set also loads the integrator from its preset, puts the filter in the acquisition gear and restarts the phase detector, which then seeds its phase from the next count. A transistor bench can start in lock without any bus traffic by setting ENABLE_RESET and the other reset values, because reset has the same effect as that write. With preset enable clear, the period is averaged from the CKV high and low times that the TDC shows while the fraction sweeps, and it is held while lock is set.

## Lock and gears

Lock is set when abs(PHE) stays below 1/8 cycle for 32 cycles and the CKV count over the last 16 reference cycles is within 2 of 16·N. It is cleared, and loss set, when abs(PHE) exceeds 1/2 cycle for 8 cycles or the count check fails. The filter moves to the tracking gains after lock, on the first cycle with abs(PHE) below 1/16, and returns to the acquisition gains when lock is cleared. At either change the step of the proportional term is added to the integrator, so the word does not jump.

## Units still to come

Band search, the sequencer and the flyback calibration are not built yet. They must follow these rules, which came out of the plan's second review.

| Unit | Rule |
|---|---|
| flyback calibration | The modulo is the shortest repeat of the whole noise curve, taken from its autocorrelation and limited to the codes that one DCO period can span, never the spacing of the two largest readings, because noise can make those two periods apart. |
| flyback calibration | The delay is parked half a modulo after the first maximum in the line, where the delay and its drift over supply and temperature are smallest. |
| sequencer | When the tracking word comes within 4 units of an end in lock, the coarse code moves by one and the integrator is shifted by one coarse step in tracking units (from the c, c+1 and tracking-gain measurements), not re-centred, so the frequency does not jump. |

## Tests

Run `tests/rtl/run.sh` from anywhere in the repository. It needs Icarus Verilog (`iverilog -g2012`, `vvp`) and Yosys with read_slang, and it exits non-zero if any testbench reports a failure or a tool fails.

| Testbench | What it checks |
|---|---|
| phase_detector_tb | quarter-cycle offset, whole-cycle frequency errors without wrapping, count unwrap over 600 cycles, seeding after restart, continuity with the retimer 1.5 stages early or late, period averaging |
| capture_tb | moving q and cv, and a FREF delayed by 0.5 ns, give the same PHE sequence as steady inputs |
| loop_filter_tb | exact words for known PHE, clamps, sign, a reference model over random PHE, gear shifts with the integral at ±2, ±8 and ±14 units |
| lock_detect_tb | lock on the 32nd small sample, loss after 8 large ones, the count window of ±2 over 16 cycles |
| reset_tb | no unknown output bit during or after reset (reset_unknowns) |
| top_loop_tb | lock from 8 units off, loss after a ratio write, no lock 50 MHz off |

The script also synthesises umaret_logic in Yosys and builds the d_cosim wrapper benches/cosim/umaret_cosim.sv, whose reset values you set with -D (PRESET_RATIO, PRESET_ALPHA, PRESET_RHO, PRESET_DELAY, PRESET_COARSE, PRESET_INTEG, PRESET_PERIOD, PRESET_ENABLE).
