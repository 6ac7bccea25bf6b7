# Attempts at missed rows

Each attempt gives what was changed and the figure it gave, with the run that made it. A row stays in `signoff/pending` until it is met, and after three recorded attempts it stays there until the whole specification is built.

## Deterministic jitter and reference spur (transistors, closed loop)

| Attempt | Change | Figures (typical, slow, fast) | Run |
|---|---|---|---|
| 1 | First closed loop: ten reference cycles on transistors from presets, judged over the last six cycles | 40.3, 106.1, 81.4 ps; -46.8, -34.1, -42.8 dBc | loop bench in one whole `.ci/run` of the first loop (schematic), recorded in doc/runs/loop-corners.md |
| 2 | Window run: ten cycles on transistors in the tracking gear with the calibrated code (32, calibration failed), from the integrator and coarse code that the model's cold start held two cycles before its worst eight-cycle span, judged over the last eight cycles against the model run from the same presets | refused at every corner: +746, +977 and +404 ppm from the model; not judged, 119.9, 154.9 and 64.9 ps and -49.2, -49.3 and -50.8 dBc | `signoff sim signoff/umaret.toml loop --corner C` at each corner on the loop bench of this release (schematic), its window waveforms analysed again by the released analysis code (doc/runs/loop-corners.md) |
| 3 | The record's f_mid taken from a top-level run under the loop's conditions (controls through the loop's kit buffers from vddd, FREF at 50 MHz placed at the lock phase, one whole FREF cycle from 16 to 36 ns), and both coarse neighbours of the chosen code timed | typical: still refused, +298.4 ppm from the model; not judged, 42.3 ps and -51.4 dBc. Slow and fast not run | `signoff sim signoff/umaret.toml loop --corner typical` on a development copy holding that change (schematic), 7,560 s of CPU; the change is not in this release |
| 4 | The DCO reworked (a DC path on every coarse plate, the bank controls buffered and the coarse code retimed inside the block from vdda), vssa and vddd on their own package pins, f_mid and the coarse step taken from the whole top level under the loop's conditions, and the window run started where the model reproduces its worst eight-cycle span | typical: 37.4 ps and -63.2 dBc, the window 85.2 ppm from the model (model over the same cycles 28.4 ps); fast: 5.65 ps and -63.7 dBc, 32.8 ppm from the model (model 6.44 ps); slow: the bench stopped before its transistor runs because the model's worst 0.5 us window was 58.6 ps | one whole `.ci/run` in a clean clone (schematic); the bench now goes on at slow and withholds only the jitter figure |
| 5 | The plates' return node twice as stiff, the dither run timed after 40 ns and the loop-condition and transistor runs' FREF placed after 30 ns, once the ring has settled | typical: 13.75 ps and -65.1 dBc, the window +44.1 ppm from the model (model 13.23 ps); fast: 4.65 ps and -55.7 dBc; slow: refused, the window +189.1 ppm from the model (not judged: 14.4 ps pp, -70.6 dBc), the model's worst 0.5 us window 14.3 ps | `signoff sim signoff/umaret.toml loop --corner C` at each corner on this release (schematic), beside other top-level runs; the slow bench run stopped at its 105-minute time-out after its window run, which was read again by the bench's own analysis code |
| 6 | An estimated route load on every net between blocks, and the modulator's word taken through a holding register | typical: refused, the window +207.4 ppm from the model (not judged: 38.7 ps, -62.8 dBc; model over the same cycles 12.14 ps); fast: 7.00 ps and -58.1 dBc, +73.5 ppm from the model (model 7.17 ps); slow: the bench stopped in its characterisation, whose loop-condition drift check refused coarse 10 at -274.5 ppm | one whole `.ci/run` in a clean clone of commit ff67152 (schematic), nothing beside it |
| 7 | The loop-condition span and its drift check taken over whole reference cycles that hold both periods of every FREF edge, each cycle referred to the word's fraction, and every loop-condition run at least two reference cycles long | typical: refused, the window +194.1 ppm from the model (not judged: 18.1 ps, -62.7 dBc; model 17.13 ps, no start reproducing the worst span within 1 ps); slow: refused, +235.9 ppm (not judged: 46.8 ps, -62.5 dBc; model 16.82 ps); fast: 5.03 ps and -54.9 dBc, +25.2 ppm from the model (model 8.40 ps) | one whole `.ci/run` in a clean clone of commit 098d8b8 (schematic), nothing beside it, 79.0 minutes |
| 8 | The DCO's switched-off coarse plates tied to their own ring node through a return switch (the DCO start-up fix), which lowers the top frequency, so that slow locks at coarse 1 | met at every corner: typical 11.11 ps and -69.6 dBc, the window +7.4 ppm from the model; slow 5.34 ps and -68.4 dBc, +93.1 ppm (model over the same cycles 15.40 ps); fast 6.00 ps and -59.1 dBc, +69.1 ppm | one whole `.ci/run` in a clean clone of development commit b1868ea (folded into 309f7fa) (schematic), nothing beside it; the run stopped at its time limit in the planted faults, after every bench had run |
| 9 | Only the chosen coarse code timed under the loop's conditions, so that the model's cold start, whose calibration then parked at code 7 at typical, sets the window run's delay code | typical: 11.63 ps and -78.5 dBc with delay code 7, +4.7 ppm from the model; fast: 6.05 ps and -58.8 dBc with code 32, +68.9 ppm; slow: no figure, the kernel ended its loop-condition deck for lack of memory | one whole `.ci/run` in a clean clone of development commit 5b0eb79 (folded into 309f7fa) (schematic), nothing beside it |

In the CI run of commit 309f7fa (clean clone, 8 cores, nothing beside it), which ran attempt 9's loop bench unchanged, typical and fast gave attempt 9's figures again, and slow, which attempt 9 could not run, was refused: the window run lay +231.8 ppm from the model over the same cycles (not judged: 18.3 ps, -56.2 dBc) and the lock run +405.9 ppm before its step (not judged: settling error 3.6%, peak error 11.1%). Both runs hold coarse 1 at slow, and the loop-condition deck there moved +1.2 ppm over its span.

In attempt 7 the transistors ran within 45 ppm of the model over the two cycles before the lock run's step at every corner (+44.9, -3.5 and +5.3 ppm, slow, typical, fast), but the window runs at typical and slow stayed beyond 100 ppm. The model's window run, run again outside signoff from that CI run's record and presets, and the PHE and tracking word decoded from that CI run's transistor window run part in their first cycles by one to three TDC stages of PHE. At typical the model read +0.018, -0.015, -0.015, +0.001, +0.001, +0.001 and then +0.018 cycle where the transistors' logic read +0.018 throughout, so the model's tracking word went to 37.125 and 37.000 and came back to 36.875, while the transistors' word went from 36.875 to 36.625 and stayed there. At slow the transistors read +0.064 for three cycles and +0.042 for one where the model read -0.002 and then +0.021, and their word went from 39.500 to 39.000 for three cycles and back to 39.250, where the model's went from 39.625 to 39.375 and stayed. A quarter of a tracking unit is 171 ppm at typical and 217 ppm at slow, so the window's mean frequency parts from the model's by about one proportional step of the word, which the 100 ppm refusal cannot hold; at fast both runs held their PHE and the window came within 25.2 ppm. Which of the TDC's placement against the ring's phase and the ring's phase over the two lead cycles moves the transistors' PHE by those stages has not been separated.

Attempt 1 measured the start transient from presets (finding F1). In attempt 2 the window is refused because the transistors run several hundred ppm faster than the model at the same word, so the TIE is mostly a frequency ramp (746 ppm is 119 ps over 160 ns). The model's worst 0.5 us window over 20 us is 12.7 ps at typical, 24.9 ps at slow and 8.0 ps at fast.

The offset comes from the characterisation, not the loop. The record takes the DCO's frequency from 5 to 16 ns into a top-level run with FREF at 229 MHz, so that the TDC words come quickly, and with the controls driven from ideal 1.8 V sources through 1 kOhm. Variants of that deck at typical and coarse 40 were run to 60 ns outside signoff (one ngspice run each, 732 to 1048 s of CPU).

| Deck | 5 to 16 ns | 45 to 60 ns |
|---|---|---|
| as characterised, 27 units | 0.99738 GHz | 0.99760 GHz |
| FREF at 50 MHz | 0.99796 GHz | 0.99806 GHz |
| FREF at 50 MHz, 23 units | 1.00048 GHz | 1.00060 GHz |
| FREF at 50 MHz, 23 units, controls through the loop's kit buffers from vddd | 1.00073 GHz | 1.00089 GHz |

The record predicts 1.00000 GHz at 23 units, the lock run's preset. Against it, the supplies' settling adds about 110 ppm and FREF at 50 MHz about 460 ppm, because vdda and vddd share one vss package pin and the flip-flops' current lifts the DCO's ground (vss sat at 3.66 mV with FREF at 229 MHz and 3.33 mV at 50 MHz). The buffers add about 290 ppm, since their high level is vddd rather than 1.8 V. That is +890 ppm at coarse 40 once settled, and +730 ppm averaged from 5 to 60 ns, where the lock run drifted at +730 ppm before its step. The next attempt characterised the frequency as the loop runs. A later reading of the edge model showed that it never uses the record's mean coarse step: it interpolates the DCO sweep, so its step from 40 to 39 at typical was 11.22 MHz, the DCO deck's 11.26 MHz scaled to f_mid. The coarse step is therefore not part of the offset at typical. At slow, where the chosen code (22) was a neighbour of the sweep's centre, code 23 had never been timed and was interpolated from code 32, and timing it showed that code running about 930 ppm faster than the interpolation.

In attempt 3 the run under the loop's conditions put f_mid 736 ppm above the 229 MHz deck at typical, 1194 ppm at slow and 496 ppm at fast (the characterisation of that development copy). The window run at typical came to +298.4 ppm from the model. What remains is a slow rise of the ring's frequency that the 20 ns timing window cannot see. A 221 ns run at typical with static controls (2,205 s of CPU, outside signoff) rose by about 175 ppm between the window run's cycles (51 to 211 ns) and the 16 to 36 ns window, with vdda and vddd steady within 10 uV. Over the same time pbias rose 2.6 mV and the flyback line's delay about 12 ps, which goes with the rise but has not been shown to cause it. The next step is to find the slow node and start the top-level runs with it settled, or to time the frequency over the window run's own span (about 40 CPU-minutes a corner).

Attempt 3 is kept out of this release until its slow and fast runs have been made. Its frequency run also adds 7 to 16 CPU-minutes to each characterisation, which took the model bench past its 30-minute limit on a loaded machine.

## Model against transistors (settling and peak phase error)

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | Lock run of 13 reference cycles on transistors from the model's state, comparison gains (proportional path alone, a = 0.36), FREF stepped 0.4 DCO cycle earlier | no figure: the run was judged unlocked | a development copy of the loop bench at typical (schematic), 3,898 s of CPU, with a draft characterisation record whose retimer lag had been set to 6 stages |
| 2 | The same lock run with the final records (retimer window at the measured lag), and the per-cycle phase error referred to the cycles before the step | fast: settling 175.2 ns against the model's 165.8 ns (5.7%), undershoot 28.1% against 24.2% (16.0%); typical and slow: not settled within 13 cycles, the model settling in 166.5 and 174.0 ns | `signoff sim signoff/umaret.toml loop --corner C` at each corner on the loop bench of this release (schematic); the typical and slow lock runs analysed again by the released code, because the bench's first analysis took its offset after the step and called a slip |
| 3 | The lock run with the record's f_mid taken under the loop's conditions (see attempt 3 above) | typical: settling 182.2 ns against the model's 166.2 ns (9.6%, met), undershoot 26.7% against 22.2% (20.1%, just over the 20% limit). Slow and fast not run | `signoff sim signoff/umaret.toml loop --corner typical` on the development copy of attempt 3 above (schematic); not in this release |
| 4 | The lock run on the reworked DCO and supplies, with the pre-step offset from the model printed and the comparison refused above 100 ppm when no twin runs | fast: settling 166.9 ns against the model's 168.1 ns (0.70%), undershoot 21.8% against 22.2% (2.09%), 4.2 ppm from the model before the step; typical: refused at +237.6 ppm (unjudged 4.0% and 10.1%); slow: not run, the bench having stopped on the model's window | one whole `.ci/run` in a clean clone (schematic) |
| 5 | The lock run's FREF placed after 30 ns on the DCO of this release (see attempt 5 above) | typical: settling 2.63%, undershoot 2.44%, -25.1 ppm from the model before the step; fast: 0.005% and 5.54% (0.90% and 8.86% less each run's twin, doc/runs/loop-twin-fast.txt); slow: the lock run read locked when read again by the bench's analysis code, but its comparison was not taken before the bench's time-out | `signoff sim signoff/umaret.toml loop --corner C` and `make loop-twin CORNER=fast` on this release (schematic) |
| 6 | The lock run with the route loads and the modulator's holding register (see attempt 6 above) | typical: settling 12.17%, undershoot 33.83%, -64.0 ppm from the model before the step; fast: 1.04% and 0.41%, +36.9 ppm; slow: not run, the bench having stopped in its characterisation | one whole `.ci/run` in a clean clone of commit ff67152 (schematic) |
| 7 | The lock run with the loop-condition span over whole reference cycles (see attempt 7 above) | slow: settling 16.53%, undershoot 39.65%, +44.9 ppm from the model before the step; typical: 11.22% and 35.35%, -3.5 ppm; fast: 0.15% and 6.83%, +5.3 ppm | one whole `.ci/run` in a clean clone of commit 098d8b8 (schematic) |
| 8 | The lock run on the DCO with return switches (see attempt 8 above) | typical: settling 1.98%, undershoot 4.73%, +1.7 ppm from the model before the step; fast: 4.15% and 12.77%, +7.3 ppm; slow: refused at +249.6 ppm (not judged: 4.2% and 19.3%) | one whole `.ci/run` in a clean clone of development commit b1868ea (folded into 309f7fa) (schematic) |
| 9 | The lock run with only the chosen coarse code timed under the loop's conditions (see attempt 9 above) | typical: settling 1.98%, undershoot 5.62%, +73.9 ppm from the model before the step; fast: 4.15% and 12.77%, +7.3 ppm; slow: no figure (see above) | one whole `.ci/run` in a clean clone of development commit 5b0eb79 (folded into 309f7fa) (schematic) |

