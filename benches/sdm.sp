* Sigma-delta modulator testbench

.include spice/package.spice
.include spice/route.spice

* supply through the package pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* drive CKD through the flyback output impedance with 40 ps edges
.param fckd=250e6
.param per={1/fckd}
vck ckd_src vssd pulse(0 {vdd} 200p 40p 40p {0.5*per-40p} {per})
rck ckd_src ckd 100
xroute_ckd ckd vssd route_ckd

* drive f like the logic's outputs, with 100 ps edges
* Every word source is a pulse so that each run can reshape it with alter.
vf0 f0_src vssd pulse({vdd} {vdd} 0 100p 100p 1 2)
vf1 f1_src vssd pulse(0 {vdd} {200p+71.75*per} 100p 100p 1 2)
vf2 f2_src vssd pulse(0 {vdd} {200p+143.75*per} 100p 100p 1 2)
rf0 f0_src f0 200
rf1 f1_src f1 200
rf2 f2_src f2 200
xroute_f0 f0 vssd route_f
xroute_f1 f1 vssd route_f
xroute_f2 f2 vssd route_f

xdut ckd f0 f1 f2 d vddd vssd sdm

* route to the DCO and its dither buffer gate
xroute_d d vssd route_d
cdither d vssd 5f

.control
set num_threads=1
set sdm_ok = 0
set sdm_fast_ok = 0
set d_mean_f1 = -1
set d_mean_f3 = -1
set d_mean_f7 = -1
set word_errors = -1
set sum_errors = -1
set word_latency_max = -1
save v(d) v(vdd_pin) vsup#branch

* run at 250 MHz and again at 300 MHz
foreach freq 250e6 300e6

  * Set the clock and word steps with alter rather than alterparam, which reloads the whole deck.
  let period = 1/$freq
  let high = 0.5*period - 40p
  let supply = @vsup[dc]
  let step1 = 200p + 71.75*period
  let step2 = 200p + 143.75*period
  alter @vck[pulse] = [ 0 $&supply 200p 40p 40p $&high $&period ]
  alter @vf0[pulse] = [ $&supply $&supply 0 100p 100p 1 2 ]
  alter @vf1[pulse] = [ 0 $&supply $&step1 100p 100p 1 2 ]
  alter @vf2[pulse] = [ 0 $&supply $&step2 100p 100p 1 2 ]

  let tstop = 217*period
  echo "sdm: transient at $freq Hz"
  tran 10p $&tstop 0 40p
  linearize v(d) v(vdd_pin) vsup#branch
  let period = 1/$freq
  let half = 0.5*v(vdd_pin)[0]
  let good = 1
  let segment_power = 0
  let measured = 1

  * check 64 cycles of each word, 8 cycles after it is registered
  let segment = 0
  foreach word 1 3 7
    let first = 72*segment + 8
    let ones = 0
    let window = 0
    let k = first
    while k < first + 64
      let index = floor((220p + (k + 0.5)*period)/10p + 0.5)
      let level = v(d)[index]
      if level > 1.6*half
        let ones = ones + 1
        let window = window + 1
      else
        if level > 0.4*half
          let good = 0
          echo "sdm: d at $&level V in cycle $&k"
        end
      end

      * every group of 8 cycles must hold exactly the word
      if k - first - 8*floor((k - first)/8) = 7
        if window <> $word
          let good = 0
          echo "sdm: $&window ones in 8 cycles for word $word"
        end
        let window = 0
      end
      let k = k + 1
    end
    let mean = ones/64
    if mean <> $word/8
      let good = 0
    end

    if $freq = 250e6
      set d_mean_f$word = "$&mean"
      let window_start = 220p + first*period
      let window_end = 220p + (first + 64)*period
      let supply_current = 1
      meas tran supply_current avg vsup#branch from=$&window_start to=$&window_end
      if supply_current < 0
        let segment_power = max(segment_power, -supply_current*2*half*1000)
      else
        let measured = 0
      end
    end
    let segment = segment + 1
  end

  if $freq = 250e6
    set sdm_ok = "$&good"
    if measured = 1
      set power_mw = "$&segment_power"
    end
  else
    set sdm_fast_ok = "$&good"
  end
  destroy all
end

