DCO start-up drift, coarse phase step and supply sensitivity at code 63
.include spice/package.spice
.include spice/route.spice

* feed the supplies through the package
vsupply supply 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xpackage_vdd supply vdda package
xpackage_vss 0 vss package
xdecap vdda vss decap

* meter each block's supply current
vmeter_dco vdda vdda_dco 0
vmeter_outbuf vdda vdda_outbuf 0

* drive the coarse controls through 1 kOhm like a kit buffer
* The sources are piecewise linear so that the sweep can ramp them while the ring runs.
vcoarse0 drive_c0 0 pwl(0 0 1 0)
rcoarse0 drive_c0 c0 1k
vcoarse1 drive_c1 0 pwl(0 0 1 0)
rcoarse1 drive_c1 c1 1k
vcoarse2 drive_c2 0 pwl(0 0 1 0)
rcoarse2 drive_c2 c2 1k
vcoarse3 drive_c3 0 pwl(0 0 1 0)
rcoarse3 drive_c3 c3 1k
vcoarse4 drive_c4 0 pwl(0 0 1 0)
rcoarse4 drive_c4 c4 1k
vcoarse5 drive_c5 0 pwl(0 0 1 0)
rcoarse5 drive_c5 c5 1k
vcoarse6 drive_c6 0 pwl(0 0 1 0)
rcoarse6 drive_c6 c6 1k

* switch all 63 tracking units together
vtrack drive_t 0 pwl(0 0 1 0)
rtrack0 drive_t t0 1k
rtrack1 drive_t t1 1k
rtrack2 drive_t t2 1k
rtrack3 drive_t t3 1k
rtrack4 drive_t t4 1k
rtrack5 drive_t t5 1k
rtrack6 drive_t t6 1k
rtrack7 drive_t t7 1k
rtrack8 drive_t t8 1k
rtrack9 drive_t t9 1k
rtrack10 drive_t t10 1k
rtrack11 drive_t t11 1k
rtrack12 drive_t t12 1k
rtrack13 drive_t t13 1k
rtrack14 drive_t t14 1k
rtrack15 drive_t t15 1k
rtrack16 drive_t t16 1k
rtrack17 drive_t t17 1k
rtrack18 drive_t t18 1k
rtrack19 drive_t t19 1k
rtrack20 drive_t t20 1k
rtrack21 drive_t t21 1k
rtrack22 drive_t t22 1k
rtrack23 drive_t t23 1k
rtrack24 drive_t t24 1k
rtrack25 drive_t t25 1k
rtrack26 drive_t t26 1k
rtrack27 drive_t t27 1k
rtrack28 drive_t t28 1k
rtrack29 drive_t t29 1k
rtrack30 drive_t t30 1k
rtrack31 drive_t t31 1k
rtrack32 drive_t t32 1k
rtrack33 drive_t t33 1k
rtrack34 drive_t t34 1k
rtrack35 drive_t t35 1k
rtrack36 drive_t t36 1k
rtrack37 drive_t t37 1k
rtrack38 drive_t t38 1k
rtrack39 drive_t t39 1k
rtrack40 drive_t t40 1k
rtrack41 drive_t t41 1k
rtrack42 drive_t t42 1k
rtrack43 drive_t t43 1k
rtrack44 drive_t t44 1k
rtrack45 drive_t t45 1k
rtrack46 drive_t t46 1k
rtrack47 drive_t t47 1k
rtrack48 drive_t t48 1k
rtrack49 drive_t t49 1k
rtrack50 drive_t t50 1k
rtrack51 drive_t t51 1k
rtrack52 drive_t t52 1k
rtrack53 drive_t t53 1k
rtrack54 drive_t t54 1k
rtrack55 drive_t t55 1k
rtrack56 drive_t t56 1k
rtrack57 drive_t t57 1k
rtrack58 drive_t t58 1k
rtrack59 drive_t t59 1k
rtrack60 drive_t t60 1k
rtrack61 drive_t t61 1k
rtrack62 drive_t t62 1k

* hold the dither unit low
rdither 0 d 1k

