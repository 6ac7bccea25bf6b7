Analog supply impedance bench
.include spice/package.spice

* supplies through the package, one pin each
vsupplya pina 0 {vdd}
vsupplyd pind 0 {vdd}
xpackagea pina vdda package
xpackagesa 0 vssa package
xpackaged pind vddd package
xpackagesd 0 vssd package

* Probe with a 1 A AC current, so the voltage across the rails reads as the impedance in Ohm.
iprobea vssa vdda dc 0 ac 1

* blocks on vdda as in the top level, the ring at its own operating point
xdco c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20
+ t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d ckv vdda vssa dco
xout ckv clk_out vdda vssa outbuf
xdeca vdda vssa decap
* ckv spine to tdc, counter, retimer and divider, 400 um at 0.1 fF/um
cckv ckv vssa 40f
* output pad
cpad clk_out vssa 200f

* decoupling of the buffers' own rail
xdecd vddd vssd decap

* controls from kit buffers on vddd, as the logic drives them
* coarse code 64
xbuffer_c0 vssd vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuffer_c1 vssd vssd vssd vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuffer_c2 vssd vssd vssd vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuffer_c3 vssd vssd vssd vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuffer_c4 vssd vssd vssd vddd vddd c4 sky130_fd_sc_hd__buf_1
xbuffer_c5 vssd vssd vssd vddd vddd c5 sky130_fd_sc_hd__buf_1
xbuffer_c6 vddd vssd vssd vddd vddd c6 sky130_fd_sc_hd__buf_1
* tracking word 32
xbuffer_t0 vddd vssd vssd vddd vddd t0 sky130_fd_sc_hd__buf_1
xbuffer_t1 vddd vssd vssd vddd vddd t1 sky130_fd_sc_hd__buf_1
xbuffer_t2 vddd vssd vssd vddd vddd t2 sky130_fd_sc_hd__buf_1
xbuffer_t3 vddd vssd vssd vddd vddd t3 sky130_fd_sc_hd__buf_1
xbuffer_t4 vddd vssd vssd vddd vddd t4 sky130_fd_sc_hd__buf_1
xbuffer_t5 vddd vssd vssd vddd vddd t5 sky130_fd_sc_hd__buf_1
xbuffer_t6 vddd vssd vssd vddd vddd t6 sky130_fd_sc_hd__buf_1
xbuffer_t7 vddd vssd vssd vddd vddd t7 sky130_fd_sc_hd__buf_1
xbuffer_t8 vddd vssd vssd vddd vddd t8 sky130_fd_sc_hd__buf_1
xbuffer_t9 vddd vssd vssd vddd vddd t9 sky130_fd_sc_hd__buf_1
xbuffer_t10 vddd vssd vssd vddd vddd t10 sky130_fd_sc_hd__buf_1
xbuffer_t11 vddd vssd vssd vddd vddd t11 sky130_fd_sc_hd__buf_1
xbuffer_t12 vddd vssd vssd vddd vddd t12 sky130_fd_sc_hd__buf_1
xbuffer_t13 vddd vssd vssd vddd vddd t13 sky130_fd_sc_hd__buf_1
xbuffer_t14 vddd vssd vssd vddd vddd t14 sky130_fd_sc_hd__buf_1
xbuffer_t15 vddd vssd vssd vddd vddd t15 sky130_fd_sc_hd__buf_1
xbuffer_t16 vddd vssd vssd vddd vddd t16 sky130_fd_sc_hd__buf_1
xbuffer_t17 vddd vssd vssd vddd vddd t17 sky130_fd_sc_hd__buf_1
xbuffer_t18 vddd vssd vssd vddd vddd t18 sky130_fd_sc_hd__buf_1
xbuffer_t19 vddd vssd vssd vddd vddd t19 sky130_fd_sc_hd__buf_1
xbuffer_t20 vddd vssd vssd vddd vddd t20 sky130_fd_sc_hd__buf_1
xbuffer_t21 vddd vssd vssd vddd vddd t21 sky130_fd_sc_hd__buf_1
xbuffer_t22 vddd vssd vssd vddd vddd t22 sky130_fd_sc_hd__buf_1
xbuffer_t23 vddd vssd vssd vddd vddd t23 sky130_fd_sc_hd__buf_1
xbuffer_t24 vddd vssd vssd vddd vddd t24 sky130_fd_sc_hd__buf_1
xbuffer_t25 vddd vssd vssd vddd vddd t25 sky130_fd_sc_hd__buf_1
xbuffer_t26 vddd vssd vssd vddd vddd t26 sky130_fd_sc_hd__buf_1
xbuffer_t27 vddd vssd vssd vddd vddd t27 sky130_fd_sc_hd__buf_1
xbuffer_t28 vddd vssd vssd vddd vddd t28 sky130_fd_sc_hd__buf_1
xbuffer_t29 vddd vssd vssd vddd vddd t29 sky130_fd_sc_hd__buf_1
xbuffer_t30 vddd vssd vssd vddd vddd t30 sky130_fd_sc_hd__buf_1
xbuffer_t31 vddd vssd vssd vddd vddd t31 sky130_fd_sc_hd__buf_1
xbuffer_t32 vssd vssd vssd vddd vddd t32 sky130_fd_sc_hd__buf_1
xbuffer_t33 vssd vssd vssd vddd vddd t33 sky130_fd_sc_hd__buf_1
xbuffer_t34 vssd vssd vssd vddd vddd t34 sky130_fd_sc_hd__buf_1
xbuffer_t35 vssd vssd vssd vddd vddd t35 sky130_fd_sc_hd__buf_1
xbuffer_t36 vssd vssd vssd vddd vddd t36 sky130_fd_sc_hd__buf_1
xbuffer_t37 vssd vssd vssd vddd vddd t37 sky130_fd_sc_hd__buf_1
xbuffer_t38 vssd vssd vssd vddd vddd t38 sky130_fd_sc_hd__buf_1
xbuffer_t39 vssd vssd vssd vddd vddd t39 sky130_fd_sc_hd__buf_1
xbuffer_t40 vssd vssd vssd vddd vddd t40 sky130_fd_sc_hd__buf_1
xbuffer_t41 vssd vssd vssd vddd vddd t41 sky130_fd_sc_hd__buf_1
xbuffer_t42 vssd vssd vssd vddd vddd t42 sky130_fd_sc_hd__buf_1
xbuffer_t43 vssd vssd vssd vddd vddd t43 sky130_fd_sc_hd__buf_1
xbuffer_t44 vssd vssd vssd vddd vddd t44 sky130_fd_sc_hd__buf_1
xbuffer_t45 vssd vssd vssd vddd vddd t45 sky130_fd_sc_hd__buf_1
xbuffer_t46 vssd vssd vssd vddd vddd t46 sky130_fd_sc_hd__buf_1
xbuffer_t47 vssd vssd vssd vddd vddd t47 sky130_fd_sc_hd__buf_1
xbuffer_t48 vssd vssd vssd vddd vddd t48 sky130_fd_sc_hd__buf_1
xbuffer_t49 vssd vssd vssd vddd vddd t49 sky130_fd_sc_hd__buf_1
xbuffer_t50 vssd vssd vssd vddd vddd t50 sky130_fd_sc_hd__buf_1
xbuffer_t51 vssd vssd vssd vddd vddd t51 sky130_fd_sc_hd__buf_1
xbuffer_t52 vssd vssd vssd vddd vddd t52 sky130_fd_sc_hd__buf_1
xbuffer_t53 vssd vssd vssd vddd vddd t53 sky130_fd_sc_hd__buf_1
xbuffer_t54 vssd vssd vssd vddd vddd t54 sky130_fd_sc_hd__buf_1
xbuffer_t55 vssd vssd vssd vddd vddd t55 sky130_fd_sc_hd__buf_1
xbuffer_t56 vssd vssd vssd vddd vddd t56 sky130_fd_sc_hd__buf_1
xbuffer_t57 vssd vssd vssd vddd vddd t57 sky130_fd_sc_hd__buf_1
xbuffer_t58 vssd vssd vssd vddd vddd t58 sky130_fd_sc_hd__buf_1
xbuffer_t59 vssd vssd vssd vddd vddd t59 sky130_fd_sc_hd__buf_1
xbuffer_t60 vssd vssd vssd vddd vddd t60 sky130_fd_sc_hd__buf_1
xbuffer_t61 vssd vssd vssd vddd vddd t61 sky130_fd_sc_hd__buf_1
xbuffer_t62 vssd vssd vssd vddd vddd t62 sky130_fd_sc_hd__buf_1
* dither bit low, in place of the modulator
xbuffer_d vssd vssd vssd vddd vddd d sky130_fd_sc_hd__buf_1

.control
set num_threads=1

* sweep the analog domain
echo "supply: ac sweep of vdda to vssa"
ac dec 100 10e6 3e9
let z = vm(vdda, vssa)
let z_50m = -1
let z_dither = -1
let z_ckv = -1
let z_peak = -1
meas ac z_50m find z at=50e6
meas ac z_dither max z from=200e6 to=250e6
meas ac z_ckv max z from=0.8e9 to=1e9
meas ac z_peak max z from=10e6 to=3e9
if z_50m > 0 & z_dither > 0 & z_ckv > 0 & z_peak > 0
  echo "za_50m_ohm = $&z_50m"
  echo "za_dither_ohm = $&z_dither"
  echo "za_ckv_ohm = $&z_ckv"
  echo "za_peak_ohm = $&z_peak"
else
  echo "supply: a measure failed on vdda"
end
.endc
.end
