Flyback line bench
.include spice/package.spice
.include spice/route.spice

.param period=4n
.param code_step=6n

* feed the supplies through the package
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* meter the line, the rail and the bias currents
vline vddd vddd_line 0
vbias vddd vddd_bias 0
vrail vddf_bias vddf 0

* drive the dither clock at 250 MHz
vclk clk 0 pulse(0 {vdd} 0.3n 60p 60p {period/2-60p} {period})
rclk clk a 200

* Step the code from 0 to 63 after the code-0 edge, which comes at most 5.5 ns in at the
* slow corner. The line runs the same at any code, so code 63 is still timed on the second
* clock edge.
vcode bits 0 pwl(0 0 {code_step-50p} 0 {code_step+50p} {vdd})

* set the code through kit buffers
xbuffer0 bits vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuffer1 bits vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuffer2 bits vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuffer3 bits vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuffer4 bits vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuffer5 bits vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_2

* place the line and its bias
xbias pbias nbias vddf_bias vddd_bias vssd bias
xline a code0 code1 code2 code3 code4 code5 pbias nbias vddf y vddd_line vssd flyback

* load the nets as the top level does
xroute_ckd0 a vssd route_ckd0
xroute_ckd y vssd route_ckd
xroute_pbias pbias vssd route_bias
xroute_nbias nbias vssd route_bias
xroute_code0 code0 vssd route_code
xroute_code1 code1 vssd route_code
xroute_code2 code2 vssd route_code
xroute_code3 code3 vssd route_code
xroute_code4 code4 vssd route_code
xroute_code5 code5 vssd route_code

* load y with the SDM clock input, about four TSPC clock gates and their route
cload y vssd 5f

* carry the corner's ratio and temperature into the control block
vratio ratio_probe 0 {ratio}
btemperature temperature_probe 0 v=temper

.control
set num_threads=1
let taps = vector(64)
let k = 0
while k lt 64
  save v(xline.tap$&k)
  let k = k + 1
end
save v(a) v(y) v(vddd) v(vssd) v(vddf) v(vdd_pin) v(ratio_probe) v(temperature_probe)
save vline#branch vbias#branch vrail#branch

* Run long enough for the code-63 edge of the second clock rise at the slow corner.
echo "flyback: transient at code 0, then code 63"
tran 5p 22n 0 10p
let half = 0.5*(v(vddd)[0]-v(vssd)[0])

* time both codes on the second rising edge, after the bias has seen a full cycle
meas tran first trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2

* Pick the code-63 edge of y after the second rise at the last tap. Counting edges of y
* would fail, because the step can hold y at its old level until the next clock edge.
meas tran tap_edge when v(xline.tap63)=$&half rise=2
meas tran last trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=1 td=$&tap_edge

* take the duty cycles and periods from the same edge
meas tran high_in trig v(a) val=$&half rise=2 targ v(a) val=$&half fall=2
meas tran period_in trig v(a) val=$&half rise=2 targ v(a) val=$&half rise=3
meas tran high_out trig v(y) val=$&half rise=1 td=$&tap_edge targ v(y) val=$&half fall=1 td=$&tap_edge
meas tran period_out trig v(y) val=$&half rise=1 td=$&tap_edge targ v(y) val=$&half rise=2 td=$&tap_edge

