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

RESULTS_TABLE

## Running it

You need the tools of a SKY130 analog and digital flow on the PATH: ngspice 45 with XSPICE and the Icarus d_cosim bridge, Icarus Verilog, Yosys with read_slang, and the kit under `$PDK_ROOT/sky130A`. The project also needs `signoff`, the sign-off command installed on this machine, which runs every bench at each corner and judges each figure against the locked limits. Only a final line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

On a fresh machine, set up and then run the tests and the whole sign-off:

```
make setup
make check
```

`make check` builds the logic, runs the unit tests (`python3 -m pytest` and `tests/rtl/run.sh`), runs `signoff run signoff/umaret.toml`, and prints each bench's CPU time. CI runs `.ci/run`, which installs what it uses and then calls `make check`.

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
