* Counter testbench

.include spice/package.spice
.include spice/route.spice

* supply through the package pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* drive CKV through the buffer impedance with 40 ps edges
.param fck=1e9
vck ckv_src vssd pulse(0 {vdd} 200p 40p 40p {0.5/fck-40p} {1/fck})
rck ckv_src ckv 100
xroute_ckv ckv vssd route_ckv

xdut ckv q0 q1 q2 q3 q4 q5 vddd vssd counter

* route to the retimer on each bit
xroute_q0 q0 vssd route_cnt
xroute_q1 q1 vssd route_cnt
xroute_q2 q2 vssd route_cnt
xroute_q3 q3 vssd route_cnt
xroute_q4 q4 vssd route_cnt
xroute_q5 q5 vssd route_cnt

* retimer register input on each bit
cretimer_q0 q0 vssd 2f
cretimer_q1 q1 vssd 2f
cretimer_q2 q2 vssd 2f
cretimer_q3 q3 vssd 2f
cretimer_q4 q4 vssd 2f
cretimer_q5 q5 vssd 2f

.control
set num_threads=1
set count_ok = 0
set fmax_ok = 0
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(vdd_pin) vsup#branch

* run at 1.0 GHz and again at 1.25 GHz
foreach freq 1e9 1.25e9

  * Set the clock with alter rather than alterparam, which reloads the whole deck.
  let period = 1/$freq
  let high = 0.5*period - 40p
  let supply = @vsup[dc]
  alter @vck[pulse] = [ 0 $&supply 200p 40p 40p $&high $&period ]

  * stop just after the last sample, 80 cycles in
  let tstop = 80.5*period
  echo "counter: transient at $freq Hz"
  tran 5p $&tstop 0 10p
  linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(vdd_pin) vsup#branch
  let period = 1/$freq

  * time the count change from the 20th and 21st CKV rising edges
  let half = 0.5*v(vdd_pin)[0]
  let edge20 = 220p + 20*period
  let edge21 = 220p + 21*period
  let q_rise = -1
  let q_fall = -1
  meas tran q_rise trig at=$&edge20 targ v(q0) val=$&half td=$&edge20 cross=1
  meas tran q_fall trig at=$&edge21 targ v(q0) val=$&half td=$&edge21 cross=1
  let timed = 1
  if q_rise < 0 | q_fall < 0
    let timed = 0
    echo "counter: q0 did not change after CKV edge 20 or 21"
  end
  let change = max(q_rise, q_fall)

  * take the supply power over one full count cycle
  if $freq = 1e9
    if timed = 1
      let delay = change*1e12
      set q_delay_ps = "$&delay"
    end
    let supply_current = 1
    meas tran supply_current avg vsup#branch from=10n to=74n
    if supply_current < 0
      let power = -supply_current*2*half*1000
      set power_mw = "$&power"
    end
  end

  * read the count half a period after every change, as the retimer does
  let good = timed
  let wraps = 0
  let last = -1
  let k = 2
  while k < 80
    let index = floor((220p + k*period + change + 0.5*period)/5p + 0.5)
    let value = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      let level = v(q$bit)[index]
      if level > 1.6*half
        let value = value + weight
      else
        if level > 0.4*half
          let good = 0
          echo "counter: bit $bit at $&level V in cycle $&k"
        end
      end
      let weight = 2*weight
    end
    if last >= 0
      if value <> last + 1
        if last = 63 & value = 0
          let wraps = wraps + 1
        else
          let good = 0
          echo "counter: count $&last followed by $&value in cycle $&k"
        end
      end
    end
    let last = value
    let k = k + 1
  end

  * pass only if the wrap from 63 to 0 was seen
  if wraps < 1
    let good = 0
  end
  if $freq = 1e9
    set count_ok = "$&good"
  else
    set fmax_ok = "$&good"
  end
end

echo "count_ok = $count_ok"
echo "fmax_ok = $fmax_ok"
if $?q_delay_ps
  echo "q_delay_ps = $q_delay_ps"
end
if $?power_mw
  echo "power_mw = $power_mw"
end
.endc
