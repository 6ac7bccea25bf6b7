* Divider testbench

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

xdut ckv ckd0 vddd vssd divider

* route to the flyback line and its first cell's input
xroute_ckd0 ckd0 vssd route_ckd0
cflyback ckd0 vssd 5f

.control
set num_threads=1
set ratio_ok = 0
set ratio_fast_ok = 0
set duty_pct = -1
set power_mw = -1

* run at 1.0 GHz and again at 1.25 GHz
foreach freq 1e9 1.25e9
  alterparam fck = $freq
  reset
  let period = 1/$freq
  let tstop = 72*period
  echo "divider: transient at $freq Hz"
  tran 5p $&tstop 0 20p
  let half = 0.5*v(vdd_pin)[0]
  let period = 1/$freq

  * check 15 output cycles after the third
  let good = 1
  let high_sum = 0
  let cycle_sum = 0
  let k = 3
  while k < 18
    meas tran rise_now when v(ckd0)=$&half rise=$&k
    meas tran fall_now when v(ckd0)=$&half fall=1 td=$&rise_now
    meas tran rise_next when v(ckd0)=$&half rise=1 td=$&fall_now
    let cycle = rise_next - rise_now
    let high_sum = high_sum + fall_now - rise_now
    let cycle_sum = cycle_sum + cycle
    if abs(cycle/period - 4) > 0.04
      let good = 0
      echo "divider: output period of $&cycle s in cycle $&k"
    end

    * look for a dip one CKV period into each half cycle
    let low_from = fall_now + 0.5*period
    let low_to = fall_now + 1.5*period
    let high_from = rise_now + 0.5*period
    let high_to = rise_now + 1.5*period
    meas tran low_peak max v(ckd0) from=$&low_from to=$&low_to
    meas tran high_dip min v(ckd0) from=$&high_from to=$&high_to
    if low_peak > 0.4*half | high_dip < 1.6*half
      let good = 0
      echo "divider: glitch in cycle $&k"
    end
    let k = k + 1
  end

  if $freq = 1e9
    set ratio_ok = "$&good"
    let duty = 100*high_sum/cycle_sum
    set duty_pct = "$&duty"
    let window_start = 20*period
    let window_end = 60*period
    meas tran supply_current avg vsup#branch from=$&window_start to=$&window_end
    let power = -supply_current*2*half*1000
    set power_mw = "$&power"
  else
    set ratio_fast_ok = "$&good"
  end
end

echo "ratio_ok = $ratio_ok"
echo "ratio_fast_ok = $ratio_fast_ok"
echo "duty_pct = $duty_pct"
echo "power_mw = $power_mw"
.endc
