# Design failures

Each note gives what failed, why, and the fix. The runs were made with `signoff sim signoff/umaret.toml BENCH --corner CORNER` on the schematic unless a note says otherwise.

## DCO duty cycle low at the typical corner

The first DCO gave a duty cycle of 44 to 46% at typical. The ring node sat at 46.5% because its PMOS was weak (P to N of 2.2), and a minimum first buffer stage driven by the slow ring edges added about 1% sigma under mismatch. The ring's P to N ratio was raised to 3 and the first buffer stage became N 2 um and P 3 um at L = 0.15, whose lower threshold evens out the short high time. The duty bench then gave 48.6 to 52.2% over three samples at each corner. A first stage at L = 0.3 was tried and was worse (38.9% at 1.78 GHz), because its unequal rise and fall add a fixed time offset that counts more at high frequency.

## Tracking span short at the low coarse codes

At the slow corner the tracking span fell to 2.2 to 2.4 coarse steps at the lowest codes, under the 2.5 steps that band search needs. Switch resistance shrinks the coarse step only at high frequency, so the bottom codes set the limit while the 1 MHz unit limit binds near 1 GHz. The coarse unit was sized just to reach the fast corner's lowest frequency and the varactor length was raised until both limits held (2.68 steps and 0.905 MHz a unit at slow). Early sizing with the kit's plain corner files gave 1.28 GHz for the slow corner's highest frequency against 1.43 GHz with the models that signoff loads, so all sizing now uses signoff's models.

## Coarse steps alternating by 3%

Adjacent coarse steps alternated by about 3% because ring node 1 alone drove the isolating buffer, so units on that node were worth more than units on the other two. Every ring node now carries the same two buffer stages.

## Duty bench stopped with an invalid time step

The duty bench stopped with "TSTEP is invalid". Vectors made with `let` after a `tran` belong to that run's plot, and `destroy all` deleted them. Every vector that must persist is now defined before the first `tran`.

## Flyback bias too weak

The first full flyback bench at typical spanned 15.8 ns, about 251 ps a cell. The bias diode's VGS was about 1.04 V and pbias sat at 0.35 V, which left the mirror near triode. The diodes were widened (NMOS 4 um, PMOS 8 um) and the starving devices set to 2 to 2.25 times them, which gave 7.0 ns at typical.

## Flyback delay set by the switches

On a 24-cell test line with minimum switches, a 13% cut in bias current slowed a cell by only about 1%, and the slow to fast delay ratio was 1.81. The switches, not the starved current, set the delay. Widening the switches to 0.7 and 1.4 um made the starved current dominate, and the ratio fell to 1.64.

## Unequal rising and falling delay in the flyback cells

On the test line at the fast corner a cell took 73.4 ps rising and 70.2 ps falling, which adds up over 63 cells. The tap buffer loaded only the cell output. A dummy gate equal to the tap buffer on each cell's middle node brought the difference under 1 ps a cell.

## Flyback tree distorting the duty cycle

A minimum tap inverter driving six series transmission gates took 960 ps rising and 1222 ps falling from tap to output, and the output duty at code 63 was 59.5% at typical. Repeaters after tree levels 1 and 3 and wider gates on levels 4 and 5 brought the delays to 702 and 690 ps and the duty to 49.1 to 50.9% over the corners.

## Slow first edge through an idle flyback line

The first edge through an idle line at code 63 was about 140 ps slower than later edges at typical. The flyback bench measures the second edge, and later edges move by only about 15 ps more.

## Counter too slow at 1.25 GHz

In the first 1.25 GHz counter run the count moved 330 ps after the CKV edge at typical and about 400 ps at slow, where half a period is 400 ps. A weak clock buffer (200 ps rise into 50 fF) and minimum-width output stacks were the cause. A 7.56 and 3.78 um clock buffer, a wider qb stack (0.84 um) and pull-up (1.68 um), and low-threshold NMOS throughout brought the delay to 257 ps at slow. With standard NMOS the same circuit settled 30 ps later.

## Retimer node names clashing

In the retimer, an internal node of one flip-flop and its qb output were both named `sab`, which shorted them. CKR then followed the falling edge of FREF and came 0.4 to 12.5 ns after it. The internal nodes now carry their own suffixes and every qb has a distinct name.

## Glitch on TSPC outputs held low

In a TSPC flip-flop an output held low can glitch at each clock edge, because qb is briefly pulled down while the precharged node is still high. In an early fast-corner test qb dipped to 1.07 V. The evaluate pair was made 2 to 3 times wider than the qb stack, which limits the dip to 1.39 V at slow with the counter's sizing.

## Phase detector seeded from the reset state

The first PHE after reset was seeded from the capture registers' reset contents (q and cv at 0), because the first rising edge after release comes before any falling-edge capture. This gave a constant 15-cycle error in the Icarus tests. A capture-valid flag, set on the falling edge, now holds off seeding until real data has been captured.

## Retimer window one stage short

The TDC fall index can be up to one stage short of the true time since the falling edge. With the retimer 1.5 stages late, a one-cycle PHE jump got through the continuity window in the phase detector test. The window now uses the fall index plus one.

## Logic ports garbled through the Icarus bridge

The first transistor loop deck passed the logic one 120-bit input vector and one 96-bit output vector, and the values arrived garbled. ngspice's Icarus bridge packs each Verilog port into 32 bits. The loop now instantiates the logic through a top (`loop_transistor`) that splits every bus into ports of at most 28 bits.

## Behavioural settling run stopping in ngspice

The first settling run modelled the DCO phase with a B-source integrator and the TDC with a track-and-hold of that phase, coded into bits by B-sources. Every form of it stopped with "Timestep too small" or overflowed: with ideal switches after the step at 1.88 us, with smooth switches at 80 ns, with switch hysteresis at 1.31 us, and with Gear integration at 100 ns. The sampling switches and the steep code functions stall the Newton iteration. The settling run now runs in Icarus with event-driven Verilog for the DCO, TDC, counter, retimer and dither path, and it takes about a second.

## Behavioural DCO phase lag

The B-source DCO's output edge lagged its phase by 155 ps, so the behavioural TDC and counter disagreed about CKV's state and PHE jumped by one cycle. The lag was measured and given to the TDC model. The Verilog settling run no longer has this lag.

