# Loop bench at the three corners

## Lock and window runs from the model's state

From `signoff sim signoff/umaret.toml loop --corner C` at each corner, the three corners side by side, on the loop bench of this release (schematic). The bench characterised the blocks, ran the model's cold start through calibration (failed at every corner, delay code 32), and ran the lock run (13 cycles, comparison gains, 0.4-cycle FREF step at cycle 2) and the window run (10 cycles, tracking gear) side by side. At typical and slow the bench then stopped in its first settling analysis, which called the step a slip (doc/design_failures.md). The typical and slow lock runs and all three window runs were analysed again from their waveforms by the released analysis code, and those figures are marked below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Model: median and worst 0.5 us window | 10.6, 12.7 ps | 19.0, 24.9 ps | 7.6, 8.0 ps |
| Lock run: FREF before a CKV rise, first edge | 0.180 | 0.122 | 0.202 |
| Lock run: clk_out edges in every cycle | 20 | 20 | 16 |
| Lock run: retimed count steps | 19 at the step and 21 after it, else 20 | 19 at the step and 21 after it, else 20 | 15 at the step and 17 after it, else 16 |
| Lock run: CKV frequency against the word, characterised unit | -0.626, -0.630 MHz | -0.869, -0.927 MHz | -0.303, -0.305 MHz |
| locked | 1 | 1 | 1 |
| Lock run: settling, transistors and model | not settled, 166.5 ns (again) | not settled, 174.0 ns (again) | 175.2, 165.8 ns |
| Lock run: undershoot, transistors and model | 37%, 23.6% of the step (again) | 49%, 26.4% (again) | 28.1%, 24.2% |
| settling_error_pct, peak_error_pct | | | 5.72, 15.95 |
| Window run: frequency from the model over the same cycles | +746 ppm (again) | +977 ppm (again) | +404 ppm (again) |
| Window run, refused and not judged: TIE, spur | 119.9 ps, -49.2 dBc (again) | 154.9 ps, -49.3 dBc (again) | 64.9 ps, -50.8 dBc (again) |
| Supply power, last 8 cycles of the lock and window runs | 12.10, 12.11 mW (again) | 10.74, 10.72 mW (again) | 12.16, 12.14 mW |
| CPU seconds: characterisation, window run, lock run | 426, 2734, 3324 | 398, 2624, 3221 | 458, 2766, 3251 |
| Wall time of the bench | 65.5 min | 63.3 min | 64.8 min |

The transistors run faster than the model at the same word at every corner, which refuses each window and, at typical and slow, leaves the proportional loop with a static phase error outside the settling band. doc/attempts.md gives the cause found so far.

## In CI, with the new registers

From one whole run of `.ci/run` in a clean clone, on 8 cores, of this release before its last edits (which touched only documents and the reasons in the list of open items). The logic now holds band search, the sequencer and the calibration, and the loop bench drives it through the register presets (gains 52 and 32 in both gears, calibration, coarse moves and gear hold off, retimer window at position 0). The transistor deck restores ngspice's transient tolerance (doc/runs/loop-cpu.md), and the ten-cycle window is logged, not judged.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Settling run: settling_ns, peak_error_cycles | 1129.5, 0.049 | 1349.5, 0.049 | 977.2, 0.044 |
| Transistor run: count steps | all 20 | all 20 | all 16 |
| Transistor run: PHE | +0.038 to -0.126 | +0.067 to -0.260 | +0.069 to -0.076 |
| Transistor run: window mean frequency error | +829 ppm | +1219 ppm | +816 ppm |
| locked | 1 | 1 | 1 |
| Window TIE and spur, logged only | 98.2 ps, -34.2 dBc | 149.5 ps, -31.2 dBc | 98.2 ps, -36.7 dBc |
| power_mw | 12.12 | 10.73 | 12.15 |
| CPU seconds, transistor run | 2959 | 2896 | 2868 |
| CPU seconds, whole bench | 3549 | 3443 | 3696 |

The transistor runs still start several hundred ppm away from the frequency that the presets expect, and with the lower normalised gains the loop takes longer to pull that in, so the logged window carries more of the start transient than before.

## In CI, with FREF placed from the ring's phase

