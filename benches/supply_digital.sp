Digital supply impedance bench
.include spice/package.spice
.include spice/route.spice

* supply through the package, one pin each
vsupplyd pind 0 {vdd}
xpackaged pind vddd package
xpackagesd 0 vssd package

* Probe with a 1 A AC current, so the voltage across the rails reads as the impedance in Ohm.
iprobed vssd vddd dc 0 ac 1

* CKV held low through the DCO buffer's impedance
vclock clock_source vssd 0
rclock clock_source ckv 100
xroute_ckv ckv vssd route_ckv

* reference held low through its source impedance
vreference fsource vssd 0
rreference fsource fref 50
xroute_fref fref vssd route_fref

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

* routes between the blocks and to the logic, as in the top level
xroute_q0 q0 vssd route_q
xroute_q1 q1 vssd route_q
xroute_q2 q2 vssd route_q
xroute_q3 q3 vssd route_q
xroute_q4 q4 vssd route_q
xroute_q5 q5 vssd route_q
xroute_q6 q6 vssd route_q
xroute_q7 q7 vssd route_q
xroute_q8 q8 vssd route_q
xroute_q9 q9 vssd route_q
xroute_q10 q10 vssd route_q
xroute_q11 q11 vssd route_q
xroute_q12 q12 vssd route_q
xroute_q13 q13 vssd route_q
xroute_q14 q14 vssd route_q
xroute_q15 q15 vssd route_q
xroute_q16 q16 vssd route_q
xroute_q17 q17 vssd route_q
xroute_q18 q18 vssd route_q
xroute_q19 q19 vssd route_q
xroute_q20 q20 vssd route_q
xroute_q21 q21 vssd route_q
xroute_q22 q22 vssd route_q
xroute_q23 q23 vssd route_q
xroute_q24 q24 vssd route_q
xroute_q25 q25 vssd route_q
xroute_q26 q26 vssd route_q
xroute_q27 q27 vssd route_q
xroute_q28 q28 vssd route_q
xroute_q29 q29 vssd route_q
xroute_q30 q30 vssd route_q
xroute_q31 q31 vssd route_q
xroute_q32 q32 vssd route_q
xroute_q33 q33 vssd route_q
xroute_q34 q34 vssd route_q
xroute_q35 q35 vssd route_q
xroute_q36 q36 vssd route_q
xroute_q37 q37 vssd route_q
xroute_q38 q38 vssd route_q
xroute_q39 q39 vssd route_q
xroute_q40 q40 vssd route_q
xroute_q41 q41 vssd route_q
xroute_q42 q42 vssd route_q
xroute_q43 q43 vssd route_q
xroute_q44 q44 vssd route_q
xroute_q45 q45 vssd route_q
xroute_q46 q46 vssd route_q
xroute_q47 q47 vssd route_q
xroute_q48 q48 vssd route_q
xroute_q49 q49 vssd route_q
xroute_q50 q50 vssd route_q
xroute_q51 q51 vssd route_q
xroute_q52 q52 vssd route_q
xroute_q53 q53 vssd route_q
xroute_q54 q54 vssd route_q
xroute_q55 q55 vssd route_q
xroute_q56 q56 vssd route_q
xroute_q57 q57 vssd route_q
xroute_q58 q58 vssd route_q
xroute_q59 q59 vssd route_q
xroute_q60 q60 vssd route_q
xroute_q61 q61 vssd route_q
xroute_q62 q62 vssd route_q
xroute_q63 q63 vssd route_q
xroute_q64 q64 vssd route_q
xroute_q65 q65 vssd route_q
xroute_q66 q66 vssd route_q
xroute_q67 q67 vssd route_q
xroute_q68 q68 vssd route_q
xroute_q69 q69 vssd route_q
xroute_q70 q70 vssd route_q
xroute_q71 q71 vssd route_q
xroute_q72 q72 vssd route_q
xroute_q73 q73 vssd route_q
xroute_q74 q74 vssd route_q
xroute_q75 q75 vssd route_q
xroute_q76 q76 vssd route_q
xroute_q77 q77 vssd route_q
xroute_q78 q78 vssd route_q
xroute_q79 q79 vssd route_q
xroute_q80 q80 vssd route_q
xroute_q81 q81 vssd route_q
xroute_q82 q82 vssd route_q
xroute_q83 q83 vssd route_q
xroute_q84 q84 vssd route_q
xroute_q85 q85 vssd route_q
xroute_q86 q86 vssd route_q
xroute_q87 q87 vssd route_q
xroute_q88 q88 vssd route_q
xroute_q89 q89 vssd route_q
xroute_q90 q90 vssd route_q
xroute_q91 q91 vssd route_q
xroute_q92 q92 vssd route_q
xroute_q93 q93 vssd route_q
xroute_q94 q94 vssd route_q
xroute_q95 q95 vssd route_q
xroute_q96 q96 vssd route_q
xroute_q97 q97 vssd route_q
xroute_q98 q98 vssd route_q
xroute_q99 q99 vssd route_q
xroute_q100 q100 vssd route_q
xroute_q101 q101 vssd route_q
xroute_q102 q102 vssd route_q
xroute_q103 q103 vssd route_q
xroute_q104 q104 vssd route_q
xroute_q105 q105 vssd route_q
xroute_q106 q106 vssd route_q
xroute_q107 q107 vssd route_q
xroute_q108 q108 vssd route_q
xroute_q109 q109 vssd route_q
xroute_q110 q110 vssd route_q
xroute_q111 q111 vssd route_q
xroute_cnt0 cnt0 vssd route_cnt
xroute_cnt1 cnt1 vssd route_cnt
xroute_cnt2 cnt2 vssd route_cnt
xroute_cnt3 cnt3 vssd route_cnt
xroute_cnt4 cnt4 vssd route_cnt
xroute_cnt5 cnt5 vssd route_cnt
xroute_ckr ckr vssd route_ckr
xroute_cv0 cv0 vssd route_cv
xroute_cv1 cv1 vssd route_cv
xroute_cv2 cv2 vssd route_cv
xroute_cv3 cv3 vssd route_cv
xroute_cv4 cv4 vssd route_cv
xroute_cv5 cv5 vssd route_cv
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

