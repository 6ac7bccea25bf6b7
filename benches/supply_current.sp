Dither path supply current bench
.include spice/package.spice
.include spice/route.spice

* supply through the package pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* meter the dither path's own current, ahead of the decoupling
vmeter vddd vddd_dither 0

* drive CKV at 1.0 GHz through the DCO buffer's impedance with 40 ps edges
vck ckv_src vssd pulse(0 {vdd} 200p 40p 40p 460p 1n)
rck ckv_src ckv 100
xroute_ckv ckv vssd route_ckv

* divider, flyback line with its bias, and modulator, wired as in the top level
xdiv ckv ckd0 vddd_dither vssd divider
xbias pbias nbias vddd_dither vssd bias
xfly ckd0 code0 code1 code2 code3 code4 code5 pbias nbias ckd vddd_dither vssd flyback
xsdm ckd f0 f1 f2 d vddd_dither vssd sdm

* delay code 32 and fraction 4 from kit buffers, as the logic drives them
xbuffer_code0 vssd vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_1
xbuffer_code1 vssd vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_1
xbuffer_code2 vssd vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_1
xbuffer_code3 vssd vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_1
xbuffer_code4 vssd vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_1
xbuffer_code5 vddd vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_1
xbuffer_f0 vssd vssd vssd vddd vddd f0 sky130_fd_sc_hd__buf_1
xbuffer_f1 vssd vssd vssd vddd vddd f1 sky130_fd_sc_hd__buf_1
xbuffer_f2 vddd vssd vssd vddd vddd f2 sky130_fd_sc_hd__buf_1

* routes between the blocks, as in the top level
xroute_ckd0 ckd0 vssd route_ckd0
xroute_ckd ckd vssd route_ckd
xroute_d d vssd route_d
xroute_pbias pbias vssd route_bias
xroute_nbias nbias vssd route_bias
xroute_f0 f0 vssd route_f
xroute_f1 f1 vssd route_f
xroute_f2 f2 vssd route_f
xroute_code0 code0 vssd route_code
xroute_code1 code1 vssd route_code
xroute_code2 code2 vssd route_code
xroute_code3 code3 vssd route_code
xroute_code4 code4 vssd route_code
xroute_code5 code5 vssd route_code

* DCO dither switch gate
cdither d vssd 5f

.control
set num_threads=1
save v(ckd) v(d) vmeter#branch
echo "supply_current: transient over 48 CKV cycles"
tran 5p 48.2n 0 10p
linearize v(ckd) v(d) vmeter#branch

* Take the CKD harmonic over eight whole CKD periods after the line has run twice.
let start = 16.2n
let stop = 48.2n
let inside = (time ge start) & (time lt stop)
let share = mean(inside)
let phase = 2*pi*250e6*time
let in_phase = mean(vmeter#branch*cos(phase)*inside)/share
let quadrature = mean(vmeter#branch*sin(phase)*inside)/share
let amplitude = 2*sqrt(in_phase^2 + quadrature^2)
let average = mean(vmeter#branch*inside)/share

* check that CKD ran at CKV/4 over the window
let half = 0.5*@vsup[dc]
let ckd_first = -1
let ckd_last = -1
meas tran ckd_first when v(ckd)=$&half rise=3
meas tran ckd_last when v(ckd)=$&half rise=11
let ckd_period = -1
if ckd_first > 0
  let ckd_period = (ckd_last - ckd_first)/8
end
if abs(ckd_period - 4n) < 0.05n
  let current = amplitude*1000
  let mean = average*1000
  echo "dither_ma = $&current"
  echo "dither_mean_ma = $&mean"
else
  echo "supply_current: CKD period $&ckd_period s, not 4 ns"
end
.endc
.end