* take the power over one period of the filled line
* The line's rail current comes from vddd through the regulator, so it is charged to the line. The rail
* capacitor carries the line over a few periods, so the bias is taken at the operating point.
let line_power = v(vddd)*(vline#branch + vrail#branch)
meas tran line_avg avg line_power from=12.3n to=16.3n
meas tran rail_avg avg v(vddf) from=12.3n to=16.3n

* time every tap on the rail's own threshold
let rail_half = 0.5*v(vddf)[0]
let k = 0
while k lt 64
  meas tran tap_time trig v(a) val=$&half rise=2 targ v(xline.tap$&k) val=$&rail_half rise=2
  let taps[k] = tap_time
  let k = k + 1
end

* check the order of the codes
* A code's delay is the code-0 delay plus its tap's lead over tap 0, because every path through the
* tree has the same six gates. The code-63 path checks that against the tap times.
let steps = taps[1,63] - taps[0,62]
let worst_step_ps = vecmax(steps)*1e12
let least_step_ps = vecmin(steps)*1e12
let monotonic = least_step_ps gt 0
let tree_skew_ps = ((last - first) - (taps[63] - taps[0]))*1e12

* keep the codes where the calibration parks, those up to two DCO periods past code 0
let dco_period = 1/(v(ratio_probe)[0]*50e6)
let nominal = first + taps - taps[0]
let parked = (taps - taps[0]) le 2*dco_period
let parked_codes = mean(parked)*length(parked)

* derive the figures
let span_ns = (last - first)*1e9
let delay0_ns = first*1e9
let cell_ps = span_ns*1e3/63
let duty_pct = 100*high_out/period_out
let duty_in_pct = 100*high_in/period_in
let power_mw = line_avg*1e3
let bias_mw = 1e3*v(vddd)[0]*(vbias#branch[0] - vrail#branch[0])
let rail_v = rail_avg
echo "flyback: figures"
print span_ns delay0_ns cell_ps duty_pct duty_in_pct power_mw bias_mw rail_v
print worst_step_ps least_step_ps monotonic tree_skew_ps parked_codes

* rerun at the supply and temperature ends
* Vectors for the end runs go to the const plot, which every later plot can read.
let nominal_supply = v(vdd_pin)[0]
let nominal_temperature = v(temperature_probe)[0]
* The second clock edge crosses mid-supply at 4.33 ns.
let stop_time = 4.3n + first + 2*dco_period + 0.5n
setplot const
let flyback_nominal = tran1.nominal
let flyback_parked = tran1.parked
let flyback_period = tran1.dco_period
let flyback_codes = tran1.parked_codes
let flyback_stop = tran1.stop_time
let supply_drift = 0
let temperature_drift = 0
let flyback_supply = tran1.nominal_supply
let flyback_temperature = tran1.nominal_temperature
let run = 0
while run lt 4
  let supply = flyback_supply
  let degrees = flyback_temperature
  if run eq 0
    let supply = 1.71
  end
  if run eq 1
    let supply = 1.89
  end
  if run eq 2
    let degrees = -40
  end
  if run eq 3
    let degrees = 125
  end
  echo "flyback: run at $&supply V and $&degrees C"
  alter vsup dc = $&supply
  alter @vclk[pulse] = [ 0 $&supply 0.3n 60p 60p 1.94n 4n ]
  alter @vcode[pwl] = [ 0 0 5.95n 0 6.05n $&supply ]
  option temp = $&degrees
  let k = 0
  while k lt flyback_codes
    save v(xline.tap$&k)
    let k = k + 1
  end
  save v(a) v(y) v(vddd) v(vssd) v(vddf)
  tran 5p $&flyback_stop 0 10p
  let end_half = 0.5*(v(vddd)[0]-v(vssd)[0])
  let end_rail = 0.5*v(vddf)[0]
  meas tran end_first trig v(a) val=$&end_half rise=2 targ v(y) val=$&end_half rise=2
  let end_taps = vector(64)
  let k = 0
  while k lt flyback_codes
    meas tran tap_time trig v(a) val=$&end_half rise=2 targ v(xline.tap$&k) val=$&end_rail rise=2
    let end_taps[k] = tap_time
    let k = k + 1
  end
  let shift = abs((end_first + end_taps - end_taps[0]) - flyback_nominal)*flyback_parked/flyback_period
  let largest = vecmax(shift)
  if run lt 2
    if largest gt supply_drift
      let supply_drift = largest
    end
  else
    if largest gt temperature_drift
      let temperature_drift = largest
    end
  end
  let end_level = v(vddf)[0]
  echo "flyback: rail $&end_level V, code-0 delay $&end_first s, largest shift $&largest DCO period"
  let run = run + 1
end
let supply_drift_periods = const.supply_drift
let temperature_drift_periods = const.temperature_drift
print supply_drift_periods temperature_drift_periods
.endc
.end
