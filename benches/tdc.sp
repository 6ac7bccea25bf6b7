* TDC testbench

.include spice/package.spice

* Put 1 TOhm from every node to ground. Without it the first time point at the
* slow corner fails to converge, and 1.7 pA is far below the hot leakage.
.option rshunt=1e12

* supply through the package pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* CKV at 1.0 GHz and FREF at 50 MHz, 100 Ohm sources with 30 ps edges
.param tck=1n
vck ckv_src vssd pulse(0 {vdd} 0.2n 30p 30p {0.5*tck-30p} {tck})
rck ckv_src ckv 100
vfref fref_src vssd pulse(0 {vdd} 4.9n 30p 30p {10n-30p} 20n)
rfref fref_src fref 100

xdut ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99
+ q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vssd tdc

* adc bridge input and its route on every q, about 2 fF
.param cq=2f
cq0 q0 vssd {cq}
cq1 q1 vssd {cq}
cq2 q2 vssd {cq}
cq3 q3 vssd {cq}
cq4 q4 vssd {cq}
cq5 q5 vssd {cq}
cq6 q6 vssd {cq}
cq7 q7 vssd {cq}
cq8 q8 vssd {cq}
cq9 q9 vssd {cq}
cq10 q10 vssd {cq}
cq11 q11 vssd {cq}
cq12 q12 vssd {cq}
cq13 q13 vssd {cq}
cq14 q14 vssd {cq}
cq15 q15 vssd {cq}
cq16 q16 vssd {cq}
cq17 q17 vssd {cq}
cq18 q18 vssd {cq}
cq19 q19 vssd {cq}
cq20 q20 vssd {cq}
cq21 q21 vssd {cq}
cq22 q22 vssd {cq}
cq23 q23 vssd {cq}
cq24 q24 vssd {cq}
cq25 q25 vssd {cq}
cq26 q26 vssd {cq}
cq27 q27 vssd {cq}
cq28 q28 vssd {cq}
cq29 q29 vssd {cq}
cq30 q30 vssd {cq}
cq31 q31 vssd {cq}
cq32 q32 vssd {cq}
cq33 q33 vssd {cq}
cq34 q34 vssd {cq}
cq35 q35 vssd {cq}
cq36 q36 vssd {cq}
cq37 q37 vssd {cq}
cq38 q38 vssd {cq}
cq39 q39 vssd {cq}
cq40 q40 vssd {cq}
cq41 q41 vssd {cq}
cq42 q42 vssd {cq}
cq43 q43 vssd {cq}
cq44 q44 vssd {cq}
cq45 q45 vssd {cq}
cq46 q46 vssd {cq}
cq47 q47 vssd {cq}
cq48 q48 vssd {cq}
cq49 q49 vssd {cq}
cq50 q50 vssd {cq}
cq51 q51 vssd {cq}
cq52 q52 vssd {cq}
cq53 q53 vssd {cq}
cq54 q54 vssd {cq}
cq55 q55 vssd {cq}
cq56 q56 vssd {cq}
cq57 q57 vssd {cq}
cq58 q58 vssd {cq}
cq59 q59 vssd {cq}
cq60 q60 vssd {cq}
cq61 q61 vssd {cq}
cq62 q62 vssd {cq}
cq63 q63 vssd {cq}
cq64 q64 vssd {cq}
cq65 q65 vssd {cq}
cq66 q66 vssd {cq}
cq67 q67 vssd {cq}
cq68 q68 vssd {cq}
cq69 q69 vssd {cq}
cq70 q70 vssd {cq}
cq71 q71 vssd {cq}
cq72 q72 vssd {cq}
cq73 q73 vssd {cq}
cq74 q74 vssd {cq}
cq75 q75 vssd {cq}
cq76 q76 vssd {cq}
cq77 q77 vssd {cq}
cq78 q78 vssd {cq}
cq79 q79 vssd {cq}
cq80 q80 vssd {cq}
cq81 q81 vssd {cq}
cq82 q82 vssd {cq}
cq83 q83 vssd {cq}
cq84 q84 vssd {cq}
cq85 q85 vssd {cq}
cq86 q86 vssd {cq}
cq87 q87 vssd {cq}
cq88 q88 vssd {cq}
cq89 q89 vssd {cq}
cq90 q90 vssd {cq}
cq91 q91 vssd {cq}
cq92 q92 vssd {cq}
cq93 q93 vssd {cq}
cq94 q94 vssd {cq}
cq95 q95 vssd {cq}
cq96 q96 vssd {cq}
cq97 q97 vssd {cq}
cq98 q98 vssd {cq}
cq99 q99 vssd {cq}
cq100 q100 vssd {cq}
cq101 q101 vssd {cq}
cq102 q102 vssd {cq}
cq103 q103 vssd {cq}
cq104 q104 vssd {cq}
cq105 q105 vssd {cq}
cq106 q106 vssd {cq}
cq107 q107 vssd {cq}
cq108 q108 vssd {cq}
cq109 q109 vssd {cq}
cq110 q110 vssd {cq}
cq111 q111 vssd {cq}

.control
set num_threads=1

