# Attempts at missed rows

Each attempt gives what was changed and the figure it gave, with the run that made it. A row stays in `signoff/pending` until it is met, and after three recorded attempts it stays there until the whole specification is built.

## Deterministic jitter and reference spur (transistors, closed loop)

| Attempt | Change | Figures (typical, slow, fast) | Run |
|---|---|---|---|
| 1 | First closed loop: ten reference cycles on transistors from presets, judged over the last six cycles | 40.3, 106.1, 81.4 ps; -46.8, -34.1, -42.8 dBc | loop bench in one whole `.ci/run` of the first loop (schematic), recorded in doc/runs/loop-corners.md |

That window fell while the loop still corrected the frequency by which the whole top level missed its presets (-90, +742 and +171 ppm), so it measured the start transient. The ten-cycle run now logs the window's TIE and spur without judging them, and both rows wait for the window run, which starts from the model's state in the tracking gear. No transistor window run has been made yet. The model's worst 0.5 us window over 20 us is 12.7 ps at typical, 24.9 ps at slow and 8.0 ps at fast (model bench in one whole `.ci/run`, schematic characterisation).

## Model against transistors (settling and peak phase error)

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | Lock run of 13 reference cycles on transistors from the model's state, comparison gains (proportional path alone, a = 0.36), FREF stepped 0.4 DCO cycle earlier | no figure: the run was judged unlocked | a development copy of the loop bench at typical (schematic), 3,898 s of CPU, with a draft characterisation record whose retimer lag had been set to 6 stages |

From the lock point FREF sits about 0.15 of a period before a CKV rise, so a 0.4-cycle step that crosses no rise moves FREF onto the CKV falling edge, where the retimer samples. The retimer then read one count low, as it must, and with the retimer window set 7 stages away from the measured lag the logic took the count a whole cycle off (PHE +1.31) and threw the word to its end. The final characterisation puts the lag at -1.0, +0.3 and -2.1 stages, and the run has to be repeated with it. clk_out counted 20 edges in every cycle, and the CKV frequency against the word gave -0.629 MHz a unit against the characterised 0.630.

## Logic bench

| Attempt | Change | failures of 22 cases | Run |
|---|---|---|---|
| 1 | First logic bench around the model, with the corner records of the characterisation | 3: retimer lags, cold-start calibration at typical, parked code at the supply ends | `signoff sim signoff/umaret.toml logic` on the schematic records |
| 2 | The phase detector judges the second sample after a seed against the first error, where it used the plain rule inside the retimer window | the retimer-lag case passes (17 lags, PHE within 0.024 cycle of the true phase) | `python3 -m benches.logic --only lags` |

The two cases that still fail come from the design, not the logic. A dither update moves CKV by at most 0.6 ps at typical, far below the 16 ps TDC bins, so the noise meter reads a flat curve (largest reading 1.02 times the mean) and the calibration flags failure and keeps its default code, as it must. The supply-end check needs a parked code and the flyback delay's supply sensitivity, which the characterisation does not give yet.