* routes from the logic and the modulator
xroute_c0 c0 vss route_c
xroute_c1 c1 vss route_c
xroute_c2 c2 vss route_c
xroute_c3 c3 vss route_c
xroute_c4 c4 vss route_c
xroute_c5 c5 vss route_c
xroute_c6 c6 vss route_c
xroute_t0 t0 vss route_t
xroute_t1 t1 vss route_t
xroute_t2 t2 vss route_t
xroute_t3 t3 vss route_t
xroute_t4 t4 vss route_t
xroute_t5 t5 vss route_t
xroute_t6 t6 vss route_t
xroute_t7 t7 vss route_t
xroute_t8 t8 vss route_t
xroute_t9 t9 vss route_t
xroute_t10 t10 vss route_t
xroute_t11 t11 vss route_t
xroute_t12 t12 vss route_t
xroute_t13 t13 vss route_t
xroute_t14 t14 vss route_t
xroute_t15 t15 vss route_t
xroute_t16 t16 vss route_t
xroute_t17 t17 vss route_t
xroute_t18 t18 vss route_t
xroute_t19 t19 vss route_t
xroute_t20 t20 vss route_t
xroute_t21 t21 vss route_t
xroute_t22 t22 vss route_t
xroute_t23 t23 vss route_t
xroute_t24 t24 vss route_t
xroute_t25 t25 vss route_t
xroute_t26 t26 vss route_t
xroute_t27 t27 vss route_t
xroute_t28 t28 vss route_t
xroute_t29 t29 vss route_t
xroute_t30 t30 vss route_t
xroute_t31 t31 vss route_t
xroute_t32 t32 vss route_t
xroute_t33 t33 vss route_t
xroute_t34 t34 vss route_t
xroute_t35 t35 vss route_t
xroute_t36 t36 vss route_t
xroute_t37 t37 vss route_t
xroute_t38 t38 vss route_t
xroute_t39 t39 vss route_t
xroute_t40 t40 vss route_t
xroute_t41 t41 vss route_t
xroute_t42 t42 vss route_t
xroute_t43 t43 vss route_t
xroute_t44 t44 vss route_t
xroute_t45 t45 vss route_t
xroute_t46 t46 vss route_t
xroute_t47 t47 vss route_t
xroute_t48 t48 vss route_t
xroute_t49 t49 vss route_t
xroute_t50 t50 vss route_t
xroute_t51 t51 vss route_t
xroute_t52 t52 vss route_t
xroute_t53 t53 vss route_t
xroute_t54 t54 vss route_t
xroute_t55 t55 vss route_t
xroute_t56 t56 vss route_t
xroute_t57 t57 vss route_t
xroute_t58 t58 vss route_t
xroute_t59 t59 vss route_t
xroute_t60 t60 vss route_t
xroute_t61 t61 vss route_t
xroute_t62 t62 vss route_t
xroute_d d vss route_d

xdco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda_dco vss dco

* output buffer on its own meter into its pad
xoutbuf ckv clk_out vdda_outbuf vss outbuf
cpad clk_out vss 200f

* ckv route and the clock inputs of the TDC, counter, retimer and divider
xroute_ckv ckv vss route_ckv
cinputs ckv vss 15f

* Hold one ring node low in the operating point so that every transient starts oscillating at once.
.ic v(xdco.ring1)=0

* pause on a copy of the time
* A stop on time itself places a breakpoint, and each breakpoint costs the ring a few short steps.
btimer timer 0 V=time

.control
set num_threads=1
option noinit noopiter

let vsup = @vsupply[dc]
let half = vsup/2
let level = vector(8)*0

* declare what must outlive a transient's plot
* A vector first made after an analysis belongs to that analysis's plot and goes with it.
let period = 0
let tmax = 10p
let tstop = 16n
let now = 0
let points = 0
let count = 0
let first = 0
let last = 0
let latest = 0
let change = 0
let rise = 0
let edge = 0
let bit = 0
let value = 0
let previous = 0
let ramped = 0

* time one period at code 63 with tracking 0, for the long run's maximum step
* The ring is timed over its rises from 8 ns, after the package resonance that its start excites.
let bit = 0
while bit < 7
  let value = vsup*(floor(63/2^bit) - 2*floor(63/2^(bit + 1)))
  set source = vcoarse$&bit
  alter $source pwl = [ 0 $&value 1 $&value ]
  let bit = bit + 1
end
alter vtrack pwl = [ 0 0 1 0 ]
save v(xdco.ring1)
tran $&tmax $&tstop 0 $&tmax
let points = length(time)
let lower = v(xdco.ring1)[0,points-2]
let upper = v(xdco.ring1)[1,points-1]
let rising = (lower le half)*(upper gt half)*(time[0,points-2] gt 8n)
let cross = time[0,points-2] + (half - lower)*(time[1,points-1] - time[0,points-2])/(abs(upper - lower) + 1 - rising)
let count = floor(mean(rising)*(points - 1) + 0.5)
let first = vecmin(cross*rising + (1 - rising))
let last = vecmax(cross*rising)
if count > 2
  let period = (last - first)/(count - 1)
