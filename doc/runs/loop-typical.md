# Loop bench at the typical corner

These runs are of an earlier release, whose transistor run placed the first FREF edge at 10 ns. The later runs at all three corners are in loop-corners.md beside this file.

## Settling run

From `signoff sim signoff/umaret.toml loop --corner typical` in a clean clone of this release before its last two fixes (which touch only the transistor run's window and lock rule): the lock flag was set at reference cycle 42 and held through the 0.2-cycle FREF step at cycle 60 to the end of 145 cycles, the window of the last 25 cycles showed 8.68 ps of TIE peak-to-peak at -2.78 ppm with no slip, settling_ns = 344 and peak_error_cycles = 0.023. The settling run is the RTL in Icarus with behavioural blocks fitted to the transistor characterisation, and it takes about a second.

## Transistor run

This record comes from one run of `transistor_run` in `benches/loop.py` (10 reference cycles, started in lock from the presets) at the typical corner, made outside signoff with the kit's typical header from a `signoff sim` run and the leaf blocks of this release concatenated into one netlist. ngspice ignored two title lines of that concatenation, which is why the bench itself reported a failure, and the waveforms were then analysed by the same code. The presets came from the loop bench's characterisation at typical (coarse 40, 0.99811 GHz at 27 units, 0.6295 MHz a tracking unit, 15.56 ps a TDC stage).

ngspice: 31,619 time points, 3,272 s of analysis (about 55 CPU-minutes), one thread, KLU.

```
* presets: ratio 20, coarse 40, integrator 23.998 units (0x5ffe), period 64.25 stages (0x404), alpha 0xcd, rho 0x79
* loop_transistor PHE: +0.000 +0.000 -0.020 -0.051 -0.051 -0.020 -0.020 -0.020 -0.004 +0.011 +0.011
* loop_transistor word: 23.875 23.875 23.875 24.500 25.625 25.750 24.750 24.875 24.875 24.375 24.000
* loop_transistor lock: 00000000000
* loop_transistor count steps: 20 20 20 20 20 20 20 20
* loop_transistor tracking word against the PHE before it: -27.58 units a cycle (negative corrects)
* loop_transistor: the window is cut to 6 reference cycles
* loop_transistor: lock flag 0, abs(PHE) within 1/2 cycle True, window slip flag True, -243.15 ppm, count right, correction right
{'locked': True, 'tie': 3.417118135883025e-11, 'spur': -48.473260563378034, 'power': 0.012100404679865883, 'correction': True}
```

Figures: count right in every cycle, correction of the right sign (-27.6 units a cycle of PHE), abs(PHE) at most 0.051 cycle, TIE 34.2 ps peak-to-peak over the last 6 reference cycles (-243 ppm while the start error is corrected), reference spur -48.5 dBc, supply power 12.1 mW. The lock flag cannot be set within 10 cycles, because the detector needs 32.