## Operating point of the top level

The whole top level has 18,838 equations. Its operating point took 420 s with ngspice's default sparse solver and 57 s with KLU, so every loop deck sets `option klu`.

## Flyback line dead after a start from zero

A transient started with `uic` from all nodes at zero left the flyback line without current for tens of nanoseconds, because the bias (a few microamps) slowly pulls down the large gate load of the line's current sources. The loop decks start from an operating point instead.

## Stepping function in B-sources

In ngspice B-sources `u(0)` is 0.5, so a current that should be zero at time 0 was not, and the operating point diverged. Ternary expressions replaced the step function.

## Plain TDC chain too slow

A minimum inverter stage with its flip-flop load took about 30 ps at the fast corner, and about 17 ps even with large devices, against the 12 ps that the span needs. Each node now has a second, skip inverter driven from three nodes back, which brings the stage to 12.6 ps at fast but doubles the chain's power.

## TSPC flip-flops skewing alternate TDC taps

With TSPC flip-flops on the taps, taps that saw their data falling sampled 60 to 96 ps earlier than taps that saw it rising, because the first internal node rises through two series PMOS while the clock is already rising. That gave bubbles on alternate taps. The taps now use a transmission-gate master with aligned complementary clocks and a clocked-inverter slave, and the sampling offset is 0, -6 and +3 ps at typical, fast and slow in a 112-flop test bench.

## Race at the FREF falling edge in the TDC

With the slave on the master's clocks, the master opened before the slave closed at the FREF falling edge. The slave clocks are now taken one stage earlier in the clock tree.

## First time point failing at the slow corner

The tdc bench failed at its first time point at slow, only with signoff's start-up file (`ngbehavior=hsa`). `.option rshunt=1e12` in the TDC decks fixed it, and raising itl4 did not.

## Uneven first TDC bins

With 6 lead stages before tap 0, the first bins ranged from -0.8 to 33.8 ps because the feed-forward edge spacing had not settled. There are now 10 lead nodes, each loaded with a copy of the flip-flop.

## TDC taps held between the rails (open)

A flip-flop that samples its tap in the middle of a CKV edge can hold q between the rails, because the transmission-gate master has no regeneration. At slow, q27 read 0.39 V and q72 read 1.07 V 1.1 ns after capture, and a shortened decoder sweep at fast showed q29 to q32 as 1 0 1 0. It stands in `signoff/pending`.

A regenerating TDC was built and then held back from this release (commit fac831a). Its chain used standard-threshold stages, a main inverter from the node before and a skip inverter from three nodes back with the skip ratio set so rising and falling edges travel alike at slow, after a lead-in of 16 stages each loaded like a tap. Every tap had a flip-flop of two latches, each a pass gate, an inverter and a clocked keeper, so master and slave both regenerate. Always-on weak keepers failed first: at slow the master's keeper fought the pass gate so a tap had to settle about 500 ps before FREF rose, and the slave's keeper held odd q at 0.64 V, so both became clocked. The tdc bench then gave a largest bin of 18.3, 22.0 and 16.3 ps and no q off a rail 1 ns after capture or around the FREF fall at any corner. The cost stopped it. The TDC went from 1,374 to 2,462 MOSFETs, a loop-condition deck of the top level at fast took 711 s of CPU against 442 s and held 3.7 GB against 2.9 GB, so six top-level decks no longer fit in memory and the loop bench would pass its time limit in CI. Each captured word also carried one wrong bit beside each edge, because even and odd taps were sampled at slightly different instants. A cheaper regenerating flip-flop (a clocked master with a dynamic slave, and lighter loads on the lead-in) comes next.

A cheaper regenerating TDC was then built outside this release and run on the tdc bench of commit fac831a with this release's route loads, at the three corners. Every even tap has a ten-device flip-flop: a pass-gate master with an inverter, and one data pair that feeds both a clocked keeper and the slave. Every odd tap has the same master, a clocked keeper and a pass-gate slave. The lead-in keeps 16 stages but loads them with 3 fF capacitors in place of latches. The wrong bit beside each edge of the fac831a TDC came from its clock tree: master_clkb led master_clk by about 100 ps, so the n side of every master pass gate closed first, and falling taps were sampled about 75 ps before rising ones. With the first stage of the tree resized so that the p side closes about 30 ps after the n side, rising and falling taps were sampled within 2.1 ps of each other at every corner.

| | typical | slow | fast |
|---|---|---|---|
| largest bin (ps) | 18.05 | 21.94 | 16.08 |
| mean stage (ps) | 15.13 | 19.79 | 11.94 |
| span (ns) | 1.694 | 2.203 | 1.337 |
| q off a rail, capture errors, wrong bits | 0 | 0 | 0 |
| power (mW) | 6.71 | 6.28 | 7.20 |

It holds 1,666 MOSFETs, against 1,374 for this release's TDC and 2,462 for fac831a's. On the same bench, run side by side at each corner, it took 99.7, 91.0 and 95.1 s of CPU and 1.37 GB, against 81.3, 69.6 and 77.2 s and 1.05 GB for this release's TDC and 143.4, 127.3 and 144.2 s and 2.02 GB for fac831a's. CPU figures moved about 10% with the machine's load. On that bench this release's TDC shows 3 capture errors and 2 hold errors at slow, with q27 at 0.80 V and a largest bin of 36.3 ps. The span at fast is 37 ps over the 1.3 ns row. Neither a top-level deck nor the decoder sweep has been run on it, so its cost in the loop bench is not known yet.

## Loop bench characterisation stopping at the fast corner

At the fast corner the loop bench stopped in its top-level characterisation with "the TDC words hold fewer than two like edges". At N = 16 the DCO period is 1.25 ns and the TDC spans 1.41 ns, so a captured word holds only about 1.1 periods, and the period estimate needed two edges of the same kind in one word. The estimate now adds the mean high run to the mean low run over all words, and FREF in that run slips 0.37 of a DCO cycle a period, so its five words catch the clock at spread phases and hold runs of both levels. The fast corner then read 96.3 stages a period (13.0 ps a stage) from 7 runs.

## Top-level operating point lost at the slow corner

