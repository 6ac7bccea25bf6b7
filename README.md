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

Every figure below comes from one whole run of `.ci/run` (so `signoff run signoff/umaret.toml`) in a clean clone, on the sources of this release before its last edits, which touched only documents and the reasons in the list of open items. Transistor figures are from the schematic (estimated wire loads, no layout yet). Model figures come from the edge-by-edge model and the loop equations, with every parameter characterised on the schematic at that corner. CI repeats every run and holds each figure against the specification's limit. A row that is open stands in `signoff/pending` under the key given.

| Row | Limit | Typical | Slow | Fast | Status | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, banks full | at most 0.8 GHz | 0.487 | 0.355 | 0.688 | met | dco bench, schematic |
| Highest frequency, banks empty | at least 1.0 GHz | 1.779 | 1.427 | 2.232 | met | dco bench, schematic |
| Least adjacent coarse overlap | at least 20% | 201.1 | 180.7 | 242.6 | met | dco bench, schematic |
| Tracking unit near 1.0 GHz (plan) | at most 1 MHz | 0.630 | 0.901 | 0.472 | met | dco bench, schematic |
| Tracking span in coarse steps (plan) | at least 2.5 | 2.95 | 2.76 | 3.32 | met | dco bench, schematic |
| Output duty cycle, 20 mismatch samples | 45 to 55% | 48.6 to 51.9 | 48.9 to 53.1 | 51.1 to 52.9 | met | duty bench, schematic |
| TDC span | at least 1.25 ns | 1.797 | 2.394 | 1.410 | met | tdc bench, schematic |
| TDC stage delay (plan) | at most 23 ps | 16.04 | 21.57 | 12.59 | met | tdc bench, schematic |
| Flyback line span | at least 5.0 ns | 7.012 | 9.062 | 5.482 | met | flyback bench, schematic |
| Lock from cold start | at most 20 us | 10.04 | 9.96 | 10.06 | met | model bench, model: RTL in Icarus around the edge model, reset release to lock flag |
| Bandwidth | 0.8 to 4 MHz | 1.542 | 1.454 | 1.479 | met | model bench, model: loop equations at the gains the logic applies after its own gain measurement |
| Phase margin | at least 45° | 68.5 | 68.8 | 68.7 | met | model bench, model: loop equations |
| Integrated jitter, 10 kHz to 25 MHz | at most 15 ps rms, at slow | 3.84 | 5.28 | 3.21 | met | model bench, model: estimate from device noise and simulated sensitivities |
| Closed loop locked | 1 | 1 | 1 | 1 | met | loop bench, lock run on transistors from the model's state: N clk_out edges in every cycle, and the CKV frequency against the tracking word |
| Deterministic jitter, peak-to-peak | at most 40 ps | | | | open, `umaret:spec:deterministic_jitter` | loop bench, window run refused at every corner: the transistors ran +746, +977 and +404 ppm from the model started from the same state (unjudged TIE 119.9, 154.9 and 64.9 ps, mostly that ramp); the model's worst 0.5 us window over 20 us is 12.7, 24.9 and 8.0 ps (loop and model benches, model) |
| Reference spur | at most -35 dBc | | | | open, `umaret:spec:reference_spur` | loop bench, window run refused for the same offset (unjudged -49.2, -49.3 and -50.8 dBc with the mean frequency removed) |
| Supply power at 1.0 GHz | at most 24 mW | 12.10 | | | met | loop bench, last 8 cycles of the lock run, because the window run was refused |
| Model against transistors, settling and peak error | at most 20% each | not settled | not settled | 5.72, 15.95 | open, `umaret:spec:model_settling`, `umaret:spec:model_peak` | loop bench, lock run with a 0.4-cycle FREF step against the model from the same state; at typical and slow the same frequency offset leaves the transistor phase error outside the 10% band at the end of the run |
| Logic bench, failed checks | 0 | 4 of 25 cases | | | open, `umaret:spec:logic_bench` | logic bench, model: cold-start calibration at typical, the parked code at the supply and temperature ends, and the parked code at the line's ends with ring-shaped noise at slow and fast fail |
| Logic bench, cases | at least 8 | 25 | | | met | logic bench |
| Logic outputs unknown after reset | 0 | 0 | | | met | logic bench, reset test in Icarus |
| Logic through the OpenROAD flow | | | | | open, `umaret:spec:flow_*` | not built |

The model's flyback calibration flagged failure at every corner in this run and kept the default code, because a dither update moves CKV by only 0.4 to 1.2 ps on transistors against TDC bins of 13 to 22 ps, so the noise meter reads a nearly flat curve (`calibration-model` in `signoff/pending`). An earlier model bench run at fast parked code 16. The model's deterministic jitter figures are for that default code.

The transistors run 400 to 1000 ppm faster than the model at the same word, so the window run's figures are refused and the lock run does not settle at typical and slow. The record takes the DCO's frequency early in a top-level run with FREF at 229 MHz and ideal control drive, while the loop runs with FREF at 50 MHz and drives the banks through kit buffers from vddd. doc/attempts.md gives the runs that found this.

Power of the blocks at typical and about 1.0 GHz, from their own benches (schematic): DCO 3.59 mW and output buffer 1.51 mW (dco bench), flyback line 1.12 mW and bias 0.15 mW (flyback bench), counter 0.45 mW, retimer 0.11 mW, divider 0.10 mW and modulator 0.11 mW (their benches).

## Running it

You need the tools of a SKY130 analog and digital flow on the PATH: ngspice 45 with XSPICE and the Icarus d_cosim bridge, Icarus Verilog, Yosys with read_slang, and the kit under `$PDK_ROOT/sky130A`. The Python packages (NumPy, pytest and cocotb) are pinned in requirements.txt. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at each corner and judges each figure against the locked limits. Only a final line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine, set up and then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` builds the logic, runs the unit tests (`python3 -m pytest` and `tests/rtl/run.sh`) beside `signoff run signoff/umaret.toml`, prints their output once the sign-off ends, and then prints each bench's CPU time. CI runs `.ci/run`, which installs what it uses and then calls `make check`.

Longer runs stay outside CI, and their output is recorded in doc/runs/ when they have been made:

| Target | Run |
|---|---|
| `make loop-whole CORNER=C` | the loop bench with a 48-cycle lock run, long enough to judge the lock flag as well |
| `make loop-twin CORNER=C` | the loop bench with the lock run's twin (the same start without the FREF step) beside the lock and window runs, taken off the step response cycle by cycle |
| `make frequency-check CORNER=C` | the model bench timing the DCO both under the loop's conditions and in the fast-reference top level, and their difference |
| `make tdc-sweep` | the TDC decoder sweep at the fast corner |

A deck of the whole top level holds about 2.9 GB of memory. Every bench that runs one first takes one of the memory slots under `build/slots` (one for each 4 GB of the machine's memory, six on a 24 GB machine), so the benches of one checkout never run more of them at once than the memory holds, and every deck that a bench starts waits until the memory it needs is free. That is also why CI runs the loop bench without the twin: at each corner it refuses the model comparison when the lock run's pre-step offset from the model exceeds 100 ppm.

While working on one block, run one bench at one corner, for example `make sim BENCH=dco CORNER=typical`, which calls `signoff sim signoff/umaret.toml dco --corner typical`.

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
