Supply impedance bench
.include spice/package.spice
.include spice/umaret.spice

* supplies through the package, one pin each
vsupplya pina 0 {vdd}
vsupplyd pind 0 {vdd}
xpackagea pina vdda package
xpackagesa 0 vssa package
xpackaged pind vddd package
xpackagesd 0 vssd package

* Probe each domain with a 1 A AC current, one domain at a time, so the voltage across
* its rails reads as its impedance in Ohm.
iprobea vssa vdda dc 0 ac 0
iprobed vssd vddd dc 0 ac 0

* top level at static controls, the ring at its own operating point
xtop fref c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43
+ t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 f0 f1 f2 code0 code1
+ code2 code3 code4 code5 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20
+ q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44
+ q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68
+ q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92
+ q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 ckr cv0
+ cv1 cv2 cv3 cv4 cv5 clk_out vdda vssa vddd vssd umaret

* reference held low through its source impedance
vreference fsource 0 0
rreference fsource fref 50

* controls from kit buffers on vddd, as the logic drives them
* coarse code 64
xbuffer_c0 vssd vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuffer_c1 vssd vssd vssd vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuffer_c2 vssd vssd vssd vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuffer_c3 vssd vssd vssd vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuffer_c4 vssd vssd vssd vddd vddd c4 sky130_fd_sc_hd__buf_1
xbuffer_c5 vssd vssd vssd vddd vddd c5 sky130_fd_sc_hd__buf_1
xbuffer_c6 vddd vssd vssd vddd vddd c6 sky130_fd_sc_hd__buf_1
* tracking word 32, fraction 4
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
xbuffer_f0 vssd vssd vssd vddd vddd f0 sky130_fd_sc_hd__buf_1
xbuffer_f1 vssd vssd vssd vddd vddd f1 sky130_fd_sc_hd__buf_1
xbuffer_f2 vddd vssd vssd vddd vddd f2 sky130_fd_sc_hd__buf_1
* delay code 0
xbuffer_code0 vssd vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_1
xbuffer_code1 vssd vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_1
xbuffer_code2 vssd vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_1
xbuffer_code3 vssd vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_1
xbuffer_code4 vssd vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_1
xbuffer_code5 vssd vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_1

* output pad
cpad clk_out vssa 200f

