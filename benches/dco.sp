DCO frequency against coarse and tracking code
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
save v(xdco.ring1) v(ckv) vmeter_dco#branch vmeter_outbuf#branch

let vsup = @vsupply[dc]
let half = vsup/2
let codes = 128
let fzero = vector(codes)
let ffull = vector(codes)
let power_dco = vector(codes)
let power_outbuf = vector(codes)
let level = vector(8)*0
let failures = 0
let ratio_code = 1.02
let ratio_track = 1.06

* hold lengths in DCO periods
* Each change starts a quarter period after a ring1 rise, clear of its edge, and the period after
* the next rise is timed. A coarse change into a code with n trailing zero bits switches
* 2^(n+1) - 1 units and first skips settle[n] periods, so that the plates it switched have
* settled. The DCO's own register moves the bank at the next ring1 fall, and the period after
* that still carries the plates in motion, so every coarse change skips at least one period.
* A transient first waits 6 ns for the package resonance
* that the ring's start excites. Holds run 40 periods longer ended within about 200 ppm of the
* timed period, and within 370 ppm at a transient's first code.
let timed = 1
let warmup = 6n
let phase = 0.25
let spread = 1.15
compose settle values 1 1 2 3 5 7 8

* declare what must outlive a transient's plot
* A vector first made after an analysis belongs to that analysis's plot and goes with it.
let period = 1n
let frequency = 1e9
let code = 0
let track = 0
let rough = 1
let running = 0
let done = 0
let tmax = 10p
let ramp = 50p
let slowest = 1n
let tstop = 6n
let change = 0
let skip = 1
let span = 3
let target = 3n
let now = 0
let points = 0
let count = 0
let rise = 0
let edge = 0
let first = 0
let last = 0
let lag = 0
let latest = 0
let pending = 0
let previous_now = -1
let edges = 0
let current_dco = 0
let current_outbuf = 0
let bit = 0
let value = 0
let previous = 0
let ramped = 0
let failed_code = 0
let failed_track = 0
let zeros = 0

