# Umaret

Umaret is an all-digital PLL for SKY130 that clocks the transmitter of a 1.6 to 2.0 Gb/s half-rate serial link. It multiplies a 50 MHz reference by an integer ratio N of 16 to 20 and gives a 0.8 to 1.0 GHz clock from a three-stage ring DCO, steered by a time-to-digital converter (TDC), a variable-phase counter and SystemVerilog logic that runs at the reference rate. Supply is 1.8 V ±5% and temperature -40 to 125 °C.

The DCO's tracking word has three fractional bits, which a first-order sigma-delta modulator dithers onto one extra tracking unit. The modulator runs on CKV/4 delayed by a flyback line of current-starved cells with a 64:1 tap multiplexer. Dither-clock phase calibration steps that delay after lock, reads the rms phase error as a noise meter, and parks the delay half a modulo after the first maximum of the noise curve, where the modulo is the curve's shortest repeat. From a cold start the logic runs a binary band search of the coarse code, measures the tracking gain and normalises its loop gains by it, acquires phase, shifts to the narrower tracking gains, calibrates the delay and tracks, moving the coarse code without a frequency jump when the tracking word nears an end. doc/logic.md is the guide to the logic and its registers.

An edge-by-edge model in Python (model/) takes its parameters from transistor simulations at each corner and closes the loop around the logic through cocotb. It gives the loop's lock time, bandwidth, phase margin, integrated jitter and deterministic jitter, and the logic bench runs its cases around it.

```
            +--------------------------------------------------------------+
 fref ----->| tdc (112 stages, flip-flops on fref) --q[111:0]-------------+ |
   |        |      ^ckv                                                  v |
   +------->| retimer (fref on two ckv falling edges) --ckr, cv[5:0]--> logic (fref)
            |      ^ckv        ^cnt[5:0]                            |  |  |  |
            | counter (6 b, ckv rising)                        c[6:0] t[62:0] f[2:0] delay[5:0]
            |                                                       v  v   |   |
            | dco (ring, coarse and tracking banks) <--d-- sdm <-ckd---+---|---+
            |   |ckv                                     ^f[2:0]  ^         |
            |   +--> divider (/4) --ckd0--> flyback (64 cells, tap mux) <--+
            |   |                              ^pbias, nbias <-- bias       |
            |   +--> outbuf --> clk_out (200 fF)                            |
            +--------------------------------------------------------------+
```

## Results

The figures below come from one whole run of `.ci/run` in a clean clone of commit 309f7fa with an empty HOME and nothing else running (89.7 minutes; `signoff run signoff/umaret.toml` ended SIGNOFF OPEN, with every row it did not meet listed in `signoff/pending`). The CI run of commit 45eac4c, with the same code, gave the same figures in 85.3 minutes. Transistor figures are from the schematic (estimated wire loads on every net between blocks, no layout yet). Model figures come from the edge-by-edge model and the loop equations, with every parameter characterised on the schematic at that corner. CI repeats every run and holds each figure against its limit. A row that is open stands in `signoff/pending` under the key given.

This release loads every net between blocks with an estimated route (spice/route.spice), brings the modulator's word into the CKD domain through a holding register, splits the counter, retimer, divider and modulator netlists into leaf cells placed once a bit, and times the DCO under the loop's conditions over whole reference cycles that hold both CKV periods which each FREF edge pulls (design failure notes, "Loop-condition drift check refusing the slow corner"). A TDC with regenerating flip-flops and a flyback line on a regulated rail were built and met their own rows in their benches, but both are held back: the first made every top-level deck 1.6 times as slow and 3.7 GB large, and with the second the top level reached no operating point (design failure notes, "TDC taps held between the rails" and "Flyback line following the supply"). The DCO ties the plate of every switched-off coarse unit to its own ring node through a return switch, so that the bank does not damp the ring and the ring starts at every code, corner and crossing in either supply order (startup bench; design failure notes, "DCO without a start at ss, 1.71 V and -40 C"). Every block's shortest bench was also run at the corner crossings (doc/runs/crossings.md), where the DCO misses only its 63 to 64 phase step, as it does at every corner.