* each TDC and count output into a logic flip-flop input and 50 um of route
cload_q0 q0 vssd 7f
cload_q1 q1 vssd 7f
cload_q2 q2 vssd 7f
cload_q3 q3 vssd 7f
cload_q4 q4 vssd 7f
cload_q5 q5 vssd 7f
cload_q6 q6 vssd 7f
cload_q7 q7 vssd 7f
cload_q8 q8 vssd 7f
cload_q9 q9 vssd 7f
cload_q10 q10 vssd 7f
cload_q11 q11 vssd 7f
cload_q12 q12 vssd 7f
cload_q13 q13 vssd 7f
cload_q14 q14 vssd 7f
cload_q15 q15 vssd 7f
cload_q16 q16 vssd 7f
cload_q17 q17 vssd 7f
cload_q18 q18 vssd 7f
cload_q19 q19 vssd 7f
cload_q20 q20 vssd 7f
cload_q21 q21 vssd 7f
cload_q22 q22 vssd 7f
cload_q23 q23 vssd 7f
cload_q24 q24 vssd 7f
cload_q25 q25 vssd 7f
cload_q26 q26 vssd 7f
cload_q27 q27 vssd 7f
cload_q28 q28 vssd 7f
cload_q29 q29 vssd 7f
cload_q30 q30 vssd 7f
cload_q31 q31 vssd 7f
cload_q32 q32 vssd 7f
cload_q33 q33 vssd 7f
cload_q34 q34 vssd 7f
cload_q35 q35 vssd 7f
cload_q36 q36 vssd 7f
cload_q37 q37 vssd 7f
cload_q38 q38 vssd 7f
cload_q39 q39 vssd 7f
cload_q40 q40 vssd 7f
cload_q41 q41 vssd 7f
cload_q42 q42 vssd 7f
cload_q43 q43 vssd 7f
cload_q44 q44 vssd 7f
cload_q45 q45 vssd 7f
cload_q46 q46 vssd 7f
cload_q47 q47 vssd 7f
cload_q48 q48 vssd 7f
cload_q49 q49 vssd 7f
cload_q50 q50 vssd 7f
cload_q51 q51 vssd 7f
cload_q52 q52 vssd 7f
cload_q53 q53 vssd 7f
cload_q54 q54 vssd 7f
cload_q55 q55 vssd 7f
cload_q56 q56 vssd 7f
cload_q57 q57 vssd 7f
cload_q58 q58 vssd 7f
cload_q59 q59 vssd 7f
cload_q60 q60 vssd 7f
cload_q61 q61 vssd 7f
cload_q62 q62 vssd 7f
cload_q63 q63 vssd 7f
cload_q64 q64 vssd 7f
cload_q65 q65 vssd 7f
cload_q66 q66 vssd 7f
cload_q67 q67 vssd 7f
cload_q68 q68 vssd 7f
cload_q69 q69 vssd 7f
cload_q70 q70 vssd 7f
cload_q71 q71 vssd 7f
cload_q72 q72 vssd 7f
cload_q73 q73 vssd 7f
cload_q74 q74 vssd 7f
cload_q75 q75 vssd 7f
cload_q76 q76 vssd 7f
cload_q77 q77 vssd 7f
cload_q78 q78 vssd 7f
cload_q79 q79 vssd 7f
cload_q80 q80 vssd 7f
cload_q81 q81 vssd 7f
cload_q82 q82 vssd 7f
cload_q83 q83 vssd 7f
cload_q84 q84 vssd 7f
cload_q85 q85 vssd 7f
cload_q86 q86 vssd 7f
cload_q87 q87 vssd 7f
cload_q88 q88 vssd 7f
cload_q89 q89 vssd 7f
cload_q90 q90 vssd 7f
cload_q91 q91 vssd 7f
cload_q92 q92 vssd 7f
cload_q93 q93 vssd 7f
cload_q94 q94 vssd 7f
cload_q95 q95 vssd 7f
cload_q96 q96 vssd 7f
cload_q97 q97 vssd 7f
cload_q98 q98 vssd 7f
cload_q99 q99 vssd 7f
cload_q100 q100 vssd 7f
cload_q101 q101 vssd 7f
cload_q102 q102 vssd 7f
cload_q103 q103 vssd 7f
cload_q104 q104 vssd 7f
cload_q105 q105 vssd 7f
cload_q106 q106 vssd 7f
cload_q107 q107 vssd 7f
cload_q108 q108 vssd 7f
cload_q109 q109 vssd 7f
cload_q110 q110 vssd 7f
cload_q111 q111 vssd 7f
cload_cv0 cv0 vssd 7f
cload_cv1 cv1 vssd 7f
cload_cv2 cv2 vssd 7f
cload_cv3 cv3 vssd 7f
cload_cv4 cv4 vssd 7f
cload_cv5 cv5 vssd 7f
* CKR into one flip-flop clock input
cload_ckr ckr vssd 3f

.control
set num_threads=1

* sweep the analog domain
echo "supply: ac sweep of vdda to vssa"
alter @iprobea[acmag] = 1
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
  set za_50m = "$&z_50m"
  set za_dither = "$&z_dither"
  set za_ckv = "$&z_ckv"
  set za_peak = "$&z_peak"
else
  echo "supply: a measure failed on vdda"
end
alter @iprobea[acmag] = 0

* Drop the first sweep, so that a failed second sweep cannot be read from it.
destroy all

* sweep the digital domain
echo "supply: ac sweep of vddd to vssd"
alter @iprobed[acmag] = 1
ac dec 100 10e6 3e9
let z = vm(vddd, vssd)
let z_50m = -1
let z_dither = -1
let z_ckv = -1
let z_peak = -1
meas ac z_50m find z at=50e6
meas ac z_dither max z from=200e6 to=250e6
meas ac z_ckv max z from=0.8e9 to=1e9
meas ac z_peak max z from=10e6 to=3e9
if z_50m > 0 & z_dither > 0 & z_ckv > 0 & z_peak > 0
  set zd_50m = "$&z_50m"
  set zd_dither = "$&z_dither"
  set zd_ckv = "$&z_ckv"
  set zd_peak = "$&z_peak"
else
  echo "supply: a measure failed on vddd"
end
alter @iprobed[acmag] = 0

* print only when both domains were measured
if $?za_50m & $?zd_50m
  echo "za_50m_ohm = $za_50m"
  echo "za_dither_ohm = $za_dither"
  echo "za_ckv_ohm = $za_ckv"
  echo "za_peak_ohm = $za_peak"
  echo "zd_50m_ohm = $zd_50m"
  echo "zd_dither_ohm = $zd_dither"
  echo "zd_ckv_ohm = $zd_ckv"
  echo "zd_peak_ohm = $zd_peak"
end
.endc
.end
