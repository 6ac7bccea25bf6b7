# Changes from the plan

The build follows the architecture plan as revised after its design review, with the changes below. None of them eases a limit.

## Logic

The tracking word changes on the FREF falling edge after the rising edge on which PHE is formed, so the loop has 1.5 reference cycles of latency instead of one. The decoder, the normalisation, PHE and the filter in one half cycle looked too slow for the slow corner, and the later update also keeps word changes away from the TDC's sampling edge. The loop equations must use 1.5 cycles, which costs about 5° of phase margin at a 1.5 MHz bandwidth.

Near the retimer's sampling edge the phase detector picks the count that is nearer an extrapolated PHE (twice the last value less the one before), not the previous PHE. With the previous PHE, a 50 MHz frequency error with FREF inside the window reads as no change, which is a false lock at (N+1) times FREF. The first two samples after a restart use the plain rule.

PHE holds at its limits of ±32 cycles instead of wrapping, by slipping k·N to stay within 31 or 32 cycles of the variable phase. The lock detector's count check uses the variable phase, so the slip does not hide a frequency error from it.

Each band-search step counts the DCO phase r_v − eps over 16 cycles rather than whole CKV edges. One whole edge over 16 cycles is about 3 MHz, and with whole edges alone the search ended one code past the best in the top-level testbench, outside the pair that the select stage compares.

Each band-search measurement starts its count 2.5 cycles after the code or word changes, and the phase detector is not restarted at a change. With a restart at every code change, one count was lost at the end of a measurement in 1 of 24 top-level runs. Without restarts, the extrapolation near the retimer's edge needs two samples after the change, which the extra cycle allows for. A search step therefore takes 21 cycles and each 64-cycle measurement 69, so band search takes 460 cycles (9.2 us). The top-level testbench (Icarus, with a behavioural DCO) locks 498 cycles after reset is released.

An acquisition that has not locked 1024 cycles after its release returns to band search and clears preset enable, because presets that do not lock in that time do not fit the DCO, and a later loss of lock would otherwise return to them. A write of the ratio also clears preset enable, so the band search that follows uses its own measured gain and period.

The loss flag is set while lock is low once lock has been set since reset. It therefore follows lock in the same cycle and shows every drop of lock, including one caused by a ratio write or a preset load. The plan's loss conditions (abs(PHE) > 1/2 cycle for 8 cycles, or a failed count check) clear lock in the lock detector.

The plan leaves the flyback calibration's repeat test and its failure threshold open, and this build chooses them. The modulo is the first local maximum of the autocorrelation of the mean-removed noise curve, at a lag of at least 4 codes, that reaches half the zero-lag value after a lag where the autocorrelation fell below zero. A parabola through that peak and its neighbours refines it to 1/16 code. The fall below zero keeps the slow decline of a long period from passing as a repeat. Failure is flagged when no lag up to 16 codes qualifies, or when the readings at the maxima average less than 1.25 times the mean reading. That threshold lies between the testbench's exact curves at 1.15 (flagged) and 1.4 (parked), and it has not been set against a noise curve from the model.

After a restart the seed waits up to 8 samples for FREF to leave the retimer window, because a count taken inside it can be one off and would later show as a whole-cycle step in PHE. It also waits up to 24 cycles for the reciprocal of the period when the period has just moved by more than a stage. If FREF stays within about a stage of the retimer's true edge for longer, which needs a frequency error under about 0.3 MHz, the seed can still be one count off, and PHE then steps by one cycle when FREF leaves the window.

## DCO

The plan gives every coarse plate a DC path to mid-rail, a large resistance or a long off device. The build instead ties the plate of each switched-off unit to its own ring node through a minimum NMOS return switch, which opens while the unit is in. A resistance to a fixed level carries the plate's whole swing, and 127 such paths damped the ring so far that at ss, 1.71 V and -40 C it did not start from its operating point at the low codes. The return switch carries only the plate's small offset from its node, and the plate has no time constant to settle after start-up or a coarse move. Its channel adds about 0.6 fF to the ring node while the unit is out, which lowers the top frequency with the banks empty by about 15%. The return gates take a NOR of the switch gate and the register's output, so the return and the plate switch are never on together.

## TDC

The TDC's flip-flops are a transmission-gate master with a clocked-inverter slave, not TSPC, because TSPC flip-flops sampled alternate taps up to 96 ps apart. Each chain node has a main inverter and a skip inverter from three nodes back to reach 12.6 ps a stage at the fast corner. The TDC draws 4.76 mW at typical against its 2.5 mW budget (tdc bench), which still leaves the analog total well inside the specification's 24 mW.

## Co-simulation

ngspice's Icarus bridge packs each Verilog port into 32 bits, so a single 120-bit input vector and 96-bit output vector arrive as garbage. The transistor loop therefore instantiates the logic through `loop_transistor` in `benches/behavioural/loop_tops.sv`, which splits every bus into ports of at most 28 bits.

