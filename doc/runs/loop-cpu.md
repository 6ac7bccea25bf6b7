# CPU time of the transistor loop run

The transistor loop run simulates the whole top level (about 3,400 MOSFETs) with the logic in Icarus, joined to it through d_cosim, 120 adc_bridge inputs and 96 dac_bridge outputs. With KLU a time point costs about 0.12 s of CPU on this machine, at about four Newton iterations, and the 10 ps maximum step sets the number of points. The run's CPU time is therefore the number of time points it takes, and this record explains where the extra points of the first loop came from and how they were removed.

## Cause of the rejected time points

ngspice lowers the truncation tolerance trtol from 7 to 1, for the whole circuit, as soon as the circuit holds any XSPICE device. It says so once in the log ("Reducing trtol to 1 for xspice 'A' devices"). An `option trtol` line cannot undo this, which is why changing trtol made no difference in the first loop. Under trtol = 1 the local truncation error check cuts the step far more often, so the run takes more points and rejects about one in six of them.

The transistor deck of the loop bench now sets the shell variable `xtrtol` to 7 in its control block, before `tran`. The loop run then integrates under the same step control as the characterisation decks, which hold no XSPICE device.

The bridges themselves are not the cause. The threshold of every adc_bridge stays at half the supply, exactly as before, so a TDC tap held between the rails still reaches the logic as whichever bit its level gives.

## Short runs

Each run below is the bench's own transistor deck at the typical corner (presets of the first loop: coarse 40, integrator 0x5ffe, period 0x404), changed only as the first column says, with one thread and KLU. The deck runs 10 ns with FREF held low, places FREF from the ring's last CKV rise and runs on to 33 ns. Counts are ngspice's own (`rusage all`). CPU times were taken while other simulations shared the machine, so they scatter by about 20%, and the time point counts are the figures to compare.

| Deck | Points to 10 ns | Rejected to 10 ns | Points to 33 ns | Rejected to 33 ns | CPU s |
|---|---|---|---|---|---|
| as released | 1,583 | 302 | 4,862 | 826 | 604 |
| no XSPICE device (controls held by sources at the presets) | 1,081 | 37 | 3,446 | 78 | 536 |
| adc_bridges and d_cosim only, no dac_bridge | 1,609 | 309 | 4,896 | 841 | 674 |
| q bridged from ground | 1,584 | 302 | 4,862 | 826 | 708 |
| only q bridged, FREF, reset and cv from ground | 1,584 | 302 | 4,866 | 830 | 627 |
| thresholds at 20% and 80% of the supply | 1,584 | 302 | 4,870 | 828 | 620 |
| every bridge input from ground, no dac_bridge | 1,608 | 309 | | | 324 (to 10 ns) |
| every bridge input from ground, dac_bridges driving the banks | 1,583 | 302 | | | 203 (to 10 ns) |
| bridge delays of 100 ps | 1,583 | 302 | | | 239 (to 10 ns) |
| `option convabsstep=10` | 1,583 | 302 | | | 236 (to 10 ns) |
| `set xtrtol=7` | 1,087 | 39 | 3,446 | 75 | 434 |
| `set xtrtol=7` and `option bypass=1` | 1,045 | 14 | 3,399 | 45 | 485 |

With FREF held low and reset released at 5 ns no bridge input moves, yet the first 10 ns already carry the extra points, and grounding any group of inputs, changing thresholds or delays, or removing the output bridges changes nothing. With `set xtrtol=7` the deck takes the points of the deck without any XSPICE device.

## Device bypass

Device bypass was tried on the `xtrtol` deck. It saved no CPU time in this run, and it changed the result: the ring ran 875 ppm faster than without it over the 22 clk_out edges after the first FREF edge, and FREF was placed 41 ps earlier because the ring's phase at 10 ns had moved. That is far outside the 1 ps and 100 ppm allowed, so bypass stays off.

The tolerance change moves the ring as well, by -53 ppm and at most 1.6 ps over the same 22 edges against the released deck. This is the step-control difference that the characterisation would otherwise not share with the loop run.

## Ten-cycle runs

The same pair was run over the released transistor run of ten reference cycles (221 ns), side by side, with the presets and FREF placement above.

| Figure | As released | With `set xtrtol=7` |
|---|---|---|
| Time points (rejected) | 31,856 (5,237) | 22,748 (353) |
| Points a nanosecond | 144 | 103 |
| Newton iterations | 125,601 | 94,381 |
| CPU | 4,201 s (70 min) | 3,053 s (51 min) |
| CPU a time point | 0.132 s | 0.134 s |
| clk_out edges in each reference cycle | 20 in all ten | 20 in all ten |
| PHE from the logic, cycles 2 to 9 | +0.104 +0.104 +0.073 +0.042 -0.020 -0.051 -0.082 -0.082 | +0.104 +0.104 +0.073 +0.042 -0.020 -0.051 -0.082 -0.051 |
| Largest difference of the phase error of a cycle | | 0.004 DCO cycle |
| Mean frequency, cycles 4 to 10 | +631.0 ppm | +620.8 ppm |

The logic saw the same PHE until cycle 9, where one sample moved by one TDC stage, and every figure of the run stayed within 4 ps of phase and about 10 ppm of frequency. Note that trtol = 7 is ngspice's default and the tolerance of every other deck of the project, so the loop run is now the one that changed, not the characterisation.

The run now takes 103 points a nanosecond, which is the 10 ps maximum step, and 4.15 Newton iterations a point. Nothing is left to remove there: the CPU time of a transistor run is about 0.1 s of CPU (0.13 s on this machine while it was shared) for each 10 ps of simulated time. A ten-cycle run therefore costs about 40 CPU-minutes in CI and 51 here, against the 35 minutes planned, and only a longer maximum step would lower it further.
