Analog supply impedance bench
.include spice/package.spice
.include spice/route.spice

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
xroute_ckv ckv vssa route_ckv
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

* routes from the logic, as in the top level
xroute_c0 c0 vssd route_c
xroute_c1 c1 vssd route_c
xroute_c2 c2 vssd route_c
xroute_c3 c3 vssd route_c
xroute_c4 c4 vssd route_c
xroute_c5 c5 vssd route_c
xroute_c6 c6 vssd route_c
xroute_t0 t0 vssd route_t
xroute_t1 t1 vssd route_t
xroute_t2 t2 vssd route_t
xroute_t3 t3 vssd route_t
xroute_t4 t4 vssd route_t
xroute_t5 t5 vssd route_t
xroute_t6 t6 vssd route_t
xroute_t7 t7 vssd route_t
xroute_t8 t8 vssd route_t
xroute_t9 t9 vssd route_t
xroute_t10 t10 vssd route_t
xroute_t11 t11 vssd route_t
xroute_t12 t12 vssd route_t
xroute_t13 t13 vssd route_t
xroute_t14 t14 vssd route_t
xroute_t15 t15 vssd route_t
xroute_t16 t16 vssd route_t
xroute_t17 t17 vssd route_t
xroute_t18 t18 vssd route_t
xroute_t19 t19 vssd route_t
xroute_t20 t20 vssd route_t
xroute_t21 t21 vssd route_t
xroute_t22 t22 vssd route_t
xroute_t23 t23 vssd route_t
xroute_t24 t24 vssd route_t
xroute_t25 t25 vssd route_t
xroute_t26 t26 vssd route_t
xroute_t27 t27 vssd route_t
xroute_t28 t28 vssd route_t
xroute_t29 t29 vssd route_t
xroute_t30 t30 vssd route_t
xroute_t31 t31 vssd route_t
xroute_t32 t32 vssd route_t
xroute_t33 t33 vssd route_t
xroute_t34 t34 vssd route_t
xroute_t35 t35 vssd route_t
xroute_t36 t36 vssd route_t
xroute_t37 t37 vssd route_t
xroute_t38 t38 vssd route_t
xroute_t39 t39 vssd route_t
xroute_t40 t40 vssd route_t
xroute_t41 t41 vssd route_t
xroute_t42 t42 vssd route_t
xroute_t43 t43 vssd route_t
xroute_t44 t44 vssd route_t
xroute_t45 t45 vssd route_t
xroute_t46 t46 vssd route_t
xroute_t47 t47 vssd route_t
xroute_t48 t48 vssd route_t
xroute_t49 t49 vssd route_t
xroute_t50 t50 vssd route_t
xroute_t51 t51 vssd route_t
xroute_t52 t52 vssd route_t
xroute_t53 t53 vssd route_t
xroute_t54 t54 vssd route_t
xroute_t55 t55 vssd route_t
xroute_t56 t56 vssd route_t
xroute_t57 t57 vssd route_t
xroute_t58 t58 vssd route_t
xroute_t59 t59 vssd route_t
xroute_t60 t60 vssd route_t
xroute_t61 t61 vssd route_t
xroute_t62 t62 vssd route_t
xroute_d d vssd route_d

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