* sweep both tracking ends of every coarse code
* The first transient only finds the top frequency. Each later one covers the codes whose periods
* stay within the spread of its first period, with the maximum step at a fiftieth of that period,
* so no point runs with fewer than 50 steps a period and the slowest with about 58.
while done = 0

  * start a transient at this code
  if running = 0
    if rough = 0
      let tmax = period/50
      let ramp = 5*tmax
      let slowest = period*spread
      let tstop = warmup + 2*codes*(timed + 10)*period
      let skip = floor(warmup/period)
      let span = timed
      let target = (skip + span + 1 + phase)*period
    end
    let bit = 0
    while bit < 8
      let value = vsup*track
      if bit < 7
        let value = vsup*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
        set source = vcoarse$&bit
      else
        set source = vtrack
      end
      let level[bit] = value
      alter $source pwl = [ 0 $&value 1 $&value ]
      let bit = bit + 1
    end
    let change = 0
    let previous_now = -1
    destroy all
    delete all
    stop when v(timer) > $&target
    tran $&tmax $&tstop 0 $&tmax
    let running = 1
  else
    delete all
    stop when v(timer) > $&target
    resume
  end

  * mark the ring rises since the change
  * The rises are interpolated here in double precision, because meas keeps seven digits and
  * a hold a microsecond into a transient needs about ten.
  let points = length(time)
  let now = time[points-1]
  let lower = v(xdco.ring1)[0,points-2]
  let upper = v(xdco.ring1)[1,points-1]
  let rising = (lower le half)*(upper gt half)*(time[0,points-2] gt change)
  let count = floor(mean(rising)*(points - 1) + 0.5)
  let cross = time[0,points-2] + (half - lower)*(time[1,points-1] - time[0,points-2])/(abs(upper - lower) + 1 - rising)

  * stop on a transient that no longer advances
  if now le previous_now
    let failures = failures + 1
    let done = 1
    let failed_code = code
    let failed_track = track
    echo dco bench: the transient stopped at $&now s at coarse $&code tracking $&track
  end
  let previous_now = now

  * wait for the last timed rise
  if pending = 0 & done = 0 & count < skip + span + 1
    if now - change > 3*(skip + span + 2)*period | now > tstop*0.99
      let failures = failures + 1
      let done = 1
      let failed_code = code
      let failed_track = track
      echo dco bench: no oscillation at coarse $&code tracking $&track
    end
    let target = now + 0.05*period
  end

  * time whole periods
  if pending = 0 & done = 0 & count > skip + span
    let edge = change
    let rise = 0
    while rise < skip + span + 1
      let later = rising*(cross gt edge)
      let edge = vecmin(cross + (1 - later))
      let rise = rise + 1
      if rise = skip + 1
        let first = edge
      end
    end
    let last = edge
    let frequency = span/(last - first)
    if rough = 0 & abs(frequency*period - 1) > 0.1
      let failures = failures + 1
      let done = 1
      let failed_code = code
      let failed_track = track
      echo dco bench: the period at coarse $&code tracking $&track is more than 10% off its prediction
    end

    * check that ckv follows the ring
    let lower = v(ckv)[0,points-2]
    let upper = v(ckv)[1,points-1]
    let passing = (lower le half)*(upper gt half)*(time[0,points-2] gt first)*(time[0,points-2] lt last)
    let edges = floor(mean(passing)*(points - 1) + 0.5)
    if edges ne span
      let failures = failures + 1
      let done = 1
      let failed_code = code
      let failed_track = track
      echo dco bench: ckv rose $&edges times in $&span ring periods at coarse $&code tracking $&track
    end

    * record the point and predict the next one
    if rough = 1
      let period = 1/frequency
      let rough = 0
      let running = 0
    else
      if track = 0

        * average the meter currents over the timed periods
        let start = time[0,points-2]
        let end = time[1,points-1]
        let inside = end - start - (first - start)*(first gt start) - (end - last)*(end gt last)
        let inside = inside*(inside gt 0)
        let current_dco = mean((vmeter_dco#branch[0,points-2] + vmeter_dco#branch[1,points-1])*inside)*(points - 1)/2/(last - first)
        let current_outbuf = mean((vmeter_outbuf#branch[0,points-2] + vmeter_outbuf#branch[1,points-1])*inside)*(points - 1)/2/(last - first)
        let power_dco[code] = vsup*current_dco*1e3
        let power_outbuf[code] = vsup*current_outbuf*1e3

        let fzero[code] = frequency
        if code > 0
          let ratio_code = fzero[code - 1]/frequency
        end
        let track = 1
        let period = ratio_track/frequency
      else
        let ffull[code] = frequency
        let ratio_track = fzero[code]/frequency
        if code % 16 = 15
          let fghz = frequency/1e9
          echo dco bench: coarse codes to $&code done at $&fghz GHz
        end
        let code = code + 1
        let track = 0
        let period = ratio_code/fzero[code - 1]
        if code = codes
          let done = 1
        end
        if period*ratio_track > slowest
          let running = 0
        end
      end
    end
    if running = 1 & done = 0
      let pending = 1
    end
  end

  * ramp the controls that change, a quarter period after a ring1 rise
  * A change that lands on a ring1 edge can kick it back across the threshold, so a late pause
  * waits for the next rise.
  if pending = 1 & done = 0
    let latest = vecmax(cross*rising)
    let lag = (now - latest)*frequency
    if now - latest > 3/frequency
      let failures = failures + 1
      let done = 1
      let failed_code = code
      let failed_track = track
      echo dco bench: no oscillation at coarse $&code tracking $&track
    end
    if lag > phase + 0.25
      let target = latest + (1 + phase)/frequency
      if target < now + 0.05/frequency
        let target = now + 0.05/frequency
      end
    else
      let pending = 0
      let change = now
      let ramped = change + ramp
      let skip = 0
      if track = 0
        let zeros = 0
        while zeros < 6 & code % 2^(zeros + 1) = 0
          let zeros = zeros + 1
        end
        let skip = settle[zeros]
      end
      let target = change + (1 - lag + skip + span + phase)*period
      let bit = 0
      while bit < 8
        let value = vsup*track
        if bit < 7
          let value = vsup*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
          set source = vcoarse$&bit
        else
          set source = vtrack
        end
        let previous = level[bit]
        if value ne previous
          alter $source pwl = [ 0 $&previous $&change $&previous $&ramped $&value ]
          let level[bit] = value
        end
        let bit = bit + 1
      end
    end
  end
end
destroy all

* compare adjacent codes
* The tracking span at each code is set against the larger of its two coarse steps.
let worst_overlap = 1e9
let worst_span = 1e9
let nearest = 1e12
let unit = 0
let unit_code = 0
let power_dco_mw = 0
let power_outbuf_mw = 0
let code = 0
while code < codes - 1 & failures = 0
  let step = fzero[code] - fzero[code + 1]
  let overlap = 100*(fzero[code + 1] - ffull[code])/step
  if overlap < worst_overlap
    let worst_overlap = overlap
  end
  let larger = step
  if code > 0
    let previous = fzero[code - 1] - fzero[code]
    if previous > larger
      let larger = previous
    end
  end
  let tracking = (fzero[code] - ffull[code])/larger
  if tracking < worst_span
    let worst_span = tracking
  end
  let offset = abs((fzero[code] + ffull[code])/2 - 1e9)
  if offset < nearest
    let nearest = offset
    let unit = (fzero[code] - ffull[code])/63/1e6
    let unit_code = code
  end
  let stepmhz = step/1e6
  set index = "$&code"
  echo coarse_step_{$index}_mhz = $&stepmhz
  let code = code + 1
end

* take the power at the tracking-0 point nearest 1.0 GHz
let nearest = 1e12
let power_code = 0
let power_ghz = 0
let code = 0
while code < codes
  let offset = abs(fzero[code] - 1e9)
  if offset < nearest
    let nearest = offset
    let power_code = code
    let power_dco_mw = power_dco[code]
    let power_outbuf_mw = power_outbuf[code]
    let power_ghz = fzero[code]/1e9
  end
  let code = code + 1
end

* report only when every point oscillated
if failures = 0
  let f_low_ghz = ffull[codes - 1]/1e9
  let f_high_ghz = fzero[0]/1e9
  echo f_low_ghz = $&f_low_ghz
  echo f_high_ghz = $&f_high_ghz
  echo overlap_pct = $&worst_overlap
  echo track_span_steps = $&worst_span
  echo dco bench: tracking unit taken at coarse $&unit_code
  echo unit_mhz = $&unit
  echo dco bench: power taken at coarse $&power_code and $&power_ghz GHz
  echo dco_power_mw = $&power_dco_mw
  echo outbuf_power_mw = $&power_outbuf_mw
else
  echo dco bench: the sweep stopped at coarse $&failed_code tracking $&failed_track and no figures are reported
end
.endc

.end