| Row | Limit | Typical | Slow | Fast | Status | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, banks full | at most 0.8 GHz | 0.457 | 0.329 | 0.646 | met | dco bench, schematic |
| Highest frequency, banks empty | at least 1.0 GHz | 1.312 | 1.048 | 1.662 | met | dco bench, schematic |
| Least adjacent coarse overlap | at least 20% | 266.4 | 222.7 | 329.2 | met | dco bench, schematic |
| Tracking unit near 1.0 GHz (plan) | at most 1 MHz | 0.704 | 0.877 | 0.566 | met | dco bench, schematic |
| Tracking span in coarse steps (plan) | at least 2.5 | 3.51 | 3.10 | 4.07 | met | dco bench, schematic |
| Start-up drift at code 63 (own row) | at most 20 ppm | 0.36 | 0.048 | 0.16 | met | dco_start bench, schematic: 20 to 40 ns against 180 to 200 ns after start-up |
| Coarse 63 to 64 phase step (own row) | at most 5 ps | 141.8 | 216.3 | 87.9 | open, `umaret:spec:coarse_phase_step` | dco_start bench, schematic: against a move of the period at the instant the bit-6 gates rise |
| Start-up, fewest full-swing CKV rises in 20 ns (own row) | at least 5 | 13 | 10 | 18 | met | startup bench, schematic: no initial condition, code 0 before vddd rises and the logic's reset code after either supply order |
| Start-up, bank bits that differ from the logic's code (own row) | 0 | 0 | 0 | 0 | met | startup bench, schematic |
| Bank junctions at power-up, vddd 0.5 V ahead (own row) | at most 10 times leakage | 0.026 | 1.011 | 0.020 | met | powerup bench, schematic |
| Output duty cycle, 20 mismatch samples | 45 to 55% | 48.1 to 50.4 | 48.8 to 51.5 | 48.8 to 51.0 | met | duty bench, schematic (both settings of every sample) |
| Supply impedance at 50 MHz, vdda and vddd (own row) | at most 1.9 Ohm | 1.31, 1.32 | 1.30, 1.30 | 1.32, 1.32 | met | supply and supply_digital benches, schematic, .ac through the package |
| Supply impedance over 200 to 250 MHz, vdda and vddd (own row) | at most 1.6 Ohm | 0.95, 0.95 | 0.99, 0.99 | 0.93, 0.92 | met | supply and supply_digital benches, schematic |
| TDC span | at least 1.25 ns | 1.796 | 2.394 | 1.409 | met | tdc bench, schematic |
| TDC span with the plan's margin (own row) | at least 1.3 ns | 1.796 | 2.394 | 1.409 | met | tdc bench, schematic |
| TDC stage delay (plan) | at most 23 ps | 16.04 | 21.57 | 12.59 | met | tdc bench, schematic |
| Flyback line span | at least 5.0 ns | 7.012 | 9.062 | 5.482 | met | flyback bench, schematic |
| Counter, retimer, divider, modulator mean (own rows) | pass | pass | pass | pass | met | their benches, schematic |
| Modulator words mixed, f stepped at 32 phases of CKD each way (own row) | 0 | 0 | 0 | 0 | met | sdm bench, schematic |
| Lock from cold start | at most 20 us | 9.94 | 10.08 | 10.04 | met | model bench, model: RTL in Icarus around the edge model, reset release to lock flag |
| Bandwidth | 0.8 to 4 MHz | 1.489 | 1.577 | 1.520 | met | model bench, model: loop equations at the gains the logic applies after its own gain measurement |
| Phase margin | at least 45° | 68.6 | 68.3 | 68.5 | met | model bench, model: loop equations |
| Integrated jitter, 10 kHz to 25 MHz | at most 15 ps rms, at slow | 3.21 | 3.86 | 2.77 | met | model bench, model: estimate from device noise and simulated sensitivities |
| Closed loop locked | 1 | 1 | 1 | 1 | met | loop bench, lock run on transistors from the model's state: N clk_out edges in every cycle, and the CKV frequency against the tracking word (-0.8568 MHz a unit at slow against -0.8551 characterised) |
| Deterministic jitter, peak-to-peak | at most 40 ps | 11.63 | refused (18.3 unjudged) | 6.05 | open, `umaret:spec:deterministic_jitter` | loop bench, window run on transistors in the tracking gear with the delay code where the loop bench's model calibration parked (7 at typical, 6 at slow) or its default 32 where it flagged failure (fast), +4.7, +231.8 and +68.9 ppm from the model over the same cycles |
| Reference spur | at most -35 dBc | -78.5 | refused (-56.2 unjudged) | -58.8 | open, `umaret:spec:reference_spur` | loop bench, the same window runs, with the mean frequency removed |
| Supply power at 1.0 GHz | at most 24 mW | 12.71 | | | met | loop bench, V·I of the vdda and vddd pins over the window run's last 8 cycles (the logic in co-simulation is not counted) |
| Model against transistors, settling error | at most 20% | 1.98 | refused (3.6 unjudged) | 4.15 | open, `umaret:spec:model_settling` | loop bench, lock run with a 0.4-cycle FREF step against the model from the same state, +73.9, +405.9 and +7.3 ppm from the model before the step |
| Model against transistors, peak error | at most 20% | 5.62 | refused (11.1 unjudged) | 12.77 | open, `umaret:spec:model_peak` | the same lock runs: undershoot 21.1, 25.9 and 26.5% of the step against the model's 22.4, 23.3 and 23.5% |
| Logic bench, failed checks | 0 | 4 of 25 cases | | | open, `umaret:spec:logic_bench` | logic bench, model: cold-start calibration at typical, the parked code at the supply and temperature ends, and the parked code at the line's ends with ring-shaped noise at slow and fast fail |
| Logic bench, cases | at least 8 | 25 | | | met | logic bench |
| Logic outputs unknown after reset | 0 | 0 | | | met | logic bench, reset test in Icarus |
| Logic through the OpenROAD flow | | | | | open, `umaret:spec:flow_*` | not built |

