# Umaret

Umaret is an all-digital PLL for SKY130 that clocks the transmitter of a 1.6 to 2.0 Gb/s half-rate serial link. It multiplies a 50 MHz reference by an integer ratio N of 16 to 20 and gives a 0.8 to 1.0 GHz clock from a three-stage ring DCO, steered by a time-to-digital converter (TDC), a variable-phase counter and SystemVerilog logic that runs at the reference rate. Supply is 1.8 V ±5% and temperature -40 to 125 °C.

The DCO's tracking word has three fractional bits, which a first-order sigma-delta modulator dithers onto one extra tracking unit. The modulator runs on CKV/4 delayed by a flyback line of current-starved cells with a 64:1 tap multiplexer. Dither-clock phase calibration steps that delay after lock, reads the rms phase error as a noise meter, and parks the delay half a modulo away from the noisiest code. In this release the dither path runs in the closed loop at a fixed delay code; the calibration logic is not built yet.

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

Every figure below is from the schematic (transistors with estimated wire loads, no layout yet) and comes from one whole run of `.ci/run` (so `signoff run signoff/umaret.toml`) in a clean clone, on the sources of this release before its last edits, which touched only documents, the list of open items and the loop bench's time-out. The loop runs are recorded in doc/runs/loop-corners.md. CI repeats every run and holds each figure against the specification's limit. Rows that are not met or not built yet stand in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Lowest frequency, banks full | at most 0.8 GHz | 0.487 | 0.355 | 0.688 | dco bench, schematic |
| Highest frequency, banks empty | at least 1.0 GHz | 1.779 | 1.429 | 2.231 | dco bench, schematic |
| Least adjacent coarse overlap | at least 20% | 200.6 | 174.1 | 257.6 | dco bench, schematic |
| Tracking unit near 1.0 GHz (plan) | at most 1 MHz | 0.634 | 0.905 | 0.473 | dco bench, schematic |
| Tracking span in coarse steps (plan) | at least 2.5 | 2.92 | 2.68 | 3.52 | dco bench, schematic |
| Output duty cycle, 20 mismatch samples | 45 to 55% | 48.6 to 51.9 | 48.9 to 53.1 | 51.1 to 52.9 | duty bench, schematic |
| TDC span | at least 1.25 ns | 1.797 | 2.394 | 1.410 | tdc bench, schematic |
| TDC stage delay (plan) | at most 23 ps | 16.04 | 21.57 | 12.59 | tdc bench, schematic |
| Flyback line span | at least 5.0 ns | 7.011 | 9.061 | 5.481 | flyback bench, schematic |
| Logic outputs unknown after reset | 0 | 0 | | | reset test in Icarus |
| Closed loop locked | 1 | 1 | 1 | 1 | loop bench, settling run (lock flag) and 10-cycle transistor run (count and correction) |
| Lock time, bandwidth, phase margin, integrated jitter | | not built | | | loop model, not built yet |
| Deterministic jitter, peak-to-peak | at most 40 ps | 40.3 | 106.1 | 81.4 | loop bench, last 6 cycles of the 10-cycle transistor run, still correcting (-90, +742 and +171 ppm) |
| Reference spur | at most -35 dBc | -46.8 | -34.1 | -42.8 | loop bench, last 6 cycles of the 10-cycle transistor run, still correcting |
| Supply power at 1.0 GHz | at most 24 mW | 12.09 | | | loop bench, 10-cycle transistor run |
| Settling after a 0.2-cycle FREF step | | 605 ns | 1623 ns | 490 ns | loop bench, settling run (behavioural blocks) |

Power of the blocks at typical and about 1.0 GHz, from their own benches (schematic): DCO 3.57 mW and output buffer 1.52 mW (dco bench), flyback line 1.12 mW and bias 0.15 mW (flyback bench), counter 0.45 mW, retimer 0.11 mW, divider 0.10 mW and modulator 0.11 mW (their benches).

## Running it

You need the tools of a SKY130 analog and digital flow on the PATH: ngspice 45 with XSPICE and the Icarus d_cosim bridge, Icarus Verilog, Yosys with read_slang, and the kit under `$PDK_ROOT/sky130A`. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at each corner and judges each figure against the locked limits. Only a final line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine, set up and then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` builds the logic, runs the unit tests (`python3 -m pytest` and `tests/rtl/run.sh`), runs `signoff run signoff/umaret.toml`, and prints each bench's CPU time. CI runs `.ci/run`, which installs what it uses and then calls `make check`.

Two longer runs stay outside CI, and their output is recorded in doc/runs/: `make loop-whole CORNER=typical` runs the whole transistor loop with the phase step, and `make tdc-sweep` runs the TDC decoder sweep at the fast corner.

While working on one block, run one bench at one corner, for example `make sim BENCH=dco CORNER=typical`, which calls `signoff sim signoff/umaret.toml dco --corner typical`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file, the top-level netlist `umaret.spice`, the package and decoupling |
| rtl/ | the logic, one unit a file |
| benches/ | ngspice decks, the loop bench and the measurement code |
| tests/ | unit tests of the measurement code, Icarus tests of the logic |
| signoff/ | the sign-off configuration, the copy of the locked limits and the open items |
| doc/ | design review, logic guide, design failure notes and recorded runs |
