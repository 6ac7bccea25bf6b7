* TDC testbench

.include spice/package.spice
.include spice/route.spice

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
xroute_ckv ckv vssd route_ckv
vfref fref_src vssd pulse(0 {vdd} 4.9n 30p 30p {10n-30p} 20n)
rfref fref_src fref 100
xroute_fref fref vssd route_fref

xdut ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19
+ q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59
+ q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79
+ q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99
+ q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vssd tdc

* route to the logic and one capture flip-flop on every q, as in the loop
xroute_q0 q0 vssd route_q
xinput_q0 q0 vssd logic_input
xroute_q1 q1 vssd route_q
xinput_q1 q1 vssd logic_input
xroute_q2 q2 vssd route_q
xinput_q2 q2 vssd logic_input
xroute_q3 q3 vssd route_q
xinput_q3 q3 vssd logic_input
xroute_q4 q4 vssd route_q
xinput_q4 q4 vssd logic_input
xroute_q5 q5 vssd route_q
xinput_q5 q5 vssd logic_input
xroute_q6 q6 vssd route_q
xinput_q6 q6 vssd logic_input
xroute_q7 q7 vssd route_q
xinput_q7 q7 vssd logic_input
xroute_q8 q8 vssd route_q
xinput_q8 q8 vssd logic_input
xroute_q9 q9 vssd route_q
xinput_q9 q9 vssd logic_input
xroute_q10 q10 vssd route_q
xinput_q10 q10 vssd logic_input
xroute_q11 q11 vssd route_q
xinput_q11 q11 vssd logic_input
xroute_q12 q12 vssd route_q
xinput_q12 q12 vssd logic_input
xroute_q13 q13 vssd route_q
xinput_q13 q13 vssd logic_input
xroute_q14 q14 vssd route_q
xinput_q14 q14 vssd logic_input
xroute_q15 q15 vssd route_q
xinput_q15 q15 vssd logic_input
xroute_q16 q16 vssd route_q
xinput_q16 q16 vssd logic_input
xroute_q17 q17 vssd route_q
xinput_q17 q17 vssd logic_input
xroute_q18 q18 vssd route_q
xinput_q18 q18 vssd logic_input
xroute_q19 q19 vssd route_q
xinput_q19 q19 vssd logic_input
xroute_q20 q20 vssd route_q
xinput_q20 q20 vssd logic_input
xroute_q21 q21 vssd route_q
xinput_q21 q21 vssd logic_input
xroute_q22 q22 vssd route_q
xinput_q22 q22 vssd logic_input
xroute_q23 q23 vssd route_q
xinput_q23 q23 vssd logic_input
xroute_q24 q24 vssd route_q
xinput_q24 q24 vssd logic_input
xroute_q25 q25 vssd route_q
xinput_q25 q25 vssd logic_input
xroute_q26 q26 vssd route_q
xinput_q26 q26 vssd logic_input
xroute_q27 q27 vssd route_q
xinput_q27 q27 vssd logic_input
xroute_q28 q28 vssd route_q
xinput_q28 q28 vssd logic_input
xroute_q29 q29 vssd route_q
xinput_q29 q29 vssd logic_input
xroute_q30 q30 vssd route_q
xinput_q30 q30 vssd logic_input
xroute_q31 q31 vssd route_q
xinput_q31 q31 vssd logic_input
xroute_q32 q32 vssd route_q
xinput_q32 q32 vssd logic_input
xroute_q33 q33 vssd route_q
xinput_q33 q33 vssd logic_input
xroute_q34 q34 vssd route_q
xinput_q34 q34 vssd logic_input
xroute_q35 q35 vssd route_q
xinput_q35 q35 vssd logic_input
xroute_q36 q36 vssd route_q
xinput_q36 q36 vssd logic_input
xroute_q37 q37 vssd route_q
xinput_q37 q37 vssd logic_input
xroute_q38 q38 vssd route_q
xinput_q38 q38 vssd logic_input
xroute_q39 q39 vssd route_q
xinput_q39 q39 vssd logic_input
xroute_q40 q40 vssd route_q
xinput_q40 q40 vssd logic_input
xroute_q41 q41 vssd route_q
xinput_q41 q41 vssd logic_input
xroute_q42 q42 vssd route_q
xinput_q42 q42 vssd logic_input
xroute_q43 q43 vssd route_q
xinput_q43 q43 vssd logic_input
xroute_q44 q44 vssd route_q
xinput_q44 q44 vssd logic_input
xroute_q45 q45 vssd route_q
xinput_q45 q45 vssd logic_input
xroute_q46 q46 vssd route_q
xinput_q46 q46 vssd logic_input
xroute_q47 q47 vssd route_q
xinput_q47 q47 vssd logic_input
xroute_q48 q48 vssd route_q
xinput_q48 q48 vssd logic_input
xroute_q49 q49 vssd route_q
xinput_q49 q49 vssd logic_input
xroute_q50 q50 vssd route_q
xinput_q50 q50 vssd logic_input
xroute_q51 q51 vssd route_q
xinput_q51 q51 vssd logic_input
xroute_q52 q52 vssd route_q
xinput_q52 q52 vssd logic_input
xroute_q53 q53 vssd route_q
xinput_q53 q53 vssd logic_input
xroute_q54 q54 vssd route_q
xinput_q54 q54 vssd logic_input
xroute_q55 q55 vssd route_q
xinput_q55 q55 vssd logic_input
xroute_q56 q56 vssd route_q
xinput_q56 q56 vssd logic_input
xroute_q57 q57 vssd route_q
xinput_q57 q57 vssd logic_input
xroute_q58 q58 vssd route_q
xinput_q58 q58 vssd logic_input
xroute_q59 q59 vssd route_q
xinput_q59 q59 vssd logic_input
xroute_q60 q60 vssd route_q
xinput_q60 q60 vssd logic_input
xroute_q61 q61 vssd route_q
xinput_q61 q61 vssd logic_input
xroute_q62 q62 vssd route_q
xinput_q62 q62 vssd logic_input
xroute_q63 q63 vssd route_q
xinput_q63 q63 vssd logic_input
xroute_q64 q64 vssd route_q
xinput_q64 q64 vssd logic_input
xroute_q65 q65 vssd route_q
xinput_q65 q65 vssd logic_input
xroute_q66 q66 vssd route_q
xinput_q66 q66 vssd logic_input
xroute_q67 q67 vssd route_q
xinput_q67 q67 vssd logic_input
xroute_q68 q68 vssd route_q
xinput_q68 q68 vssd logic_input
xroute_q69 q69 vssd route_q
xinput_q69 q69 vssd logic_input
xroute_q70 q70 vssd route_q
xinput_q70 q70 vssd logic_input
xroute_q71 q71 vssd route_q
xinput_q71 q71 vssd logic_input
xroute_q72 q72 vssd route_q
xinput_q72 q72 vssd logic_input
xroute_q73 q73 vssd route_q
xinput_q73 q73 vssd logic_input
xroute_q74 q74 vssd route_q
xinput_q74 q74 vssd logic_input
xroute_q75 q75 vssd route_q
xinput_q75 q75 vssd logic_input
xroute_q76 q76 vssd route_q
xinput_q76 q76 vssd logic_input
xroute_q77 q77 vssd route_q
xinput_q77 q77 vssd logic_input
xroute_q78 q78 vssd route_q
xinput_q78 q78 vssd logic_input
xroute_q79 q79 vssd route_q
xinput_q79 q79 vssd logic_input
xroute_q80 q80 vssd route_q
xinput_q80 q80 vssd logic_input
xroute_q81 q81 vssd route_q
xinput_q81 q81 vssd logic_input
xroute_q82 q82 vssd route_q
xinput_q82 q82 vssd logic_input
xroute_q83 q83 vssd route_q
xinput_q83 q83 vssd logic_input
xroute_q84 q84 vssd route_q
xinput_q84 q84 vssd logic_input
xroute_q85 q85 vssd route_q
xinput_q85 q85 vssd logic_input
xroute_q86 q86 vssd route_q
xinput_q86 q86 vssd logic_input
xroute_q87 q87 vssd route_q
xinput_q87 q87 vssd logic_input
xroute_q88 q88 vssd route_q
xinput_q88 q88 vssd logic_input
xroute_q89 q89 vssd route_q
xinput_q89 q89 vssd logic_input
xroute_q90 q90 vssd route_q
xinput_q90 q90 vssd logic_input
xroute_q91 q91 vssd route_q
xinput_q91 q91 vssd logic_input
xroute_q92 q92 vssd route_q
xinput_q92 q92 vssd logic_input
xroute_q93 q93 vssd route_q
xinput_q93 q93 vssd logic_input
xroute_q94 q94 vssd route_q
xinput_q94 q94 vssd logic_input
xroute_q95 q95 vssd route_q
xinput_q95 q95 vssd logic_input
xroute_q96 q96 vssd route_q
xinput_q96 q96 vssd logic_input
xroute_q97 q97 vssd route_q
xinput_q97 q97 vssd logic_input
xroute_q98 q98 vssd route_q
xinput_q98 q98 vssd logic_input
xroute_q99 q99 vssd route_q
xinput_q99 q99 vssd logic_input
xroute_q100 q100 vssd route_q
xinput_q100 q100 vssd logic_input
xroute_q101 q101 vssd route_q
xinput_q101 q101 vssd logic_input
xroute_q102 q102 vssd route_q
xinput_q102 q102 vssd logic_input
xroute_q103 q103 vssd route_q
xinput_q103 q103 vssd logic_input
xroute_q104 q104 vssd route_q
xinput_q104 q104 vssd logic_input
xroute_q105 q105 vssd route_q
xinput_q105 q105 vssd logic_input
xroute_q106 q106 vssd route_q
xinput_q106 q106 vssd logic_input
xroute_q107 q107 vssd route_q
xinput_q107 q107 vssd logic_input
xroute_q108 q108 vssd route_q
xinput_q108 q108 vssd logic_input
xroute_q109 q109 vssd route_q
xinput_q109 q109 vssd logic_input
xroute_q110 q110 vssd route_q
xinput_q110 q110 vssd logic_input
xroute_q111 q111 vssd route_q
xinput_q111 q111 vssd logic_input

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