* logic flip-flop inputs
xlogic_q0 q0 vssd logic_input
xlogic_q1 q1 vssd logic_input
xlogic_q2 q2 vssd logic_input
xlogic_q3 q3 vssd logic_input
xlogic_q4 q4 vssd logic_input
xlogic_q5 q5 vssd logic_input
xlogic_q6 q6 vssd logic_input
xlogic_q7 q7 vssd logic_input
xlogic_q8 q8 vssd logic_input
xlogic_q9 q9 vssd logic_input
xlogic_q10 q10 vssd logic_input
xlogic_q11 q11 vssd logic_input
xlogic_q12 q12 vssd logic_input
xlogic_q13 q13 vssd logic_input
xlogic_q14 q14 vssd logic_input
xlogic_q15 q15 vssd logic_input
xlogic_q16 q16 vssd logic_input
xlogic_q17 q17 vssd logic_input
xlogic_q18 q18 vssd logic_input
xlogic_q19 q19 vssd logic_input
xlogic_q20 q20 vssd logic_input
xlogic_q21 q21 vssd logic_input
xlogic_q22 q22 vssd logic_input
xlogic_q23 q23 vssd logic_input
xlogic_q24 q24 vssd logic_input
xlogic_q25 q25 vssd logic_input
xlogic_q26 q26 vssd logic_input
xlogic_q27 q27 vssd logic_input
xlogic_q28 q28 vssd logic_input
xlogic_q29 q29 vssd logic_input
xlogic_q30 q30 vssd logic_input
xlogic_q31 q31 vssd logic_input
xlogic_q32 q32 vssd logic_input
xlogic_q33 q33 vssd logic_input
xlogic_q34 q34 vssd logic_input
xlogic_q35 q35 vssd logic_input
xlogic_q36 q36 vssd logic_input
xlogic_q37 q37 vssd logic_input
xlogic_q38 q38 vssd logic_input
xlogic_q39 q39 vssd logic_input
xlogic_q40 q40 vssd logic_input
xlogic_q41 q41 vssd logic_input
xlogic_q42 q42 vssd logic_input
xlogic_q43 q43 vssd logic_input
xlogic_q44 q44 vssd logic_input
xlogic_q45 q45 vssd logic_input
xlogic_q46 q46 vssd logic_input
xlogic_q47 q47 vssd logic_input
xlogic_q48 q48 vssd logic_input
xlogic_q49 q49 vssd logic_input
xlogic_q50 q50 vssd logic_input
xlogic_q51 q51 vssd logic_input
xlogic_q52 q52 vssd logic_input
xlogic_q53 q53 vssd logic_input
xlogic_q54 q54 vssd logic_input
xlogic_q55 q55 vssd logic_input
xlogic_q56 q56 vssd logic_input
xlogic_q57 q57 vssd logic_input
xlogic_q58 q58 vssd logic_input
xlogic_q59 q59 vssd logic_input
xlogic_q60 q60 vssd logic_input
xlogic_q61 q61 vssd logic_input
xlogic_q62 q62 vssd logic_input
xlogic_q63 q63 vssd logic_input
xlogic_q64 q64 vssd logic_input
xlogic_q65 q65 vssd logic_input
xlogic_q66 q66 vssd logic_input
xlogic_q67 q67 vssd logic_input
xlogic_q68 q68 vssd logic_input
xlogic_q69 q69 vssd logic_input
xlogic_q70 q70 vssd logic_input
xlogic_q71 q71 vssd logic_input
xlogic_q72 q72 vssd logic_input
xlogic_q73 q73 vssd logic_input
xlogic_q74 q74 vssd logic_input
xlogic_q75 q75 vssd logic_input
xlogic_q76 q76 vssd logic_input
xlogic_q77 q77 vssd logic_input
xlogic_q78 q78 vssd logic_input
xlogic_q79 q79 vssd logic_input
xlogic_q80 q80 vssd logic_input
xlogic_q81 q81 vssd logic_input
xlogic_q82 q82 vssd logic_input
xlogic_q83 q83 vssd logic_input
xlogic_q84 q84 vssd logic_input
xlogic_q85 q85 vssd logic_input
xlogic_q86 q86 vssd logic_input
xlogic_q87 q87 vssd logic_input
xlogic_q88 q88 vssd logic_input
xlogic_q89 q89 vssd logic_input
xlogic_q90 q90 vssd logic_input
xlogic_q91 q91 vssd logic_input
xlogic_q92 q92 vssd logic_input
xlogic_q93 q93 vssd logic_input
xlogic_q94 q94 vssd logic_input
xlogic_q95 q95 vssd logic_input
xlogic_q96 q96 vssd logic_input
xlogic_q97 q97 vssd logic_input
xlogic_q98 q98 vssd logic_input
xlogic_q99 q99 vssd logic_input
xlogic_q100 q100 vssd logic_input
xlogic_q101 q101 vssd logic_input
xlogic_q102 q102 vssd logic_input
xlogic_q103 q103 vssd logic_input
xlogic_q104 q104 vssd logic_input
xlogic_q105 q105 vssd logic_input
xlogic_q106 q106 vssd logic_input
xlogic_q107 q107 vssd logic_input
xlogic_q108 q108 vssd logic_input
xlogic_q109 q109 vssd logic_input
xlogic_q110 q110 vssd logic_input
xlogic_q111 q111 vssd logic_input
xlogic_cv0 cv0 vssd logic_input
xlogic_cv1 cv1 vssd logic_input
xlogic_cv2 cv2 vssd logic_input
xlogic_cv3 cv3 vssd logic_input
xlogic_cv4 cv4 vssd logic_input
xlogic_cv5 cv5 vssd logic_input
xlogic_ckr ckr vssd logic_input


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