In attempt 7 the lock runs started within 45 ppm of the model at every corner, so the step comparison is judged everywhere. Settling agrees within 16.5%, but the transistors' undershoot is larger than the model's at slow and typical: 26.7% and 27.6% of the step against the model's 19.1% and 20.4% (peak errors 39.7% and 35.3%); at fast 22.3% against 23.9%. Since the route loads (attempt 6) the typical undershoot error rose from 2.44% (attempt 5, bench run) to 33.8% and 35.3%, while the fast corner's stayed under 7%. The route loads change the modulator's and the TDC's timing that the loop equations take from the record; which of them the model does not follow has not been found.

In attempt 8 both rows are met at typical and fast. At slow the lock run's two cycles before the step ran +249.6 ppm from the model, while the window run, from other presets, ran +93.1 ppm from it. Both runs hold coarse 1, near the top of the slow corner's range, where the coarse step is 15.3 MHz. The loop-condition deck at that code moved +1.2 ppm from its first reference cycle to its last, so the offset does not come from a ring still settling in that deck.

In attempt 1 the retimer window was set 7 stages away from the measured lag, and the logic took the count a whole cycle off when the step moved FREF onto the CKV falling edge. In attempt 2 the response's shape follows the model at every corner, but at typical and slow the transistors run about 750 and 980 ppm faster than the model at the same word, and the proportional loop needs a static phase error for that. The transistor phase error therefore ends 0.06 and 0.10 cycle from the model's, outside the 10% band. The cause is the characterisation's frequency (see the deterministic jitter section above).