## Loop bench

The loop bench has the plan's form. It characterises the blocks as the model bench does, without the phase-noise decks and without the flyback line at the supply and temperature ends (the model bench times those, and the logic bench reads them from its records), runs the model's cold start through calibration, and then runs two transistor runs side by side, each started from the model's state.

| Run | Contents | Figures |
|---|---|---|
| characterisation | the model bench's characterisation on transistors, without phase noise | the record |
| model cold start | the RTL in Icarus around the edge model, 21,000 cycles through band search, lock and calibration, then 1,000 cycles of tracking with the parked code | model_djitter_median_ps, model_djitter_worst_ps |
| lock run | 13 reference cycles on transistors at the comparison gains (proportional path alone, alpha 92, gear hold), with a 0.4 DCO-cycle FREF step at cycle 2 | locked, settling_error_pct, peak_error_pct |
| window run | 10 reference cycles on transistors in the tracking gear with the calibrated delay code | djitter_pp_ps, ref_spur_dbc and power_mw over the last 8 cycles |

When the model's worst 0.5 us window exceeds 40 ps, the bench withholds the transistor window's deterministic jitter, so that row fails, and it still runs the transistor runs, so that lock, power, spur and the step comparison are judged. It first stopped before its transistor runs, and a model window of 58.6 ps at the slow corner then left lock unjudged there.

The co-simulated logic starts from its reset values, so a transistor run cannot take the modulator's accumulator or the filter's history from the model. Each run therefore starts from reset values (presets and the gains of that run), with FREF placed at the phase that the model reaches 24 cycles after it loads the same values, and it is compared with that model run. For the window run the integrator preset is the tracking word that the model's cold start held two cycles before its worst eight-cycle span (to 1/8 unit), with the coarse code it held there. The window is refused when its mean frequency is more than 100 ppm from the model's over the same cycles.

`locked` is 1 when clk_out shows N rising edges in every reference cycle of the lock run, and the CKV frequency over each interval between tracking-word changes, read from clk_out edges, falls with the word at 0.5 to 2 times the characterised tracking unit. The retimed count is logged but not judged, because the step moves FREF onto the CKV falling edge at every corner (the model's FREF sits 0.12 to 0.20 of a period before a CKV rise, and a 0.4-cycle step later would cross it), where the retimer takes the next edge and reads one count less, and the phase detector resolves that from the TDC word. The lock detector needs 32 cycles, so its flag is judged only in the whole transistor loop (`make loop-whole`, 48 cycles).

When the window run cannot be measured, the bench logs why and takes power_mw from the lock run's last 8 cycles. ngspice's CPU time is taken for each run from its own process, because the two runs share the bench's process.

The plan runs a third transistor run beside the lock run, its twin from the same state without the step, and takes the twin's phase error off the lock run's cycle by cycle before settling and undershoot are measured. In CI the twin is not run. A deck of the whole top level holds about 2.9 GB of memory, so nine transistor runs at once (three at each corner) would need about 26 GB on a 24 GB machine, and six already leave little room for the characterisation. The twin therefore runs only in `make loop-twin CORNER=C`, which runs the lock run, the twin and the window run side by side at one corner. In CI the bench prints the lock run's pre-step offset from the model (its mean clk_out frequency over the two cycles before the step against the model lock run's over the same cycles, from the same state), and it refuses the settling and peak comparison when that offset exceeds 100 ppm. Every bench that runs a top-level deck first takes one of six memory slots, lock files shared by the benches of one checkout, so that no more of those decks run at once than the memory holds. Every deck that the benches start themselves also waits until the memory it needs is free (6 GB for a top-level deck, 3 GB for another), one start at a time, because the block benches and the phase-noise decks grow to 2 or 3 GB each. Without that gate, six top-level decks and three phase-noise decks ran at once in a CI run, and the kernel ended one of them for lack of memory.

A slow-corner configuration will put the extracted DCO into the dco, duty, model and loop benches under the same limits once the DCO is laid out.

## Model

The model follows the plan's Model section with these changes.

