# Block benches at the corner crossings

Each block's shortest bench was run once, outside CI, at four corners that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, which includes signoff/umaret.toml, so every bench and row is the sign-off's own. The runs are the per-run targets of `make crossings` (`signoff sim benches/crossings.toml BENCH --corner C`), on the schematic of this release's blocks with the TDC's dynamic flip-flops, and doc/runs/crossings.txt holds every run's output.

| Crossing | Process | Supply | Temperature | R and C | N |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | 20 |
| fast_hot_low | ff | 1.71 V | 125 C | low | 16 |
| slow_low_rc | ss | 1.71 V | 125 C | low | 20 |
| fast_high_rc | ff | 1.89 V | -40 C | high | 16 |

## Results

The dco and startup benches were rerun at every crossing on the DCO of this release, whose switched-off coarse plates are tied to their ring node, by `make crossings-dco` (doc/runs/crossings-dco.txt). Every other bench's run in doc/runs/crossings.txt was made on the bank before it, whose off plates returned to a mid-rail node, and the duty, powerup and supply benches, which hold the DCO, have not been rerun at the crossings since.

Every row of the startup, counter, retimer, divider, sdm, tdc, flyback, duty, powerup and supply benches held at every crossing. Every DCO row held except its 63 to 64 phase step, which is open at every corner.

| Block | Crossing | Row | Figure | Limit |
|---|---|---|---|---|
| dco | slow_cold | coarse_phase_step | 2,109 ps | at most 5 ps |
| dco | fast_high_rc | coarse_phase_step | 1,425 ps | at most 5 ps |
| dco | fast_hot_low | coarse_phase_step | 140.5 ps | at most 5 ps |
| dco | slow_low_rc | coarse_phase_step | 143.4 ps | at most 5 ps |

At ss, 1.71 V and -40 C, and at ff with high R and C, a 63 to 64 move while running slips the ring's phase by one to two periods. A flyback line on a regulated rail, held back from this release, left regulation at slow_cold with the supply at 1.71 V (rail 1.606 V), and its parked codes moved 0.75 DCO period over the supply there (design failure notes, "Flyback line following the supply").

Selected figures of the rows that held:

| Block | Figure | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| dco | f_low, f_high (GHz) | 0.329, 1.092 | 0.496, 1.247 | 0.430, 1.054 | 0.492, 1.656 |
| dco | tracking span (largest coarse steps) | 2.53 | 4.66 | 4.75 | 2.77 |
| dco | tracking unit (MHz) | 0.751 | 0.782 | 0.881 | 0.562 |
| dco | drift (ppm) | 0.013 | 0.041 | 0.377 | 0.006 |
| startup | fewest CKV rises in 20 ns | 10 | 14 | 12 | 15 |
| outbuf | worst duty of 20 samples (%) | 46.8 | 52.8 | 52.9 | 52.6 |
| tdc | span (ns), stage (ps) | 2.247, 20.14 | 1.739, 15.53 | 2.394, 21.57 | 1.409, 12.58 |
| flyback | span (ns) | 9.22 | 6.62 | 8.70 | 5.93 |
| powerup | junction ratio | 0.020 | 1.027 | 1.042 | 0.056 |

The phase step stands under `corner-crossings` and `umaret:spec:coarse_phase_step` in signoff/pending.
