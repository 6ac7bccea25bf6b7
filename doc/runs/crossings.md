# Block benches at the corner crossings

Each block's shortest bench was run once, outside CI, at four corners that the specification's ranges allow beyond the three sign-off corners. The corners are defined in benches/crossings.toml, which includes signoff/umaret.toml, so every bench and row is the sign-off's own. The runs are the per-run targets of `make crossings` (`signoff sim benches/crossings.toml BENCH --corner C`), on the schematic of this release's blocks with the TDC's dynamic flip-flops, and doc/runs/crossings.txt holds every run's output.

| Crossing | Process | Supply | Temperature | R and C | N |
|---|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high | 20 |
| fast_hot_low | ff | 1.71 V | 125 C | low | 16 |
| slow_low_rc | ss | 1.71 V | 125 C | low | 20 |
| fast_high_rc | ff | 1.89 V | -40 C | high | 16 |

## Results

Every row of the counter, retimer, divider, sdm, tdc, flyback, duty, powerup and supply benches held at every crossing. The misses are below.

| Block | Crossing | Row | Figure | Limit |
|---|---|---|---|---|
| dco | slow_cold | tracking_span | 1.86 largest coarse steps | at least 2.5 |
| dco | slow_cold | coarse_phase_step | 1,800 ps | at most 5 ps |
| dco | fast_high_rc | coarse_phase_step | 1,215 ps | at most 5 ps |

At ss, 1.71 V and -40 C the DCO's coarse steps at the low codes reach 29 MHz, so the tracking span covers only 1.86 of the largest step, and a 63 to 64 move while running slips the ring's phase by about two periods, as it does at ff with high R and C. The same move steps the phase by 2.9 ps at fast_hot_low and 4.9 ps at slow_low_rc. A flyback line on a regulated rail, held back from this release, left regulation at slow_cold with the supply at 1.71 V (rail 1.606 V), and its parked codes moved 0.75 DCO period over the supply there (design failure notes, "Flyback line following the supply").

Selected figures of the rows that held:

| Block | Figure | slow_cold | fast_hot_low | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| dco | f_low, f_high (GHz) | 0.335, 1.282 | 0.506, 1.481 | 0.440, 1.265 | 0.499, 1.910 |
| dco | tracking unit (MHz) | 0.713 | 0.773 | 0.892 | 0.557 |
| dco | drift (ppm) | 12.2 | 0.03 | 0.11 | 1.51 |
| outbuf | worst duty of 20 samples (%) | 46.8 | 52.8 | 52.9 | 52.6 |
| tdc | span (ns), stage (ps) | 2.247, 20.14 | 1.739, 15.53 | 2.394, 21.57 | 1.409, 12.58 |
| flyback | span (ns) | 9.22 | 6.62 | 8.70 | 5.93 |
| powerup | junction ratio | 0.020 | 1.027 | 1.042 | 0.056 |

The misses are not mended in this release and stand under `corner-crossings` in signoff/pending.