At typical and fast the transistor runs lie within 100 ppm of the model, and the deterministic jitter, the spur and the step comparison are judged there and met. At slow, which locks at coarse 1 near the top of its range, the window run lay +231.8 ppm and the lock run's two cycles before the step +405.9 ppm from the model, so those four rows have no figure at slow (doc/attempts.md).

Of the planted faults, `park_whole_modulo` was caught by the logic bench and `floating_coarse_plates` by the dco_start bench's drift row. `long_tracking_varactors` was not caught: the bandwidth row held at typical and fast, and at slow the model bench stopped, because four-times-longer varactors leave the slow corner's DCO below 1.0 GHz (`umaret:faults:long_tracking_varactors` in `signoff/pending`).

On this design the model's flyback calibration flagged failure and kept its default code (32) at typical and fast, and parked at code 8 at slow (model bench). The model bench sweeps every delay code under override and prints the noise curve that the meter reads and the deterministic jitter at each code. In this run the code-dependent share of the phase error's variance was 63.6, 17.1 and 14.6% of the TDC's quantisation (typical, slow, fast), against 29.5, 0.81 and 5.0% with the disturbance removed, and the deterministic jitter moved 3.2, 8.9 and 6.3 ps across the codes, against 0.8, 2.6 and 3.5 ps with the disturbance removed. The meter's curve peaked 41.1, 42.0 and 45.9% above its mean (`calibration-model` in `signoff/pending`).

Power of the blocks at typical and about 1.0 GHz, from their own benches in the same run (schematic): DCO 4.22 mW and output buffer 1.51 mW (dco bench), TDC 4.96 mW (tdc bench), flyback line 1.12 mW and bias 0.15 mW (flyback bench), counter 0.44 mW, retimer 0.10 mW, divider 0.10 mW and modulator 0.13 mW (their benches).

## Running it

You need the tools of a SKY130 analog and digital flow on the PATH: ngspice 45 with XSPICE and the Icarus d_cosim bridge, Icarus Verilog, Yosys with read_slang, and the kit under `$PDK_ROOT/sky130A`. The Python packages (NumPy, pytest and cocotb) are pinned in requirements.txt. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at each corner and judges each figure against the locked limits. Only a final line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine, set up and then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` builds the logic, runs the unit tests (`python3 -m pytest` and `tests/rtl/run.sh`) beside `signoff run -j 12 signoff/umaret.toml` (twelve jobs, so that the loop bench starts at every corner early), prints their output once the sign-off ends, and then prints each bench's CPU time. CI runs `.ci/run`, which installs what it uses and then calls `make check`.

Longer runs stay outside CI, and their output is recorded in doc/runs/ when they have been made:

| Target | Run |
|---|---|
| `make loop-whole CORNER=C` | the loop bench with a 48-cycle lock run, long enough to judge the lock flag as well |
| `make loop-twin CORNER=C` | the loop bench with the lock run's twin (the same start without the FREF step) beside the lock and window runs, taken off the step response cycle by cycle |
| `make frequency-check CORNER=C` | the model bench timing the DCO both under the loop's conditions and in the fast-reference top level, and their difference |
| `make tdc-sweep` | the TDC decoder sweep at the fast corner |
| `make crossings` | every block's shortest bench at the four corner crossings of benches/crossings.toml, recorded in doc/runs/crossings.txt |

A deck of the whole top level holds about 2.9 GB of memory. Every bench that runs one first takes one of the memory slots under `build/slots` (one for each 4 GB of the machine's memory, six on a 24 GB machine), so the benches of one checkout never run more of them at once than the memory holds, and every deck that a bench starts waits until the memory it needs is free. That is also why CI runs the loop bench without the twin: at each corner it refuses the model comparison when the lock run's pre-step offset from the model exceeds 100 ppm.

While working on one block, run one bench at one corner, for example `make sim BENCH=dco CORNER=typical`, which calls `signoff sim signoff/umaret.toml dco --corner typical`.

Note that the kit's res_xhigh_po model has false roots far outside the rails: its body resistance falls to zero near 118 V across a 17 um path and turns negative beyond. An operating point taken while a circuit's code inputs stand high and its supply is still at 0 V can land on such a root wherever the resistor sits on a weakly held node, such as a capacitor plate, and the run then shows that node hundreds of volts high and the circuit far from its true state. The DCO holds no res_xhigh_po, because every coarse plate is held by a switch to ground or to its ring node, switched in or not. Drive the code inputs from cells on vddd all the same, and refuse a run whose initial solution leaves the rails.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file (the DCO written by `scripts/dco_netlist.py`), the top-level netlist `umaret.spice`, the package and decoupling |
| rtl/ | the logic, one unit a file |
| model/ | the loop model: characterisation on transistors, loop equations, phase noise, edge-by-edge model, cocotb closed loop |
| benches/ | ngspice decks, the model, loop and logic benches, and the measurement code |
| tests/ | unit tests of the measurement code and the model, Icarus tests of the logic, the cocotb harness, the corner parameter files of the logic bench (cases/) and the planted faults (faults/) |
| signoff/ | the sign-off configuration, the copy of the locked limits and the open items |
| doc/ | design review, logic guide, design failure notes, changes from the plan, attempts at missed rows and recorded runs |