- The characterisation takes 12.5 to 16 CPU-minutes a corner with the phase-noise estimate (model bench, schematic), against the plan's 8, because the whole top level must run for the TDC, its offset and the flyback taps (280 to 414 s alone).
- The flyback delay of every code comes from timing each tap of the line in that top-level run, plus the multiplexer's delay measured there, because stepping all 64 codes through the line at a 10 ps maximum step would cost about 15 CPU-minutes.
- The record carries four values that the plan does not list, because the edge model needs them: the divider's delay from CKV to CKD0, the step when d falls (it is not the negative of the step when d rises), the step that every CKD edge causes with no change of d, and the modulator's clock-to-d delay.
- The gain register holds 1 to 255, and band search saturates its measurement there. The model does the same, so a tracking unit above about 1.56 MHz gives the loop gain that the logic would really apply.
- The model bench logs its step runs at the comparison gains when they cannot be measured (a loop that rings at those gains), rather than stopping, because no row judges them.
- The loop equations keep the logic's latency of 1.5 reference cycles and do not add the modulator's delay from f to d. A correction that carries the tracking word's fraction past a whole unit moves the thermometer bits at once, and over the lock word's fractions that happens in proportion to the correction, so on average every correction acts at the logic's latency. The equations' step response follows the edge model closed around the logic within 1.4% with 1.5 cycles and misses it by 5 to 12% with the modulator's delay added (`tests/test_equations.py`).
- Only the loop bench times the DCO under the loop's conditions (the whole top level, FREF at 50 MHz at the lock phase, the controls through the loop's kit buffers, the modulator dithering, at the chosen coarse code). The transistor runs hold that code, so its neighbours are scaled from the DCO deck like every other code. The deck costs about 15 CPU-minutes and 3 GB a corner, and only the loop bench's transistor runs must match the model within 100 ppm. The model bench takes f_mid from the fast-reference top-level run, and its figures come from that record. The loop equations do not use f_mid, which enters the model bench's cold start only through the frequency that band search finds. `make frequency-check CORNER=C` runs the model bench with both timings and records their difference.
- On this design the flyback calibration flags failure and keeps its default code, which is its specified safe behaviour. The sigma-delta disturbance is real but small against the TDC's quantisation, so the noise meter reads a nearly flat curve. The model bench prints the curve that the meter reads and the deterministic jitter at every delay code under override, so a later design whose disturbance grows shows it at once (see the README for the figures of the last run).

## Supplies

The DCO and the output buffer return through vssa and every other block through vssd, each on its own package pin, in the top level and in every bench. Each domain has one decoupling block (`spice/decap.spice`) of about 1.24 nF: 600 pF of thin-oxide gates straight across the rails, and a damped branch of 400 pF of gates with 236 pF of MIM stacked over them behind 1 Ohm of high-resistance poly, whose model includes its contact heads. With the two pins' 2 nH the resonance sits near 90 MHz, between FREF and the dither band, at about 0.13 mm² a domain. The package's own resistance damps it today, and the branch halves the peak for a package of lower resistance.

The supply bench is two decks, one a domain, because the whole top level reaches no operating point at the slow corner: Newton, gmin stepping and source stepping fail in the digital blocks, and ngspice's transient start never settles while the ring runs. The vdda deck takes the DCO at its own operating point, and the vddd deck holds CKV through 100 Ohm and starts from the transient operating point. At typical the two decks agree with a single top-level deck within 0.06% in the dither band.

## Route loads

Every net between blocks carries an estimated wire load from spice/route.spice, one subcircuit a kind of net at 0.1 fF/um over a length taken from the floorplan, and `logic_input` stands for one kit flip-flop D pin at the logic's boundary. The top level places them, so the loop deck and the model's top-level deck add only the 200 fF pad and a `logic_input` on each q, cv and ckr. Each block bench places the same subcircuits on the nets its block drives. A deck bench includes spice/route.spice itself, because signoff adds to a deck only the library cells that it instantiates by name.

## CPU time

CI runs far over the plan's 150 CPU-minutes and its 45 minutes on 8 cores. To shorten the path to the loop runs, `make check` runs the unit tests beside the sign-off, the characterisation runs the decks that need only the DCO sweep or the top level side by side, the loop bench leaves out the flyback line's supply and temperature ends, which only the model and logic benches use, and the dco bench sweeps its codes in 12 to 15 transients instead of 257 (estimated at 4.3, 4.7 and 5.5 CPU-minutes a corner from its Newton iterations, against 9.5, 11 and 16). In the last whole `.ci/run` in a clean clone, on 8 cores, with a design simulation of three processes running beside it for its first 80 minutes, the run took 96 minutes and the benches 491 CPU-minutes: the loop bench 314 (about 105 a corner, of which the window run took 39 to 41 and the lock run 49 to 51, side by side, at about 0.11 s a time point), the model bench 61, the dco bench 32 and the duty bench 25, both timed as elapsed time under that load, and the rest 59. Signoff started the loop bench 10 minutes in, after the block and model benches that the rows ahead of it use, and the two planted faults took 7.5 minutes after the benches. A time point of the top level still costs about 0.11 s of CPU, and a run needs about 100 points a nanosecond, so a 13-cycle lock run sets the length of CI. A 2-core machine cannot finish CI in its time limit. `make check` prints each bench's CPU time after the sign-off (`scripts/cpu_report.py`), taking the CPU time that the loop and model benches print, because they run several simulations at once.