At the slow corner the top-level decks of the loop bench found no operating point. Direct Newton iteration stopped at its default limit of 100 iterations, and gmin stepping and source stepping both failed. ngspice then fell back on a transient operating point, which follows the running ring for a microsecond of simulated time and had not ended after 20 minutes. A CI run of the earlier release ran out of its time, and this is the likely cause. Direct iteration converges in about 700 iterations on the transistor deck, so both top-level decks now allow 1000 (`itl1`). The characterisation deck still needs dynamic gmin stepping after those iterations, and it converges there.

## Transistor run starting far from lock at the fast corner

The first transistor run at the fast corner started with PHE at +0.60 cycle. The logic seeds its reference from the first count after a restart, so its first PHE is the TDC fraction less a quarter cycle, and FREF fell at an arbitrary phase of the ring. The loop pulled that error in with the tracking word at its end stop, counted 17 in one cycle and slipped. Placing FREF from the characterisation's CKV edges did not help, because the ring starts up differently in the two decks (its first edges were 0.5 ns apart). The transistor run now pauses at 10 ns, reads the last CKV rise, and only then places FREF so that the logic starts 0.1 cycle from lock, using the TDC's offset from CKV that the characterisation measures.

## Stale reciprocal after a restart

In the phase detector testbench (Icarus), a restart right after the period moved from 48 to 80 stages scaled eps by the reciprocal of the old period, because the divider takes up to 15 cycles to follow a new period. The first PHE read -0.905 instead of -0.248. The seed now waits, for up to 24 cycles, until the divider has caught up whenever the period has moved by more than a stage since its last result.

## Extrapolation lost across a reference slip

With PHE held at its limit, the reference slips every cycle to stay within 32 cycles of the variable phase, but the older of the two errors that the extrapolation uses stayed on the old reference. In the phase detector testbench at 70 MHz off, r_v was then one count off on 8 samples inside the retimer window. The older error now moves by the same slip as the reference.

## Seed inside the retimer window

In the phase detector testbench, a restart 0.2 stage past the retimer's sampling edge, with register 13 set 0.4 stage off the true lag, seeded on the wrong count, and PHE stepped by a whole cycle once FREF left the window. Moving the reference by a whole cycle at that step was tried first, but it also hid whole-cycle frequency errors, which PHE must show. The seed now waits up to 8 samples for FREF to leave the window. A frequency error under about 0.3 MHz can keep FREF near the edge for longer, as the changes from the plan note.

## Band search one code past the best

In the top-level testbench (Icarus), band search ended one code past the best code, outside the pair c and c + 1 that the select stage compares. Each step counted whole CKV edges over 16 cycles, which leaves about 3 MHz of doubt. Each step now counts the DCO phase r_v − eps, so the TDC fraction counts as well.

## One count lost at a measurement end

In 1 of 24 top-level testbench runs at a retimer lag of 5.5 stages, a band-search measurement lost one count at its end. The phase detector was restarted at every code change, so each measurement began and ended on samples taken soon after a restart, where the count near the retimer's edge is not yet decided by extrapolation. Band search no longer restarts the phase detector, and each count starts 2.5 cycles after the change, so both samples that the extrapolation uses follow it. A sweep of 48 top-level runs at lags of 4.3 to 7.9 stages (not kept as a testbench) then ended every search on the best code, with K and the coarse step within 3%.

## Loss flag one cycle late

In a testbench run of the logic (Icarus) the loss flag rose one reference cycle after lock fell. It is now formed from lock itself, set while lock is low once lock has been set since reset, so it follows lock in the same cycle.

## Repeating stimulus in the calibration testbench

The calibration testbench drew its PHE noise from `$random`, whose low bits repeat every 65,536 draws, about 60 codes of the sweep. The repeat put a false pattern on the noise curve, and the calibration parked on the wrong code in some cases. The testbench now draws from a 64-bit mixing generator.

## Kick too large for the phase-noise estimate

In the phase-noise kick deck at typical, a 20 fC kick on a ring node was outside the linear range, because a doubled kick moved the ring 1.74 times as far. The kick is now 8 fC, and every run fails when the doubled kick moves the ring by more than 10% away from twice the single one.

## Transient tolerance lowered by the logic's bridges

The top-level transistor run rejected about one time point in six, and neither trtol nor abstol changed it. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device, and an `option trtol` line cannot undo that. The transistor deck now sets the shell variable `xtrtol` to 7, which cut a ten-cycle run at typical from 31,856 to 22,748 time points and from 4,201 to 3,053 s of CPU (doc/runs/loop-cpu.md).

## Noise meter blind to the dither disturbance

The model's flyback calibration flagged failure at typical and slow and kept the default code. On transistors a dither update moves CKV by at most 0.6 ps at typical and 1.2 ps at slow, while the TDC's bins are 16 and 22 ps, so PHE² over 256 cycles reads the same at every code (largest reading 1.02 times the mean at typical). The logic does what it must with such a curve. The fix belongs to the analog side (a larger disturbance to measure, or finer TDC bins) and is not made yet. At fast, with 0.4 ps kicks against 13 ps bins, the code-dependent share of the phase error's variance is the smallest of the three corners, so the meter sees least there.

## Settling run not settled at the step

With the tracking gear's gains (alpha 32, rho 8) the behavioural settling run at fast still carried a phase error of -0.021 cycle when FREF stepped, 14 cycles after lock, so its settling measure never found the error inside its band and the loop bench stopped. The loop bench now gives both gears the acquisition gains (alpha 52, rho 32), and the settling run then settled at every corner (1.14, 1.57 and 0.95 us at typical, slow and fast, from a script that ran the settling run on the corner records).

## Gain register overflow in the model

With the tracking varactors four times as long, the slow corner's unit is 3.2 MHz, which needs a gain register value of 529. Band search saturates at 255, but the model raised an error and stopped the model bench. The model now saturates the register as the logic does.

## TDC timed while FREF switched

The characterisation first timed the TDC chain's taps over the whole run and found 14.8 ps a stage at typical, against 16.1 ps from the captured words. The chain runs about 8% faster while the flip-flops are closed, so it is now timed only while FREF is low, the phase before every capture.

## Lock-run step on the retimer's edge