end
destroy all

* hold code 63 for 200 ns from start-up, then move it to 64 while the ring runs
* The move starts a quarter period after a ring1 rise. The ideal move steps the period from its value
* over 180 to 200 ns to its value 20 to 40 periods after the move, at the instant the bit-6 switch
* gates (xdco.gate6) rise through half supply. The phase step is the mean lag of ring1's rises 20 to 40
* periods after the move behind the ideal rises. Then the supply steps up by 10 mV at the source,
* and the ring is timed again 20 to 40 ns later.
let drift_code = 63
let held = 200n
let settled = 20n
let supply_step = 0.01
let drift_ppm = 0
let phase_ps = 0
let sensitivity = 0
let swing = 0
let running_ok = 1
let window_frequency = vector(3)*0
if period > 0
  echo dco start bench: one period at code 63 is $&period s
else
  let running_ok = 0
  let period = 1n
  echo dco start bench: the ring did not run steadily at code 63 in the timing run
end
* 200 steps a period, as for jitter: at 50 the time points beat against the ring's period, and on
* the bank with plate paths to mid-rail the frequency over a 20 ns window wandered by up to 20 ppm at
* typical (a 7 ps step held every 20 ns window from 20 to 200 ns within 1 ppm)
let tmax = period/200
let tstop = held + 48*period + 2*settled + 2n
let bit = 0
while bit < 7
  let value = vsup*(floor(drift_code/2^bit) - 2*floor(drift_code/2^(bit + 1)))
  set source = vcoarse$&bit
  alter $source pwl = [ 0 $&value 1 $&value ]
  let level[bit] = value
  let bit = bit + 1
end
alter vtrack pwl = [ 0 0 1 0 ]
alter vsupply pwl = [ 0 $&vsup 1 $&vsup ]
save v(xdco.ring1) v(xdco.gate6)
save v(xdco.plate0_1) v(xdco.plate1_2) v(xdco.plate1_3) v(xdco.plate2_1) v(xdco.plate2_2) v(xdco.plate2_3) v(xdco.plate3_1) v(xdco.plate3_2) v(xdco.plate3_3) v(xdco.plate4_1) v(xdco.plate4_2) v(xdco.plate4_3) v(xdco.plate5_1) v(xdco.plate5_2) v(xdco.plate5_3) v(xdco.plate6_1) v(xdco.plate6_2) v(xdco.plate6_3)
destroy all
delete all
stop when v(timer) > $&held
tran $&tmax $&tstop 0 $&tmax

* place the move a quarter period after the last ring1 rise
let points = length(time)
let lower = v(xdco.ring1)[0,points-2]
let upper = v(xdco.ring1)[1,points-1]
let rising = (lower le half)*(upper gt half)
let cross = time[0,points-2] + (half - lower)*(time[1,points-1] - time[0,points-2])/(abs(upper - lower) + 1 - rising)
let latest = vecmax(cross*rising)
let earlier = rising*(cross lt latest)
let previous_rise = vecmax(cross*earlier)
let now = time[points-1]
if now - latest > 2*period | latest - previous_rise > 2*period
  let running_ok = 0
  echo dco start bench: ring1 did not run steadily up to $&now s at code 63
end
let change = latest + 1.25*(latest - previous_rise)
let ramped = change + 20p
let stepped = change + 44*period
let stepped_end = stepped + 0.5n
let raised = vsup + supply_step
let bit = 0
while bit < 7
  let value = vsup*(floor((drift_code + 1)/2^bit) - 2*floor((drift_code + 1)/2^(bit + 1)))
  set source = vcoarse$&bit
  let previous = level[bit]
  alter $source pwl = [ 0 $&previous $&change $&previous $&ramped $&value ]
  let level[bit] = value
  let bit = bit + 1
end
alter vsupply pwl = [ 0 $&vsup $&stepped $&vsup $&stepped_end $&raised ]
delete all
resume

* find every ring1 rise of the run
let points = length(time)
let lower = v(xdco.ring1)[0,points-2]
let upper = v(xdco.ring1)[1,points-1]
let rising = (lower le half)*(upper gt half)
let cross = time[0,points-2] + (half - lower)*(time[1,points-1] - time[0,points-2])/(abs(upper - lower) + 1 - rising)
let ended = time[points-1]
if ended < tstop*0.999
  let running_ok = 0
  echo dco start bench: the run at code 63 stopped at $&ended s
end