## Logic bench

| Attempt | Change | Failures | Run |
|---|---|---|---|
| 1 | First logic bench around the model, with the corner records of the characterisation | 3: retimer lags, cold-start calibration at typical, parked code at the supply ends | `signoff sim signoff/umaret.toml logic` on the schematic records |
| 2 | The phase detector judges the second sample after a seed against the first error, where it used the plain rule inside the retimer window | the retimer-lag case passes (17 lags, PHE within 0.024 cycle of the true phase) | `python3 -m benches.logic --only lags` |

The two cases that still fail come from the design, not the logic. A dither update moves CKV by at most 0.6 ps at typical, far below the 16 ps TDC bins, so the noise meter reads a flat curve (largest reading 1.22 times the mean in the last logic bench run) and the calibration flags failure and keeps its default code, as it must. The check of the parked code at the supply and temperature ends now has the flyback delay at 1.71 V, 1.89 V, -40 C and 125 C in the record, but it needs a parked code.

The cases "parked code at the line's ends, ring-shaped noise" were then added, one a corner, to judge the park over the supply and temperature ends without the meter's floor in the way. Typical passes (0.285 period at 1.71 V), and slow and fast fail (0.221 period at 1.89 V and 0.185 period at 1.71 V), because the flyback line follows the supply (review-c5 in `signoff/pending`). Four of the 25 cases therefore fail in the logic bench of the whole `.ci/run` of this release.