From the lock point FREF sits about 0.15 of a period before a CKV rise, so a 0.4-cycle step that crosses no rise lands FREF on the CKV falling edge, where the retimer samples. In a development run of the lock run at typical with the retimer window set 7 stages from the measured lag, the logic took a count a whole cycle off (PHE +1.31) and threw the word to its end. The window must be set from the characterised lag before that run can serve.

## Lock run's step taken for a slip

The loop bench first took CKV's offset from FREF as the median over every cycle of the lock run. A 0.4-cycle step with its undershoot spans about half a cycle, so at typical and slow that offset put the cycles before the step half a cycle away, and the phase measure called a slip and stopped the bench. The offset is now taken over the cycles before the step. The per-cycle times are also the reference edges themselves, because a time rebuilt by adding and removing the offset could fall a rounding error before the step and count the stepped cycle as before it.

## Record's frequency off the loop's (open)

In the lock and window runs the transistors ran 404 to 977 ppm faster than the model at the same word. The record takes the DCO's frequency from 5 to 16 ns into the top-level run, with FREF at 229 MHz and the controls driven from ideal 1.8 V sources. At typical, variants of that deck put the loop's conditions at +890 ppm once settled: about 110 ppm from the supplies' settling, 460 ppm from FREF at 50 MHz (vdda and vddd share the vss package pin, so the flip-flops' current lifts the DCO's ground), and 290 ppm from driving the banks through kit buffers whose high level is vddd. The record's coarse step, the mean of the steps on both sides of the code, was also 137 ppm too large for a move to code 39. The characterisation must take the frequency as the loop runs (buffered controls, 50 MHz FREF, whole cycles after settling) and the coarse step on each side, and separate grounds will cut the coupling (doc/attempts.md). The loop bench now takes f_mid and the coarse step from the whole top level under the loop's conditions, with the grounds split and the controls buffered inside the DCO. In the CI run of this release the window runs came within 85.2 and 32.8 ppm of the model at typical and fast, and the lock run's remaining offset before its step (+237.6 ppm at typical) follows the reworked DCO's settling (see below).

## Flyback line following the supply (open)

The flyback bias current follows (vddd - VGS)/R, so the line's delay follows the supply. The flyback deck of the characterisation measured the delay of the codes up to two DCO periods 10.9% longer at 1.71 V and 8.7% shorter at 1.89 V than at 1.8 V at typical, and 16.4% and 22.3% across the supply at slow and fast. A park half a period from the noisiest phase then moves up to 0.23 DCO period at typical and about 0.4 at slow and fast, past the quarter period that the park rule keeps. Temperature moves it far less (up to 0.13 period at fast).

Two trials outside the product showed that the bias alone cannot fix it, and neither was kept. Both were timed by the characterisation's flyback deck at the three corners, with the DCO period taken as N times 50 MHz.

| Trial | Supply drift, typical, slow, fast (DCO periods) | Temperature drift (DCO periods) |
|---|---|---|
| present bias and cells | 0.27, 0.44, 0.44 | 0.035, 0.045, 0.126 |
| an amplifier forcing half of vddd across a res_high_po resistor (current proportional to vddd/R), present cells | 0.27, 0.44, 0.44 | 0.043, 0.031, 0.134 |
| the same bias with one starved inverter into a 6.1 fF MIM capacitor and a threshold inverter a cell | 0.23, 0.42, 0.39 | 0.046, 0.017, 0.100 |

With the bias currents held fixed by ideal sources at typical, code 18 took 2.25, 2.09 and 1.96 ns at 1.71, 1.8 and 1.89 V, and doubling the current shortened it by only 10%. The switches, the charge on the drains of the wide starving devices and the tap tree set most of the delay, and they speed up with the supply as any gate does. Code 0 (one cell, the tree and the output inverter) alone moves by 82, 173 and 123 ps over the supply ranges, so at slow the fixed part of the path is past the eighth of a period that the park can take. The MIM cell also drew 1.88 mW with its bias against the plan's 1.5 mW and spread the output duty from 37% to 56%. Note that ngspice applies no temperature coefficient to res_xhigh_po, whose value the kit writes as a voltage expression, so that resistor simulates flat over temperature.

The fix must make the parked delay follow the DCO period rather than hold an absolute time. That needs a change to the bias row of the architecture plan, for example a bias servoed so that a replica of the cells and the tree spans a set number of DCO periods, or a regulated supply for the line and the tree. Until then the logic bench's cases "parked code at the line's ends, ring-shaped noise" fail at slow and fast.

A regulated rail was then built and held back from this release (commit fac831a), because the whole top level reached no operating point with it. The line, its tap tree and its code buffers run from vddf, which the bias block sets from a bandgap core of the kit's vertical PNPs (1 and 25 units) and res_high_po resistors through a PMOS-input amplifier and a 100 um pass device, with a 1 nF MIM rail capacitor and a start-up path. The core draws from the rail itself, so the rail is VBE·(1 + R1/Rp) + (R1/R3)·VT·ln 25, about 1.59 V at typical, falling about 0.28 mV/K to offset the line's own speed-up when hot. Only the output inverter runs from vddd and shifts the level back for the modulator. The cell current is (vddf - VGS)/R from the rail. The flyback bench times every code and reruns the line at 1.71 V, 1.89 V, -40 C and 125 C (`signoff sim signoff/umaret.toml flyback --corner C`, schematic):

| Corner | Supply drift (DCO periods) | Temperature drift (DCO periods) | Span | Largest step | Rail |
|---|---|---|---|---|---|
| typical | 0.011 | 0.063 | 6.97 ns | 112 ps | 1.589 V |
| slow | 0.069 | 0.099 | 9.12 ns | 146 ps | 1.552 V |
| fast | 0.033 | 0.010 | 5.66 ns | 91 ps | 1.618 V |

The line draws 0.78 mW and the bias with its regulator 0.34 mW at typical (0.2 mW planned for the bias). With vddd ramped from 0 in 1 us (a deck outside the product), the rail reached 1.55 V by about 1.1 us, overshot to 1.74 V while following vddd up, and settled within 10 mV by 4 us.

