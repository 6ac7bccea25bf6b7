* Retimer testbench

.include spice/package.spice
.include spice/route.spice

* supply the retimer and the counter through their own pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
vsupc vddc_pin 0 {vdd}
xpkgc vddc_pin vddc package
xpkgg 0 vssd package
xdecap vddd vssd decap
xdecapc vddc vssd decap

* drive CKV at 1.0 GHz through the buffer impedance with 40 ps edges
vck ckv_src vssd pulse(0 {vdd} 200p 40p 40p 460p 1n)
rck ckv_src ckv 100
xroute_ckv ckv vssd route_ckv

* drive FREF 0.1 ns slower than 20 CKV periods, so its phase steps through one CKV period in 10 cycles
vref fref_src vssd pulse(0 {vdd} 5n 40p 40p 10.01n 20.1n)
rref fref_src fref 100
xroute_fref fref vssd route_fref

* count CKV with the real counter
xcount ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vddc vssd counter
xroute_cnt0 cnt0 vssd route_cnt
xroute_cnt1 cnt1 vssd route_cnt
xroute_cnt2 cnt2 vssd route_cnt
xroute_cnt3 cnt3 vssd route_cnt
xroute_cnt4 cnt4 vssd route_cnt
xroute_cnt5 cnt5 vssd route_cnt

xdut fref ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckr cv0 cv1 cv2 cv3 cv4 cv5 vddd vssd retimer

* route to the logic and its flip-flop input on each output
xroute_ckr ckr vssd route_ckr
xlogic_ckr ckr vssd logic_input
xroute_cv0 cv0 vssd route_cv
xlogic_cv0 cv0 vssd logic_input
xroute_cv1 cv1 vssd route_cv
xlogic_cv1 cv1 vssd logic_input
xroute_cv2 cv2 vssd route_cv
xlogic_cv2 cv2 vssd logic_input
xroute_cv3 cv3 vssd route_cv
xlogic_cv3 cv3 vssd logic_input
xroute_cv4 cv4 vssd route_cv
xlogic_cv4 cv4 vssd logic_input
xroute_cv5 cv5 vssd route_cv
xlogic_cv5 cv5 vssd logic_input

.control
set num_threads=1
save v(fref) v(ckr) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cv0) v(cv1) v(cv2) v(cv3) v(cv4) v(cv5) v(vdd_pin) vsup#branch

* stop at the end of the power window, 11 FREF cycles in
echo "retimer: transient over 11 FREF cycles"
tran 5p 226.2n 0 20p
linearize v(fref) v(ckr) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cv0) v(cv1) v(cv2) v(cv3) v(cv4) v(cv5) v(vdd_pin) vsup#branch
let half = 0.5*v(vdd_pin)[0]

* take the retimer power over ten FREF cycles
let supply_current = 1
meas tran supply_current avg vsup#branch from=25.1n to=226.1n
let power_mw = -supply_current*2*half*1000

* check every FREF cycle after the first
let cv_good = 1
let ckr_good = 1
let delay_max = 0
let delay_min = 1
let cv_delay_max = 0
let margin_min = 1
let timed = 1
let last = -1
let j = 2
while j <= 11
  * find this cycle's ckr edge
  let fref_edge = 5n + 20p + (j - 1)*20.1n
  let ckr_edge = -1
  meas tran ckr_edge when v(ckr)=$&half rise=1 td=$&fref_edge
  if ckr_edge < 0
    let timed = 0
    let ckr_edge = fref_edge
    echo "retimer: no ckr edge in cycle $&j"
  end
  let delay = ckr_edge - fref_edge
  let delay_max = max(delay_max, delay)
  let delay_min = min(delay_min, delay)
  if delay < 1n | delay > 2.5n
    let ckr_good = 0
    echo "retimer: ckr $&delay s after FREF in cycle $&j"
  end

  * find the count changes on either side of the ckr edge
  let window_start = ckr_edge - 1.5n
  let change_before = -1
  let change_after = -1
  meas tran change_before when v(cnt0)=$&half cross=last from=$&window_start to=$&ckr_edge
  meas tran change_after when v(cnt0)=$&half cross=1 td=$&ckr_edge
  if change_before < 0 | change_after < 0
    let timed = 0
    echo "retimer: no count change next to the ckr edge in cycle $&j"
  end
  let margin_min = min(margin_min, min(ckr_edge - change_before, change_after - ckr_edge))

  * read cnt from 100 ps before to 100 ps after the ckr edge
  let expected = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    foreach shift -100p 0 100p
      let index = floor((ckr_edge + $shift)/5p + 0.5)
      let level = v(cnt$bit)[index]
      if level > 0.4*half & level < 1.6*half
        let cv_good = 0
        echo "retimer: cnt$bit at $&level V near the ckr edge in cycle $&j"
      end
    end
    let index = floor(ckr_edge/5p + 0.5)
    if v(cnt$bit)[index] > half
      let expected = expected + weight
    end
    let weight = 2*weight
  end

  * read cv 5 ns after the ckr edge
  let index = floor((ckr_edge + 5n)/5p + 0.5)
  let value = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    let level = v(cv$bit)[index]
    if level > 1.6*half
      let value = value + weight
    else
      if level > 0.4*half
        let cv_good = 0
        echo "retimer: cv$bit at $&level V in cycle $&j"
      end
    end
    let weight = 2*weight
  end
  if value <> expected
    let cv_good = 0
    echo "retimer: captured $&value, count was $&expected in cycle $&j"
  end

  * count the CKV cycles between captures and time the latest cv change
  if last >= 0
    let weight = 1
    foreach bit 0 1 2 3 4 5
      let now = floor(value/weight) - 2*floor(value/(2*weight))
      let before = floor(last/weight) - 2*floor(last/(2*weight))
      if now <> before
        let cv_change = -1
        meas tran cv_change when v(cv$bit)=$&half cross=1 td=$&ckr_edge
        if cv_change < 0
          let timed = 0
          echo "retimer: cv$bit did not change in cycle $&j"
        end
        let cv_delay_max = max(cv_delay_max, cv_change - fref_edge)
      end
      let weight = 2*weight
    end
    let step = value - last
    if step < 0
      let step = step + 64
    end
    if step < 20 | step > 21
      let cv_good = 0
      echo "retimer: step of $&step counts in cycle $&j"
    end
  end
  let last = value
  let j = j + 1
end

if cv_good = 1 & ckr_good = 1 & timed = 1
  let cv_ok = 1
else
  let cv_ok = 0
end
echo "cv_ok = $&cv_ok"

* print the timing figures only if every edge was found
if timed = 1
  let ckr_delay_ns = delay_max*1e9
  let ckr_delay_min_ns = delay_min*1e9
  let cv_delay_ns = cv_delay_max*1e9
  let capture_margin_ps = margin_min*1e12
  echo "ckr_delay_ns = $&ckr_delay_ns"
  echo "ckr_delay_min_ns = $&ckr_delay_min_ns"
  echo "cv_delay_ns = $&cv_delay_ns"
  echo "capture_margin_ps = $&capture_margin_ps"
end
if supply_current < 0
  echo "power_mw = $&power_mw"
end
.endc