From one whole run of `.ci/run` in a clean clone, on 8 cores, of this release before its last edits (which touched only documents, the list of open items and the loop bench's time-out). The three corners ran side by side. The whole CI run took 85 minutes, and the loop bench at fast took 78 minutes of it.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Top level: stages a period, stage | 61.23, 16.38 ps | 47.75, 21.02 ps | 96.33, 13.01 ps |
| First FREF edge, before a CKV rise | 10.856 ns, 0.254 cycle | 11.082 ns, 0.181 cycle | 10.652 ns, 0.297 cycle |
| Transistor run: PHE | +0.038 to -0.093 | +0.046 to -0.185 | +0.069 to -0.098 |
| Transistor run: count steps | all 20 | all 20 | all 16 |
| Window mean frequency error | -90 ppm | +742 ppm | +171 ppm |
| locked | 1 | 1 | 1 |
| djitter_pp_ps (last 6 cycles) | 40.3 | 106.1 | 81.4 |
| ref_spur_dbc | -46.8 | -34.1 | -42.8 |
| power_mw | 12.09 | 10.72 | 12.12 |
| settling_ns, peak_error_cycles (settling run) | 605, 0.030 | 1623, 0.043 | 490, 0.029 |
| CPU seconds, whole bench | 3837 | 3320 | 4654 |
| CPU seconds, transistor run | 3429 | 2955 | 4035 |

Each run starts within 0.07 cycle of lock and counts N in every cycle, so the right count and a correction of the right sign hold at every corner. PHE still walks by up to 0.2 cycle, because the whole top level runs away from the frequency that the presets expect, by amounts that the window means show. The jitter and spur of that window measure the correction, not jitter in lock.

## Before FREF was placed

These runs were made with `signoff sim signoff/umaret.toml loop --corner C`, one corner at a time, in copies of the working tree of this release taken before the transistor run learned to place FREF from the ring's own phase. In them the first FREF edge fell at 10 ns, at whatever phase the ring had then. Everything else (characterisation, presets, settling run, transistor deck and judgement) is as released. Each run used one thread.

### Figures

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| DCO fit: coarse code, tracking unit | 40, 0.630 MHz | 22, 0.922 MHz | 103, 0.304 MHz |
| Top level: stages a period, stage | 61.23, 16.38 ps | 47.75, 21.02 ps | 96.33, 13.01 ps |
| TDC fraction less the CKV fraction | 0.096 cycle | 0.169 cycle | 0.053 cycle |
| Settling run: lock set at cycle | 42 | 38 | 37 |
| settling_ns, peak_error_cycles | 605, 0.030 | 1623, 0.043 | 490, 0.029 |
| Transistor run: first PHE | -0.093 | +0.130 | +0.600 |
| Transistor run: count steps | all 20 | all 20 | 16 16 17 16 16 16 16 16 |
| Transistor run: word against PHE | -22.8 units a cycle | -16.7 units a cycle | -49.4 units a cycle |
| Transistor run: largest abs(PHE) | 0.126 | 0.206 | 0.600 |
| locked | 1 | 1 | bench stopped |
| djitter_pp_ps (last 6 cycles) | 97.5 at -870 ppm | 178.2 at +1393 ppm | |
| ref_spur_dbc | -36.2 | -30.0 | |
| power_mw | 12.10 | 10.74 | |
| CPU seconds, whole bench | 3531 | 3103 | 4157 |
| CPU seconds, transistor run | 3151 | 2757 | 3626 |

The TDC fraction offset is printed by the release's characterisation code, which was run afterwards on the raw files of these characterisation runs.

### Reading them

At typical and slow the transistor run counts N in every cycle, corrects in the right direction and keeps abs(PHE) under a quarter cycle, so `locked` is 1. The tracking word still moves over the ten cycles, because the DCO on the whole top level runs 0.9 to 1.4 MHz away from the frequency that the presets expect. The last six cycles therefore carry a frequency error of hundreds of ppm, and the TIE and spur figures of that window measure the correction, not jitter in lock.

At the fast corner the first FREF edge fell where the logic's first PHE was +0.60 cycle. The loop pulled that in with the tracking word at its lower end, counted 17 in one cycle, and the window check stopped the bench with a missing edge. The release's transistor run pauses at 10 ns, reads the last CKV rise, and places FREF so that the logic starts 0.1 cycle from lock. A 1-cycle check of that deck at typical placed FREF 0.251 cycle before a CKV rise against the 0.254 asked for.