## Start-up drift (dco bench, the project's own row)

The row holds the frequency at code 63 between 20 to 40 ns and 180 to 200 ns after start-up within 20 ppm.

| Attempt | Change | Drift (typical, slow, fast) | Run |
|---|---|---|---|
| 1 | The first DCO, whose switched-off coarse plates float | 130.2, 131.9, 101.9 ppm | `signoff sim signoff/umaret.toml dco --corner C` on the first DCO (schematic) |
| 2 | Every plate returned through 125 kOhm of res_xhigh_po to an internal node at 0.36 of the supply, cut while its unit is switched in, the node held by res_high_po and 3.2 pF of MIM, and the coarse register clocked from ring1 | 20.06, 15.4 ppm; fast not run | the same bench on a development netlist (schematic) |
| 3 | The same with 5 pF on the return node and the register clocked from ring3 | 3.1, 22.1, 0.97 ppm | the same bench on the DCO of the previous release (schematic) |
| 4 | The return node's divider twice as wide (0.5 kOhm, 2.5 ns with the 5 pF), and the drift run timed at 200 steps a period in place of 50 | 0.44, 4.58, 0.44 ppm: met | `signoff sim signoff/umaret.toml dco --corner C` at each corner on the DCO of this release (schematic) |

Before attempt 2, a return node of 28 and 15 kOhm with 1.3 pF (13 ns) let the off plates' start-up charge kick it, and the drift reached 199 ppm.