Four faults were met on the way. A cell whose rising edges saw only the NMOS starving device and falling edges only the PMOS one lost about 30 ps a cell on falling edges, and the pulse vanished after 48 cells; its PMOS starving device was made twice its bias diode and the NMOS 1.5 times, which held the edges within 5 ps a cell (the output duty still grows to 51 to 58% at code 63). With the taps driving the six-level transmission-gate tree directly, code 0 took 1.3 ns and the tree moved with temperature as much as the cells; a tap buffer on every cell and repeaters after the second level brought code 0 to 0.95 ns. The start-up pull-down at w = 0.42 um, l = 20 um fell in a kit bin that fails ngspice's parameter check at ss, which aborted the operating point; it was made 4 um long. A 40 um pass device left the rail in dropout at 1.71 V (1.513 V at slow, 0.10 period of supply drift); 100 um and 4 um long amplifier loads hold it within 12 mV.

With that bias in the top level, ngspice's gmin and source stepping both failed and every loop-condition deck fell back on its transient operating point, which made it about three times as slow (over 1,300 s of CPU against 442 s at fast) and which the loop bench's transistor runs refuse. A start value on vddf inside the bias did not help. The line therefore stays on its (vddd - VGS)/R bias in this release, and the rail returns once the top level's operating point converges with it, for example with a start-up path that the operating point cannot leave half on.