* keep only the nets that are measured
save vsup#branch v(vdd_pin) v(xdut.lead9) v(xdut.master_clk)
let i = 0
while i < 112
  save v(xdut.tap$&i) v(q$&i)
  let i = i + 1
end

echo "tdc: transient, 16 ns"
tran 1p 16n 0 5p
let half = 0.5*v(vdd_pin)[0]
let failed = 0

* Time the third CKV rising and falling edges along the chain. The lead
* node before tap 0 is inverted, as is every odd tap.
echo "tdc: timing the chain"
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(xdut.lead9)=$&half fall=3
meas tran in_fall when v(xdut.lead9)=$&half rise=3
if in_rise < 0 | in_fall < 0
  let failed = 1
end
let previous_rise = in_rise
let previous_fall = in_fall
let bin_max = 0
let bin_min = 1
let i = 0
while i < 112
  let tap_rise = -1
  let tap_fall = -1
  if i % 2 = 0
    meas tran tap_rise when v(xdut.tap$&i)=$&half rise=3
    meas tran tap_fall when v(xdut.tap$&i)=$&half fall=3
  else
    meas tran tap_rise when v(xdut.tap$&i)=$&half fall=3
    meas tran tap_fall when v(xdut.tap$&i)=$&half rise=3
  end
  if tap_rise < 0 | tap_fall < 0
    let failed = 1
  end
  let bin = tap_rise - previous_rise
  if bin > bin_max
    let bin_max = bin
  end
  if bin < bin_min
    let bin_min = bin
  end
  let bin = tap_fall - previous_fall
  if bin > bin_max
    let bin_max = bin
  end
  if bin < bin_min
    let bin_min = bin
  end
  let previous_rise = tap_rise
  let previous_fall = tap_fall
  let i = i + 1
end
let span_rise = previous_rise - in_rise
let span_fall = previous_fall - in_fall
let stage = 0.5*(span_rise + span_fall)/112

* Check the capture. FREF rises 0.7 ns after a CKV rising edge, and
* capture_expected is the time from that edge at tap 0 to the 50 % point of
* master_clk, over the mean stage. The transmission gates close 40 to 60 ps
* before that point, so capture_index is expected 3 to 4 below it (39
* against 42.6 at typical, 51 against 54.1 at fast).
echo "tdc: reading the captured word"
let clock_edge = -1
let ckv_edge = -1
meas tran clock_edge when v(xdut.master_clk)=$&half rise=1
let window = clock_edge - 1n
meas tran ckv_edge when v(xdut.tap0)=$&half rise=1 td=$&window
if clock_edge < 0 | ckv_edge < 0
  let failed = 1
end
let expected = (clock_edge - ckv_edge)/stage

* Read q after capture, just before FREF falls and just after. A bit must
* sit within 20 % of a rail and hold its value through all three reads.
let word = vector(112)
let errors = 0
let read = 0
foreach moment 6.0n 14.7n 15.9n
  let i = 0
  while i < 112
    let level = -10
    meas tran level find v(q$&i) at=$moment
    if level < -1
      let failed = 1
    end
    let bit = 0
    if level > 1.6*half
      let bit = 1
    else
      if level > 0.4*half
        let errors = errors + 1
        echo "tdc: q$&i at $&level V at $moment"
      end
    end
    if read = 0
      let word[i] = bit
    else
      if bit <> word[i]
        let errors = errors + 1
        echo "tdc: q$&i changed by $moment"
      end
    end
    let i = i + 1
  end
  let read = read + 1
end

* Find the first tap where q goes from 1 to 0
let index = -1
let i = 0
while i < 111
  if index < 0 & word[i] = 1 & word[i+1] = 0
    let index = i
  end
  let i = i + 1
end
if index < 0
  let failed = 1
  echo "tdc: no 1-to-0 step in the captured word"
end

* Take the supply power over one FREF period. The run ends 1 ns after FREF
* falls, so the 9 ns after that window are filled in at the quiet level.
let edges_current = 0
let quiet_current = 0
meas tran edges_current avg vsup#branch from=4.4n to=15.4n
meas tran quiet_current avg vsup#branch from=6.5n to=14.5n
if edges_current = 0 | quiet_current = 0
  let failed = 1
end
let power = -(11*edges_current + 9*quiet_current)/20*v(vdd_pin)[0]*1000

if failed > 0
  echo "tdc: a measurement failed"
  quit 1
end

let span_ns = span_rise*1e9
if span_fall < span_rise
  let span_ns = span_fall*1e9
end
let span_rise_ns = span_rise*1e9
let span_fall_ns = span_fall*1e9
let stage_ps = stage*1e12
let bin_max_ps = bin_max*1e12
let bin_min_ps = bin_min*1e12
echo "span_rise_ns = $&span_rise_ns"
echo "span_fall_ns = $&span_fall_ns"
echo "span_ns = $&span_ns"
echo "stage_ps = $&stage_ps"
echo "bin_max_ps = $&bin_max_ps"
echo "bin_min_ps = $&bin_min_ps"
echo "capture_index = $&index"
echo "capture_expected = $&expected"
echo "capture_errors = $&errors"
echo "power_mw = $&power"
.endc

.end
