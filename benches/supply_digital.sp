Digital supply impedance bench
.include spice/package.spice

* supply through the package, one pin each
vsupplyd pind 0 {vdd}
xpackaged pind vddd package
xpackagesd 0 vssd package

* Probe with a 1 A AC current, so the voltage across the rails reads as the impedance in Ohm.
iprobed vssd vddd dc 0 ac 1

* CKV held low through the DCO buffer's impedance, with the spine's 40 fF
vclock clock_source vssd 0
rclock clock_source ckv 100
cckv ckv vssd 40f

* reference held low through its source impedance
vreference fsource vssd 0
rreference fsource fref 50

* blocks on vddd as in the top level
xtdc ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71
+ q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95
+ q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vssd tdc
xcnt ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vddd vssd counter
xret fref ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckr cv0 cv1 cv2 cv3 cv4 cv5 vddd vssd retimer
xdiv ckv ckd0 vddd vssd divider
xbias pbias nbias vddd vssd bias
xfly ckd0 code0 code1 code2 code3 code4 code5 pbias nbias ckd vddd vssd flyback
xsdm ckd f0 f1 f2 d vddd vssd sdm
xdecd vddd vssd decap

* fraction 4 and delay code 0 from kit buffers, as the logic drives them
xbuffer_f0 vssd vssd vssd vddd vddd f0 sky130_fd_sc_hd__buf_1
xbuffer_f1 vssd vssd vssd vddd vddd f1 sky130_fd_sc_hd__buf_1
xbuffer_f2 vddd vssd vssd vddd vddd f2 sky130_fd_sc_hd__buf_1
xbuffer_code0 vssd vssd vssd vddd vddd code0 sky130_fd_sc_hd__buf_1
xbuffer_code1 vssd vssd vssd vddd vddd code1 sky130_fd_sc_hd__buf_1
xbuffer_code2 vssd vssd vssd vddd vddd code2 sky130_fd_sc_hd__buf_1
xbuffer_code3 vssd vssd vssd vddd vddd code3 sky130_fd_sc_hd__buf_1
xbuffer_code4 vssd vssd vssd vddd vddd code4 sky130_fd_sc_hd__buf_1
xbuffer_code5 vssd vssd vssd vddd vddd code5 sky130_fd_sc_hd__buf_1

* dither switch gate and 100 um of route
cld d vssd 15f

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

* sweep the digital domain
echo "supply: ac sweep of vddd to vssd"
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
  echo "zd_50m_ohm = $&z_50m"
  echo "zd_dither_ohm = $&z_dither"
  echo "zd_ckv_ohm = $&z_ckv"
  echo "zd_peak_ohm = $&z_peak"
else
  echo "supply: a measure failed on vddd"
end
.endc
.end