The operating point was then taken apart outside this release, with the loop decks' options and the rail's line, bias and top level as in commit fac831a. With vddf forced by an ideal 1.594 V source, the whole top level converged (by dynamic gmin stepping at typical and by true gmin stepping at fast, as this release's fast loop decks also do), so the regulator is the cause. Its rail had two stable states over a band of low supply: the bias block alone, swept up and down, stayed off up to 1.25 V of vddd and on down to 0.85 V, because the start-up's pull-up, switched by vddf, could not beat its 4 um pull-down there. At ss, -40 C and 1.89 V that start-up never released and held vddf at 1.798 V, which was the dropout seen at that crossing, not a lack of headroom in the pass device. The amplifier's tail also sits within 29 mV of vddd at typical, since its input pair needs about 0.99 V above the 0.78 V core nodes, and the rail forms only once gmin stepping is below about 1e-7 S.

A start-up of three devices that senses the core (a 0.8 MOhm high-resistance poly pull-up of about 2 uA, a long NMOS on the one-unit emitter's node that holds the start node low once the core runs, and a long NMOS that pulls the pass gate down until then) removed the two states: up and down sweeps agreed within 1 mV at tt 27 C, ss at -40 and 125 C and ff at -40 and 125 C. The flyback bench with it held the parked codes within 0.011, 0.069 and 0.033 DCO period over the supply and 0.063, 0.099 and 0.010 over temperature (typical, slow, fast), and 0.064 at ss, 1.71 V and -40 C against 0.751 with the earlier start-up. The whole top level with it converged by dynamic gmin stepping at slow (1,622 iterations, 283 s of CPU), but still fell back on the transient operating point at typical and fast. An input pair of low-threshold devices made typical converge too, but moved the parked codes by up to 0.50 period, so it was not kept. After a 1 us supply ramp at ss, 1.71 V and -40 C, vddf also stayed at 1.70 V for at least 40 us with either start-up, because the starved amplifier's gate node moves on nanoamperes. The amplifier needs input headroom that does not cost the pass gate its upper swing (another stage, for example) before the rail can return to the top level.

The cell of that line is also not current-starved where it runs (finding M15 of the design review). With ideal bias currents on a fixed 1.589 V rail, 12 cells gave 126.6, 111.3, 105.5 and 102.6 ps a cell at 0.5, 1, 2 and 4 times the working current of 100 uA, a fit of 15.3 ps/I + 96 ps. At 25 uA the current-dependent part does follow 1/I (272.8, 175.9 and 126.6 ps at 0.5, 1 and 2 times), but a cell would then take about 176 ps at typical and over 150 ps at slow. The rail, not the starved current, holds the parked codes, and a cell moves about 9% for a 5% change of the rail.

## Ring frequency creeping after start

With static controls and FREF at 50 MHz, the top level at typical settles its supplies within 8 ns, but the ring's frequency keeps rising by about 2.5 ppm a nanosecond to at least 60 ns, and by about 175 ppm from the 16 to 36 ns window to the window run's cycles at 51 to 211 ns (a 221 ns run outside signoff, 2,205 s of CPU). vdda and vddd stay within 10 uV meanwhile. pbias rises 2.6 mV over 10 to 110 ns and the flyback line's delay about 12 ps, which goes with the rise but has not been shown to cause it. A model timed early in a run therefore reads the ring slow against a transistor run of 200 ns. The slow node must be found and settled before the top-level runs start, or the frequency timed over the runs' own span. On the reworked DCO the plates have a DC path and the dco bench's drift row holds 3.1, 22.1 and 0.97 ppm after 20 ns, but the ring still moves several hundred ppm before that (next note). The return node was then made twice as stiff (see "Reworked DCO settling over the first tens of nanoseconds"), and a 134 ns run of the loop-condition deck on that DCO (outside signoff, one ngspice run at typical and one at slow) held the ring within 1 ppm from 40 ns to its end at slow and from 18 ns at typical: no slow node is left there.

## Start-up drift and carry step of the first DCO

The dco bench's new rows failed on the first DCO. At code 63 the ring moved 130, 132 and 102 ppm (typical, slow, fast) between 20 to 40 ns and 180 to 200 ns after start-up, because the plates of switched-off coarse units had no DC path and pumped through their switch junctions. A move from 63 to 64 stepped the phase by 80, 200 and 35 ps against an ideal move, because bit 6 drove 64 switch gates through the same 1 kOhm drive as bit 0 drove one, and its plates were switched in at whatever level they had pumped to. With vddd 0.5 V ahead of vdda, the bank junctions carried 19 to 6,190 times their steady-state current, because the tracking and dither lines were p+ regions inside the vdda well driven from vddd. The DCO was rebuilt with a DC path on every plate, a coarse register inside the block and the bank controls buffered from vdda (see "Reworked DCO" below).

## Switching a coarse plate in a three-stage ring

A first rework retimed the coarse code on one edge, which put the bit-0 and bit-6 gates within 3.5 ps of each other. A plate held at mid-rail while off then dumped its charge on the ring when switched in, and the newly released plates dipped below ground until their DC path lifted them, so the period at code 64 crept by about 2,500 ppm over eight periods. Switching each plate while its own ring node is low avoids both, because the plate then sits near 0 V at the switch and starts from the right mean when released. In a three-stage ring every node is either moving or driving one that moves, so no single instant suits every plate, and the step left about 13 ps whose sign followed a 0.1-period shift of the switch instant. That rework ran 5.5 to 7.5 times slower than the first DCO with a resistor and a switch for each of the 127 units, and it was not kept.

## Kit poly resistor overflowing in the operating point

The res_xhigh_po model writes its body as an expression of its own voltage. During ngspice's direct Newton attempt at the top level's operating point, the weakly held coarse plates reached 1e156 V and more, the expression overflowed, and ngspice printed "out of range for ^", which voids a run. The loop deck and the characterisation's top-level decks now skip the direct attempt (`option noopiter`), and gmin stepping gives the same operating point to ten digits at all three corners.

## MOS decoupling wired with its gate on ground

The first MOS decoupling listed its terminals as vdd, vss, vss, vss, which puts the gate on vss because the kit's order is drain, gate, source, bulk. Each device then gave only its overlap capacitance, and vdda resonated at 216 MHz with 5.5 Ohm in the dither band. A one-device .ac check found it, and the gates now sit on vdd (8.0 fF/um² at 1.8 V).

## Top level without an operating point at the slow corner

For the supply bench the whole top level at the slow corner reached no operating point: Newton, gmin stepping and source stepping failed in the digital blocks, and the transient start never settled while the ring ran. Start values on the ring, rshunt, more gmin and source steps and FREF held high did not help. The bench now has one deck a domain, and the two agree with the single deck within 0.06% where that deck converges.

## Bank controls from vddd moving the ring

Under the loop's conditions the first DCO ran 315 ppm faster than in the fast-reference top level, and the whole difference came from the drivers: kit buffers on vddd against 1 kOhm from an ideal 1.8 V. FREF at 50 MHz against 229 MHz moved it by under 1 ppm once the grounds were split. The bank controls are now buffered inside the DCO from vdda.

## Noise deck growing to 12.6 GB

The bias-point noise deck kept every .noise plot, with a vector for each device. With the reworked DCO it reached 12.6 GB and the kernel ended two runs for lack of memory. The deck now destroys each plot once it is written, which gave the same noise (-101.1 dBc/Hz at 1 MHz at typical) and cut its CPU from 12.6 to 5.0 s.

## Top-level decks filling the memory

A deck of the whole top level holds about 2.9 GB, most of it the kit's per-instance model parameters. The characterisation's loop-condition decks and the fast-reference deck at three corners in two benches, or nine transistor runs, would need more than the machine's 24 GB. Every top-level deck now first takes one of six memory slots, and the lock run's twin runs only in `make loop-twin`. In the first CI run with the slots, six top-level decks ran beside three phase-noise decks of 2.2 GB each and the dco benches, and the kernel ended the slow corner's loop-condition deck for lack of memory. Every deck that a bench starts now also waits until the memory it needs is free, one start at a time.

## First delay code carrying the lock transient

The model bench's sweep of every delay code starts three cycles after lock, while PHE still decays for 50 to 100 cycles, and the calibration's 16-sample wait covers only part of it. Code 0 therefore reads 1.54, 0.80 and 1.48 times the mean reading at typical, slow and fast, and at typical and fast that reading alone passes the calibration's peak ratio. The other codes do not repeat it, so the calibration still flags failure. A longer wait before code 0 in the logic is the fix, and it is not made yet (`calibration-model` in `signoff/pending`).

## Reworked DCO settling over the first tens of nanoseconds

The reworked DCO holds its frequency within 3, 22 and 1 ppm between 20 to 40 ns and 180 to 200 ns after start-up (dco bench), but it moves several hundred ppm in the first 30 ns, while its plates, their return node and the supplies settle after the ring starts. The characterisation's decks time the ring inside that span. In the CI run of this release the dither deck's two d-low windows, 20 ns apart, differed by 691, 960 and 148 kHz (typical, slow, fast), so the dither unit was read as 0.267, 0.169 and 0.274 MHz against tracking units of 0.682, 0.865 and 0.348 MHz, and the loop-condition deck drifted 264 to 295 ppm at slow between its first two and last two modulator patterns (11 to 51 ns). With a dither unit that small the model's fractional steps are compressed, and its worst 0.5 us window rose to 33.0 ps at typical and 58.6 ps at slow. The fix is to start every characterisation deck's timing, and the transistor runs' FREF placement, after the ring has settled (about 40 ns), which is not made in this release.

Cause: the plates' return node (vmid) sat behind 1 kOhm and 5 pF, and at start-up the off plates pass their offset into it, so it settled with the ring over about 40 ns; and the characterisation's decks timed the ring from 2 ns (dither run) and 11 ns (loop-condition runs). Fix: the divider's resistors are twice as wide (0.5 kOhm, 0.4 mA more), which halves both the offset and its time constant, the dither run switches d only after 40 ns, the loop-condition runs and the loop bench's transistor runs place FREF after 30 ns, and a dither run whose two d-low windows differ by more than a quarter of the weight, or a loop-condition run that moves more than 100 ppm between its first and last two modulator patterns, is refused. On the stiffer node the loop-condition deck at slow moved 162, 24, 4.7 and 0.8 ppm over two patterns from 10, 19, 29 and 38 ns, and at typical 48 and 2.0 ppm from 9 and 18 ns (134 ns runs outside signoff).

## Frequency wander from the time step

With the ring timed at 50 time steps a period, the dco bench's drift at typical read 19.9 ppm, and in a 200 ns run of the same deck the frequency over successive 20 ns windows wandered by up to 23 ppm, with a pattern that changed when the step moved from 28 to 27.06 ps. The points beat against the ring's period, and the off plates, which swing down to their switch's junction each cycle, take a rectified level that follows where the points fall. With a 7 ps step every 20 ns window from 20 to 200 ns agreed within 1 ppm. Fix: the dco bench's drift and phase-step run takes 200 steps a period, as the jitter runs do; the row's figures are 0.44 and 4.58 ppm at typical and slow on that run.

## Modulator word read as a mix of bits

The modulator sampled f[2:0] with three unrelated CKD flip-flops, so a word change from the logic, which runs on FREF, could be read as a mix of old and new bits for one dither cycle. The sdm bench now steps f from 3 to 4 and back and from 0 to 7 and back at 32 phases of CKD each way and reads the held word from the circuit every cycle. The old modulator on that bench held 7 and 5 between 3 and 4, and 6 and 3 between 0 and 7 (4 wrong words at typical). The word now passes a holding register: three flip-flops sample f on every CKD edge, a static gate is high only while all three samples still equal f, and the sum takes the sample when that gate is high and the held word otherwise. A sample caught mid-change therefore never reaches the sum, and it has almost a whole period to settle before it is taken, as in a two-flop synchroniser. The scheme needs f to change at most once every three CKD periods, and FREF gives four to six. It adds 77 MOSFETs and keeps the latency from f to d at two or three edges. word_errors is 0 at every corner (sdm bench, schematic).

## Comparisons read as redirects in ngspice control

A `let x = a > b` line in a `.control` block is read as an output redirect: ngspice stops with "ambiguous output redirect" or writes an empty file named after the right-hand side into the run folder. The benches compare with `gt` and `lt`.

## Loop-condition drift check refusing the slow corner

With the route loads and the new modulator in the top level, the slow corner's loop bench stopped in its characterisation (CI run of commit ff67152): the loop-condition deck at coarse 10 read the ring -274.5 ppm faster over its last two modulator patterns than over its first two, against the 100 ppm at which the deck is refused, while its neighbours at coarse 9 and 11 read +35.7 and +58.9 ppm. In 16-period windows stepped every 8 ns, the typical deck at coarse 30 settles to within 20 ppm by about 26 ns and within 7 ppm after 34 ns, against 9 ppm and 1 ppm before the route loads, so the ring settles a little more slowly; that cause has not been found.

Cause: each FREF edge, rising and falling, stretches the CKV period that holds it and shortens the next one by 1,000 to 4,000 ppm (the raw files of that run). The check's two 16-period windows, and the timed span itself, began at the first CKV rise after a FREF rise, so the short period after the first edge fell inside and the long one before it outside, and the last window ended the same way at the last edge; a window could hold one half of a pair and not the other, about 300 ppm of a 16-period window. The timed span had the same fault at its two ends: re-read with both periods of every edge inside, the span moves by -55, -38 and +92 ppm at fast (coarse 94 to 96) and by up to +88 ppm at typical. Aligning both windows to a FREF rise is not enough: with N = 20 and a modulator pattern of 8 periods, one reference cycle holds two and a half patterns, so the two cycles of a run hold d high 0.59 and 0.40 of the time at typical and differ by about 130 ppm from the dither alone, and at fast (N = 16) the run held a single reference cycle.

Fix: the timed span and the check's windows are whole reference cycles that begin two CKV periods before a FREF rise, so each holds both periods of every edge it meets; the check compares the first reference cycle with the last, each referred to the word's fraction with the dither deck's weight (a dither unit adds a fixed capacitance, so k_dither / f^2 in period, as the model adds it); and every loop-condition run holds at least two reference cycles (two at fast, where it held one). Re-read this way, the raw files of the ff67152 run give -4.4, -27.2 and -2.0 ppm at slow (coarse 10, 9, 11) and -41.1, -39.9 and -49.6 ppm at typical (coarse 30, 29, 31), and the slow corner's coarse 10 at 1.000011 GHz. The unit tests build a ring whose edges are pulled at every FREF edge and whose cycles hold unequal dither, and check that the span's frequency is unmoved and the drift nil.

## Fast-reference top level started from a false operating point (open)

In the CI run of commit 098d8b8 the fast-reference f_mid at typical lay 2,668.0 ppm below the loop-condition f_mid, against -293.7 and -17.3 ppm at slow and fast. The deck's initial transient solution held two switched-in plates of coarse bit 4 at -1.45 V and their return nodes at 287 V, across the kit's extra-high-resistance poly resistor of their DC path. That is a false root of the resistor's model, which gmin stepping reached after Newton's 1,000 iterations, and the transient never leaves it. The same deck run again to 46.6 ns with FREF held low until 35 ns read 2,650 to 2,668 ppm below the loop-condition f_mid in every window from 5 to 46.6 ns, so the ring was not settling. Its `op` alone, without the start value on ring1, converged to the true point, and driving the controls through the loop's kit buffers moved the false root to the plates of bits 2 and 3. Every other deck of that CI run started within the rails. The root belonged to the res_xhigh_po paths of that bank and could be reached through any plate, switched in or not: a plain testbench with the code inputs from ideal sources standing high while the supply ramped from 0 V reached it through a switched-off plate of bit 6 at coarse 63, which ran the ring 27 to 30% slow. The bank of this release has no such path ("DCO without a start at ss, 1.71 V and -40 C").

A fix was built and run, but it came after this release's last whole CI run and is held back until one has been made with it. The top-level deck gives the plates that its coarse code switches in, and their return nodes, a start value of 0 V (`.nodeset`), which led gmin stepping to the true point (vmid 0.645355 V, as in the loop-condition decks) with the kit's and the loop's drivers alike, and every deck that the characterisation and the loop bench run is refused when its initial solution holds a node more than 0.5 V outside 0 to vdd (no other deck of the 098d8b8 CI run would have been refused). With the start values the model bench at typical (`signoff sim signoff/umaret.toml model --corner typical` on a development copy with it) read the top level at 0.999905 GHz against 0.997198 before, and f_mid at 1.003306 GHz, 37.4 ppm above the loop-condition f_mid of the CI run of 098d8b8; slow and fast read the same top-level frequency as before to six digits (1.00073 and 0.800085 GHz).


## DCO without a start at ss, 1.71 V and -40 C

With vdda up 80 ns before vddd and no initial condition, the DCO at ss, 1.71 V and -40 C with high R and C never produced a CKV edge, and its coarse register still held code 0 when the logic presented 64 (startup bench on the slow_cold corner). The ring's operating point is stable at the low coarse codes there, and the register is clocked from the ring, so a ring that stands still never loads a code at which it would start.

Cause: every switched-off coarse plate returned to a fixed mid-rail node through 125 kOhm of res_xhigh_po, so each path carried the plate's whole swing. At 1.2 GHz one off unit loaded its ring node with 5.3 uS (a single unit driven by the ring's swing, one ngspice run at slow_cold), about 220 uS a node at code 0, which took up the ring's whole small-signal margin. A 2 fC kick into ring1 at the operating point, code 0 and tracking 0, decayed at 0.03 a nanosecond, against growth at 0.64 a nanosecond with the paths removed (runs of that deck outside signoff at slow_cold).

Longer paths to mid-rail trade the loss against the plate's time constant. Two and three times the length grew the kick at 0.11 and 0.26 a nanosecond, but the dco bench at slow then read a start-up drift of 24.5 and 78.8 ppm against the 20 ppm row, and a top frequency of 1.146 and 1.089 GHz against 1.227. One return switch shared by each group of units tied the plates to their node and grew the kick at 0.64 a nanosecond with the top frequency at 1.210 GHz, but the fixed capacitance of its channel, large beside a one-unit group, made the carries about 1.7 times the neighbouring steps and the tracking span 2.10 of the largest step at slow.

Fix: each unit has its own minimum return switch from its plate to its ring node, open while the unit is in. The plate then follows its node, the switch carries only the small offset between them (0.07 uS a unit at 1.2 GHz), and the plate has no time constant to settle. The mid-rail node and its divider are gone, which saves 0.8 mA of vdda. The return gates take a NOR of the switch gate and the register's output, because with the returns on gateb the return closed before the plate switch opened and shorted the ring node to ground for one gate delay. The kick now grows at 0.50 a nanosecond at code 0 and 0.15 at code 127 with the tracking bank full (on a development netlist that differed only in gateb's estimated wire load), and the startup bench starts the ring within 5 ns of vdda at slow_cold in either order. The return channels add about 0.6 fF a unit to the ring node while the unit is out, so the top frequency at slow fell from 1.227 to 1.048 GHz (dco bench), and the 63 to 64 move, already over its row, now steps the phase by 141.8, 216.3 and 87.9 ps against 9.74, 13.46 and 18.61 ps before (typical, slow, fast, dco bench), for a reason not yet found. The slow corner's loop now locks at coarse 1, with 4.8% of range left above 1.0 GHz on the schematic, so the layout of the DCO must not slow the ring at slow (dco-layout in `signoff/pending`).

