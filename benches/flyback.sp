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

* meter the line and bias currents
vline vddd vddd_line 0
vbias vddd vddd_bias 0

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
xbias pbias nbias vddd_bias vssd bias
xline a code0 code1 code2 code3 code4 code5 pbias nbias y vddd_line vssd flyback

* route every net as the top level does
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

* load y with the SDM clock input, about four TSPC clock gates
cload y vssd 5f

.control
set num_threads=1
save v(a) v(y) v(xline.tap63) v(vddd) v(vssd) vline#branch vbias#branch

* Stop after the power window, and run on to 20 ns only when the last code-63 edge
* comes later, as it does at the slow corner.
echo "flyback: transient at code 0, then code 63"
stop when time > 16.4n
tran 5p 20n 0 10p
let half = 0.5*(v(vddd)[0]-v(vssd)[0])
meas tran probe_edge when v(xline.tap63)=$&half rise=2
meas tran probe_rise when v(y)=$&half rise=1 td=$&probe_edge
meas tran probe_period trig v(a) val=$&half rise=2 targ v(a) val=$&half rise=3
let needed = probe_rise + probe_period + 0.2n
if needed > time[length(time) - 1]
  echo "flyback: running on to 20 ns"
  delete all
  resume
end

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
let line_power = v(vddd)*vline#branch
let bias_power = v(vddd)*vbias#branch
meas tran line_avg avg line_power from=12.3n to=16.3n
meas tran bias_avg avg bias_power from=12.3n to=16.3n

* derive the figures
let span_ns = (last - first)*1e9
let delay0_ns = first*1e9
let cell_ps = span_ns*1e3/63
let duty_pct = 100*high_out/period_out
let duty_in_pct = 100*high_in/period_in
let power_mw = line_avg*1e3
let bias_mw = bias_avg*1e3
echo "flyback: figures"
print span_ns delay0_ns cell_ps duty_pct duty_in_pct power_mw bias_mw
.endc
.end