Before attempt 4, 200 ns runs of the dco bench's deck at code 63 outside signoff separated the two changes. With the wider divider alone, at 28 ps steps, the frequency over 20 to 40 ns lay 5.0 ppm from 180 to 200 ns at slow and 0.2 ppm at typical (a divider four times as wide gave 1.1 and 1.4 ppm for 1.2 mA more, and halving the resistors' length in place of doubling their width moved the node to 0.37 and 0.40 of the supply, because the kit resistor's heads do not scale). The dco bench on the wider divider at 50 steps a period still read 19.9 ppm at typical, and its 20 ns windows wandered by up to 23 ppm with a pattern that changed with the step, which a 7 ps step removed (design failure notes, "Frequency wander from the time step").

## Coarse phase step (dco bench, the project's own row)

The row holds the phase step of a 63 to 64 move while the ring runs within 5 ps of an ideal move, the period stepping from its value before the move to its value 20 to 40 periods after it at the instant the bit-6 gates rise through half the supply.

| Attempt | Change | Phase step (typical, slow, fast) | Run |
|---|---|---|---|
| 1 | The first DCO, with bit 6 on 64 switch gates through the same 1 kOhm as bit 0 on one | -79.8, -200.4, -35.0 ps | `signoff sim signoff/umaret.toml dco --corner C` on the first DCO (schematic) |
| 2 | Each group of plates switched by its own flip-flop while its ring node is low | about -13 ps, and +12 to +15 ps with the switch instant 0.1 period later; slow and fast not run | a 45 ns ngspice deck of the 63 to 64 move at typical on a development netlist, outside signoff |
| 3 | One coarse register on one edge from ring1, each bit's stages scaled to its load | 9.3, 13.7, 19.5 ps | the dco bench on a development netlist (schematic) |
| 4 | The register clocked from ring3 | 9.0, 12.5, 20.9 ps (slow leading, the others lagging) | the dco bench on the DCO of the previous release (schematic) |
| 5 | The plates' return node twice as stiff, and the move timed at 200 steps a period | 9.74, 13.46, 18.61 ps (slow leading, the others lagging) | `signoff sim signoff/umaret.toml dco --corner C` at each corner on the DCO of this release (schematic) |

The bank that replaced the plates' paths to mid-rail with return switches to their own ring node, made so that the ring starts at every code, steps the phase by 141.8, 216.3 and 87.9 ps (typical, slow, fast, `signoff sim signoff/umaret.toml dco --corner C` on that bank). It was not an attempt at this row, and it moved the row further from its limit.

With one edge, two of the three ring nodes always switch their plates away from their low level, and switching each group at its own node's low level left a step whose sign followed a tenth of a period of timing. The step is within a cycle's share of the coarse step (about 11 ps a period at 1 GHz) and it occurs only when the loop moves its coarse code in lock.

In attempt 4 the transistors followed the model at fast within 33 ppm, and the step comparison agreed there within 0.7 and 2.1%. At typical the lock run ran +237.6 ppm from the model over the two cycles before its step, while the window run, later in its run, was within 85.2 ppm. The reworked DCO moves several hundred ppm in its first 30 ns, and the characterisation timed the loop-condition frequency from 11 to 51 ns, where it drifted 73 ppm at typical and 264 to 295 ppm at slow, and the dither unit inside the same span (design failure notes, "Reworked DCO settling over the first tens of nanoseconds"). The next attempt starts every characterisation deck's timing and the transistor runs' FREF placement once the ring has settled. The twin run of `make loop-twin` was not run at any corner.
