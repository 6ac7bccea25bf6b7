* Umaret top level
.subckt umaret fref c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 f0 f1 f2 code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111
+ ckr cv0 cv1 cv2 cv3 cv4 cv5 clk_out vdda vssa vddd vssd

* oscillator and output
xdco c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d ckv vdda vssa dco
xout ckv clk_out vdda vssa outbuf
* ckv spine to tdc, counter, retimer and divider, 400 um at 0.1 fF/um
cckv ckv vssa 40f

* phase detector
xtdc ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vssd tdc
xcnt ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vddd vssd counter
xret fref ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckr cv0 cv1 cv2 cv3 cv4 cv5 vddd vssd retimer

* dither path
xdiv ckv ckd0 vddd vssd divider
xbias pbias nbias vddd vssd bias
xfly ckd0 code0 code1 code2 code3 code4 code5 pbias nbias ckd vddd vssd flyback
xsdm ckd f0 f1 f2 d vddd vssd sdm

* decoupling
xdeca vdda vssa decap
xdecd vddd vssd decap
.ends umaret