* time each window from its first and last rise
compose window_start values 20e-9 180e-9 0
compose window_end values 40e-9 200e-9 0
let window_start[2] = stepped + settled
let window_end[2] = stepped + 2*settled
let window = 0
while window < 3
  let inside = rising*(cross ge window_start[window])*(cross le window_end[window])
  let count = floor(mean(inside)*length(inside) + 0.5)
  let first = vecmin(cross*inside + (1 - inside))
  let last = vecmax(cross*inside)
  if count > 4
    let window_frequency[window] = (count - 1)/(last - first)
  else
    let running_ok = 0
    echo dco start bench: only $&count ring1 rises in window $&window
  end
  let window = window + 1
end

* take the ideal move's instant from the bit-6 gates
let gate_lower = v(xdco.gate6)[0,points-2]
let gate_upper = v(xdco.gate6)[1,points-1]
let gate_rising = (gate_lower le half)*(gate_upper gt half)*(time[1,points-1] gt change)
let gate_cross = time[0,points-2] + (half - gate_lower)*(time[1,points-1] - time[0,points-2])/(abs(gate_upper - gate_lower) + 1 - gate_rising)
let instant = vecmin(gate_cross*gate_rising + (1 - gate_rising))
if mean(gate_rising)*length(gate_rising) < 0.5
  let running_ok = 0
  echo dco start bench: the bit-6 gates never rose after the move
end

* list the first 40 rises after the last one before the move
let before = rising*(cross lt change)
let anchor = vecmax(cross*before)
let rises = vector(41)*0
let edge = anchor
let rise = 1
while rise < 41
  let later = rising*(cross gt edge)
  if mean(later)*length(later) > 0.5
    let edge = vecmin(cross + (1 - later))
    let rises[rise] = edge
  end
  let rise = rise + 1
end

* compare them with the ideal move
let period_before = 0
let period_after = 0
let phase_step = 0
if window_frequency[1] > 0
  let period_before = 1/window_frequency[1]
end
if rises[40] > rises[20] & rises[20] > 0 & period_before > 0 & instant > change & instant < rises[20]
  let period_after = (rises[40] - rises[20])/20
  let elapsed = (instant - anchor)/period_before
  let number = 20
  while number < 41
    let phase_step = phase_step + (rises[number] - instant - (number - elapsed)*period_after)/21
    let number = number + 1
  end
else
  let running_ok = 0
  echo dco start bench: the move from 63 to 64 could not be timed
end

* compare the raised supply with code 64 at the nominal one
if window_frequency[2] > 0 & period_after > 0
  let sensitivity = (window_frequency[2]*period_after - 1)*1e6/(supply_step*1e3)
end

* find the largest excursion of a switched-in plate
let held_window = (time ge window_start[1])*(time le window_end[1])
foreach plate plate0_1 plate1_2 plate1_3 plate2_1 plate2_2 plate2_3 plate3_1 plate3_2 plate3_3 plate4_1 plate4_2 plate4_3 plate5_1 plate5_2 plate5_3
  let excursion = -1
  let excursion = vecmax(abs(v(xdco.$plate))*held_window)
  if excursion < 0
    let running_ok = 0
    echo dco start bench: no plate $plate
  end
  if excursion > swing
    let swing = excursion
  end
end
let moved_window = (time ge rises[20])*(time le rises[40])
foreach plate plate6_1 plate6_2 plate6_3
  let excursion = -1
  let excursion = vecmax(abs(v(xdco.$plate))*moved_window)
  if excursion < 0
    let running_ok = 0
    echo dco start bench: no plate $plate
  end
  if excursion > swing
    let swing = excursion
  end
end

* log the signed changes
if running_ok = 1 & window_frequency[0] > 0
  let drift_ppm = (window_frequency[1]/window_frequency[0] - 1)*1e6
  let phase_ps = phase_step*1e12
  echo dco start bench: frequency at code 63 moved by $&drift_ppm ppm from 20-40 ns to 180-200 ns
  echo dco start bench: the move from 63 to 64 lagged the ideal move by $&phase_ps ps
  let drift_ppm = abs(drift_ppm)
  let phase_ps = abs(phase_ps)
end
destroy all

* report the code-63 run only when it was timed
if running_ok = 1 & window_frequency[0] > 0
  echo drift_ppm = $&drift_ppm
  echo phase_step_ps = $&phase_ps
  echo ppm_per_mv = $&sensitivity
  echo plate_swing_v = $&swing
else
  echo dco start bench: the code-63 run gave no figures
end
.endc

.end