## CI past its time limit with the return switches

The CI run of development commit b1868ea (folded into 309f7fa) took 123 minutes for its spec check alone, against a run of 79 minutes before the DCO's return switches, and ended at its time limit. The loop bench took 96 minutes a corner. Its three loop-condition decks a corner waited for top-level memory slots, and signoff, which starts the benches in the order of the rows and runs eight jobs on this machine, started the loop bench at fast only when the dco bench at slow ended, 26 minutes in. The duty bench also lost 20 of its 60 runs, because its top-frequency run paused at 4 ns, before rise 5 at the slow corner's lower top frequency.

Fix: the loop bench times only the chosen coarse code under the loop's conditions, because its transistor runs hold that code, and `make check` runs twelve jobs, so that the loop bench starts at every corner about 9 minutes in. The duty bench's run pauses at 6 ns.

Two further changes were run in CI and taken out. With twelve jobs the dco bench at fast passed its 45-minute limit while it shared the cores with the loop bench's characterisation, so the dco, model, sdm and startup benches now have longer limits. Raising the loop bench's priority by five points of niceness started its transistor runs no sooner, because the model bench's slower decks then held the memory slots, and the model and supply benches ran on beside those runs until the kernel ended the slow corner's lock run for lack of memory. The bench as a whole runs at normal priority; only its serial decks are raised (see the fix below).

