* Umaret top level
.subckt umaret fref c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 f0 f1 f2 code0 code1 code2 code3 code4 code5
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111
+ ckr cv0 cv1 cv2 cv3 cv4 cv5 clk_out vdda vssa vddd vssd

* oscillator and output
xdco c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d ckv vdda vssa dco
xout ckv clk_out vdda vssa outbuf
xroute_ckv ckv vssa route_ckv

* phase detector
xtdc ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vssd tdc
xcnt ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vddd vssd counter
xret fref ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckr cv0 cv1 cv2 cv3 cv4 cv5 vddd vssd retimer

* dither path
xdiv ckv ckd0 vddd vssd divider
xbias pbias nbias vddd vssd bias
xfly ckd0 code0 code1 code2 code3 code4 code5 pbias nbias ckd vddd vssd flyback
xsdm ckd f0 f1 f2 d vddd vssd sdm

* routes between blocks and to the logic
xroute_fref fref vssd route_fref

* phase detector outputs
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

* count and its capture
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

* dither path
xroute_ckd0 ckd0 vssd route_ckd0
xroute_ckd ckd vssd route_ckd
xroute_d d vssd route_d
xroute_pbias pbias vssd route_bias
xroute_nbias nbias vssd route_bias

* controls from the logic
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
xroute_f0 f0 vssd route_f
xroute_f1 f1 vssd route_f
xroute_f2 f2 vssd route_f
xroute_code0 code0 vssd route_code
xroute_code1 code1 vssd route_code
xroute_code2 code2 vssd route_code
xroute_code3 code3 vssd route_code
xroute_code4 code4 vssd route_code
xroute_code5 code5 vssd route_code

* decoupling
xdeca vdda vssa decap
xdecd vddd vssd decap
.ends umaret