* step f between words whose bits all differ, one step each 5 1/64 CKD periods
* Successive steps land 1/64 of a period later on CKD, so each direction is tried at 32 phases.
* The bits arrive 50 ps apart, as the logic's outputs may.
save v(xdut.held0) v(xdut.held1) v(xdut.held2) v(xdut.state0) v(xdut.state1) v(xdut.state2) v(vdd_pin)
let period = 4n
let high = 0.5*period - 40p
let supply = @vsup[dc]
let spacing = (5 + 1/64)*period
let first_step = 220p + 12*period
let steps = 64
let skew = 50p
let tstop = first_step + (steps - 0.1)*spacing
alter @vck[pulse] = [ 0 $&supply 200p 40p 40p $&high $&period ]
let word_errors = 0
let sum_errors = 0
let latency_max = 0

* word after the first step, 4 from 3 and 7 from 0
foreach after 4 7
  let before = 7 - $after

  * each bit toggles at every step, rising where the word after has it set
  let width = spacing - 100p
  let repeat = 2*spacing
  let bit = 0
  let weight = 1
  while bit < 3
    let delay = first_step - 50p + (bit - 1)*skew
    let set_after = floor($after/weight) - 2*floor($after/(2*weight))
    if set_after = 1
      let low = 0
      let top = supply
    else
      let low = supply
      let top = 0
    end
    if bit = 0
      alter @vf0[pulse] = [ $&low $&top $&delay 100p 100p $&width $&repeat ]
    end
    if bit = 1
      alter @vf1[pulse] = [ $&low $&top $&delay 100p 100p $&width $&repeat ]
    end
    if bit = 2
      alter @vf2[pulse] = [ $&low $&top $&delay 100p 100p $&width $&repeat ]
    end
    let bit = bit + 1
    let weight = 2*weight
  end

  echo "sdm: word steps from $&before to $after and back at 250 MHz"
  tran 10p $&tstop 0 40p
  linearize v(xdut.held0) v(xdut.held1) v(xdut.held2) v(xdut.state0) v(xdut.state1) v(xdut.state2) v(vdd_pin)
  let half = 0.5*v(vdd_pin)[0]

  * read the held word and the accumulator once a cycle, after each CKD edge settles
  let k = 8
  let last_cycle = floor((tstop - 220p)/period) - 1
  let previous_state = -1
  let step_seen = 0
  let waiting = 0
  let edges = 0
  while k <= last_cycle
    let index = floor((220p + (k + 0.5)*period)/10p + 0.5)
    let held = (v(xdut.held0)[index] gt half) + 2*(v(xdut.held1)[index] gt half) + 4*(v(xdut.held2)[index] gt half)
    let state = (v(xdut.state0)[index] gt half) + 2*(v(xdut.state1)[index] gt half) + 4*(v(xdut.state2)[index] gt half)
    if held <> before
      if held <> $after
        let word_errors = word_errors + 1
        echo "sdm: held word $&held between $&before and $after in cycle $&k"
      end
    end

    * the accumulator must advance by the held word
    if previous_state >= 0
      let advance = state - previous_state - held
      if advance - 8*floor(advance/8) <> 0
        let sum_errors = sum_errors + 1
        echo "sdm: accumulator from $&previous_state to $&state with word $&held in cycle $&k"
      end
    end
    let previous_state = state

    * edges from each step until its word is held
    let edge_time = 220p + k*period
    let passed = 0
    if edge_time > first_step
      let passed = min(floor((edge_time - first_step)/spacing) + 1, steps)
    end
    if passed > step_seen
      if waiting = 1
        let latency_max = 99
        echo "sdm: word of step $&step_seen never held"
      end
      let step_seen = passed
      let waiting = 1
      let edges = 0
    end
    if waiting = 1
      let edges = edges + 1
      let target = before
      if step_seen - 2*floor(step_seen/2) = 1
        let target = $after
      end
      if held = target
        let latency_max = max(latency_max, edges)
        let waiting = 0
      end
    end
    let k = k + 1
  end
  destroy all
end
set word_errors = "$&word_errors"
set sum_errors = "$&sum_errors"
set word_latency_max = "$&latency_max"

echo "d_mean_f1 = $d_mean_f1"
echo "d_mean_f3 = $d_mean_f3"
echo "d_mean_f7 = $d_mean_f7"
echo "sdm_ok = $sdm_ok"
echo "sdm_fast_ok = $sdm_fast_ok"
if $?power_mw
  echo "power_mw = $power_mw"
end
echo "word_errors = $word_errors"
echo "sum_errors = $sum_errors"
echo "word_latency_max = $word_latency_max"
.endc