Open: at normal priority with twelve jobs (CI run of development commit 5b0eb79, folded into 309f7fa) the kernel ended the slow corner's loop-condition deck for lack of memory 40 minutes in. Three loop-condition decks of 2.95 GB, two of the model bench's top-level decks of 2.7 GB, two further decks of 2.3 GB, one of 2.0 GB and the three dco benches of about 1 GB each were running. The memory slots and the launch gate hold back only the decks that the loop and model benches start, so twelve jobs leave the machine's memory to chance, and with eight the run is too long. The loop bench's end, six transistor runs of about 3 GB and 50 CPU-minutes each, needs a smaller or shorter top level.


Fix (CI run of development commit e017113, folded into 309f7fa; clean clone, 8 cores, nothing beside it): top-level decks other than the loop bench's transistor runs share all memory slots but one, the loop bench's serial decks (DCO sweep, dither run, loop-condition deck, lock, window and twin runs) start at nice -5, and the dco bench's code-63 run has its own deck (dco_start), so the floating-plate fault reruns a 9-minute deck in place of a 25-minute one. .ci/run took 113.8 minutes (spec 94.5, planted faults 18.9) and no deck was ended for lack of memory. Open: CI is still over the 100 minutes it should keep to, and at slow the window and lock runs ran +231.8 and +405.9 ppm from the model and were refused.

In the CI run of commit 309f7fa (clean clone, 8 cores, nothing beside it) the same scheme took 89.7 minutes (spec 79.8, planted faults 9.6) and ended SIGNOFF OPEN. Its fast corner's lock run started 11 minutes after the typical one and ended last: the fast-reference top level of the loop bench at fast waited ten minutes for one of the five slots open to it and then for memory, while the model bench's phase-noise and top-level decks took what came free.

A precedence for the loop bench's serial decks was built and run in CI (commit 87fed6e, clean clone, nothing beside it; the run was stopped by hand once the slow corner had lost its lock run), and taken out. Each waiting serial deck held a shared lock, the other decks that the benches start took no slot and no launch while one was held, and every deck of the loop bench could take all six slots. All three corners then started their loop-condition and top-level decks within two minutes of one another and their lock runs 24 to 26 minutes in, against 24 to 35 before. But once the last serial deck had started, the model bench's waiting decks were launched within seconds of one another, each passing the launch gate before the one ahead of it had grown, and with five transistor runs of 3 GB beside them the kernel ended the slow corner's lock run for lack of memory 34 minutes in. A launch that gives way needs a settle time after it, as a top-level launch has, before such a scheme can come back.
