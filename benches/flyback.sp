Flyback line bench
.include spice/package.spice

.param code=0
.param period=4n

* feed the supplies through the package
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vss package
xdecap vddd vss decap

* meter the line and bias currents
vline vddd vddd_line 0
vbias vddd vddd_bias 0

* drive the dither clock at 250 MHz
vclk clk 0 pulse(0 {vdd} 0.3n 60p 60p {period/2-60p} {period})
rclk clk a 200

* set the code through kit buffers
vcode0 bit0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 bit3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 bit4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 bit5 0 {vdd*(floor(code/32)-2*floor(code/64))}
xbuffer0 bit0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xbuffer1 bit1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xbuffer2 bit2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xbuffer3 bit3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xbuffer4 bit4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xbuffer5 bit5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2

* place the line and its bias
xbias pbias nbias vddd_bias vss bias
xline a code0 code1 code2 code3 code4 code5 pbias nbias y vddd_line vss flyback

* load y with the SDM clock input, about four TSPC clock gates and their route
cload y vss 5f

.control
* measure code 0 on the second rising edge, after the bias has seen a full cycle
echo "flyback: code 0 transient"
tran 5p 6n 0 10p
let half = 0.5*(v(vddd)[0]-v(vss)[0])
meas tran first trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2

* measure code 63, its duty cycle and the power over one period of the filled line
echo "flyback: code 63 transient"
alterparam code=63
reset
tran 5p 20n 0 10p
let half = 0.5*(v(vddd)[0]-v(vss)[0])
meas tran last trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2
meas tran high_in trig v(a) val=$&half rise=2 targ v(a) val=$&half fall=2
meas tran period_in trig v(a) val=$&half rise=2 targ v(a) val=$&half rise=3
meas tran high_out trig v(y) val=$&half rise=2 targ v(y) val=$&half fall=2
meas tran period_out trig v(y) val=$&half rise=2 targ v(y) val=$&half rise=3
let line_power = v(vddd)*i(vline)
let bias_power = v(vddd)*i(vbias)
meas tran line_avg avg line_power from=12.3n to=16.3n
meas tran bias_avg avg bias_power from=12.3n to=16.3n

* derive the figures
let span_ns = (last - tran1.first)*1e9
let delay0_ns = tran1.first*1e9
let cell_ps = span_ns*1e3/63
let duty_pct = 100*high_out/period_out
let duty_in_pct = 100*high_in/period_in
let power_mw = line_avg*1e3
let bias_mw = bias_avg*1e3
echo "flyback: figures"
print span_ns delay0_ns cell_ps duty_pct duty_in_pct power_mw bias_mw
.endc
.end
