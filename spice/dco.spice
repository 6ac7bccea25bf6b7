Ring DCO
.subckt dco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda vssa

* close the three-stage ring
xringn1 ring2 ring1 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sets f_high at the slow corner over the bank parasitics, L 0.3 for flicker noise
xringp1 ring2 ring1 vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ P to N of 3 brings the ring node duty cycle near 50%
xringn2 ring3 ring2 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xringp2 ring3 ring2 vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
xringn3 ring1 ring3 vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xringp3 ring1 ring3 vdda vdda sky130_fd_pr__pfet_01v8 w=36 l=0.3 ad=10.44 as=10.44 pd=72.58 ps=72.58

* buffer ring1 to ckv
* Every ring node carries the same two stages so that the three nodes stay equally loaded.
xbufn1 tap ring1 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P to N of 1.5 sets a low threshold, which evens out the short high time of the ring
xbufp1 tap ring1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufn2 dummy2 ring2 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufp2 dummy2 ring2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbufn3 dummy3 ring3 vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufp3 dummy3 ring3 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrivern1 ckv tap vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 50 fF of ckv load
xdriverp1 ckv tap vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xdrivern2 spare2 dummy2 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdriverp2 spare2 dummy2 vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
xdrivern3 spare3 dummy3 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdriverp3 spare3 dummy3 vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* add estimated wire loads, 0.1 fF/um of route
cwire_ring1 ring1 vssa 12f $ 120 um across the banks
cwire_ring2 ring2 vssa 12f $ 120 um across the banks
cwire_ring3 ring3 vssa 12f $ 120 um across the banks
cwire_tap tap vssa 1f $ 10 um to the second stage
cwire_dummy2 dummy2 vssa 1f
cwire_dummy3 dummy3 vssa 1f

* switch coarse units to ground, 2^i units for bit i, dealt over the ring nodes in turn
* bit 0
xcoarse0_0 ring1 plate0_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33 $ sets f_low at the fast corner with all 127 units in
xswitch0_0 plate0_0 c0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch keeps the off-state capacitance low
cwire_plate0_0 plate0_0 vssa 0.2f $ 2 um from plate to switch
* bit 1
xcoarse1_0 ring2 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch1_0 plate1_0 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate1_0 plate1_0 vssa 0.2f
xcoarse1_1 ring3 plate1_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch1_1 plate1_1 c1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate1_1 plate1_1 vssa 0.2f
* bit 2
xcoarse2_0 ring1 plate2_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch2_0 plate2_0 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate2_0 plate2_0 vssa 0.2f
xcoarse2_1 ring2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch2_1 plate2_1 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate2_1 plate2_1 vssa 0.2f
xcoarse2_2 ring3 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch2_2 plate2_2 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate2_2 plate2_2 vssa 0.2f
xcoarse2_3 ring1 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch2_3 plate2_3 c2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate2_3 plate2_3 vssa 0.2f
* bit 3
xcoarse3_0 ring2 plate3_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_0 plate3_0 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_0 plate3_0 vssa 0.2f
xcoarse3_1 ring3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_1 plate3_1 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_1 plate3_1 vssa 0.2f
xcoarse3_2 ring1 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_2 plate3_2 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_2 plate3_2 vssa 0.2f
xcoarse3_3 ring2 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_3 plate3_3 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_3 plate3_3 vssa 0.2f
xcoarse3_4 ring3 plate3_4 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_4 plate3_4 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_4 plate3_4 vssa 0.2f
xcoarse3_5 ring1 plate3_5 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_5 plate3_5 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_5 plate3_5 vssa 0.2f
xcoarse3_6 ring2 plate3_6 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_6 plate3_6 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_6 plate3_6 vssa 0.2f
xcoarse3_7 ring3 plate3_7 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch3_7 plate3_7 c3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate3_7 plate3_7 vssa 0.2f
* bit 4
xcoarse4_0 ring1 plate4_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_0 plate4_0 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_0 plate4_0 vssa 0.2f
xcoarse4_1 ring2 plate4_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_1 plate4_1 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_1 plate4_1 vssa 0.2f
xcoarse4_2 ring3 plate4_2 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_2 plate4_2 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_2 plate4_2 vssa 0.2f
xcoarse4_3 ring1 plate4_3 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_3 plate4_3 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_3 plate4_3 vssa 0.2f
xcoarse4_4 ring2 plate4_4 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_4 plate4_4 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_4 plate4_4 vssa 0.2f
xcoarse4_5 ring3 plate4_5 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_5 plate4_5 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_5 plate4_5 vssa 0.2f
xcoarse4_6 ring1 plate4_6 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_6 plate4_6 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_6 plate4_6 vssa 0.2f
xcoarse4_7 ring2 plate4_7 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_7 plate4_7 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_7 plate4_7 vssa 0.2f
xcoarse4_8 ring3 plate4_8 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_8 plate4_8 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_8 plate4_8 vssa 0.2f
xcoarse4_9 ring1 plate4_9 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_9 plate4_9 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_9 plate4_9 vssa 0.2f
xcoarse4_10 ring2 plate4_10 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_10 plate4_10 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_10 plate4_10 vssa 0.2f
xcoarse4_11 ring3 plate4_11 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_11 plate4_11 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_11 plate4_11 vssa 0.2f
xcoarse4_12 ring1 plate4_12 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_12 plate4_12 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_12 plate4_12 vssa 0.2f
xcoarse4_13 ring2 plate4_13 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_13 plate4_13 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_13 plate4_13 vssa 0.2f
xcoarse4_14 ring3 plate4_14 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_14 plate4_14 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_14 plate4_14 vssa 0.2f
xcoarse4_15 ring1 plate4_15 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch4_15 plate4_15 c4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate4_15 plate4_15 vssa 0.2f
* bit 5
xcoarse5_0 ring2 plate5_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_0 plate5_0 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_0 plate5_0 vssa 0.2f
xcoarse5_1 ring3 plate5_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_1 plate5_1 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_1 plate5_1 vssa 0.2f
xcoarse5_2 ring1 plate5_2 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_2 plate5_2 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_2 plate5_2 vssa 0.2f
xcoarse5_3 ring2 plate5_3 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_3 plate5_3 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_3 plate5_3 vssa 0.2f
xcoarse5_4 ring3 plate5_4 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_4 plate5_4 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_4 plate5_4 vssa 0.2f
xcoarse5_5 ring1 plate5_5 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_5 plate5_5 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_5 plate5_5 vssa 0.2f
xcoarse5_6 ring2 plate5_6 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_6 plate5_6 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_6 plate5_6 vssa 0.2f
xcoarse5_7 ring3 plate5_7 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_7 plate5_7 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_7 plate5_7 vssa 0.2f
xcoarse5_8 ring1 plate5_8 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_8 plate5_8 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_8 plate5_8 vssa 0.2f
xcoarse5_9 ring2 plate5_9 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_9 plate5_9 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_9 plate5_9 vssa 0.2f
xcoarse5_10 ring3 plate5_10 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_10 plate5_10 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_10 plate5_10 vssa 0.2f
xcoarse5_11 ring1 plate5_11 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_11 plate5_11 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_11 plate5_11 vssa 0.2f
xcoarse5_12 ring2 plate5_12 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_12 plate5_12 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_12 plate5_12 vssa 0.2f
xcoarse5_13 ring3 plate5_13 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_13 plate5_13 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_13 plate5_13 vssa 0.2f
xcoarse5_14 ring1 plate5_14 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_14 plate5_14 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_14 plate5_14 vssa 0.2f
xcoarse5_15 ring2 plate5_15 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_15 plate5_15 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_15 plate5_15 vssa 0.2f
xcoarse5_16 ring3 plate5_16 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_16 plate5_16 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_16 plate5_16 vssa 0.2f
xcoarse5_17 ring1 plate5_17 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_17 plate5_17 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_17 plate5_17 vssa 0.2f
xcoarse5_18 ring2 plate5_18 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_18 plate5_18 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_18 plate5_18 vssa 0.2f
xcoarse5_19 ring3 plate5_19 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_19 plate5_19 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_19 plate5_19 vssa 0.2f
xcoarse5_20 ring1 plate5_20 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_20 plate5_20 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_20 plate5_20 vssa 0.2f
xcoarse5_21 ring2 plate5_21 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_21 plate5_21 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_21 plate5_21 vssa 0.2f
xcoarse5_22 ring3 plate5_22 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_22 plate5_22 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_22 plate5_22 vssa 0.2f
xcoarse5_23 ring1 plate5_23 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_23 plate5_23 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_23 plate5_23 vssa 0.2f
xcoarse5_24 ring2 plate5_24 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_24 plate5_24 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_24 plate5_24 vssa 0.2f
xcoarse5_25 ring3 plate5_25 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_25 plate5_25 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_25 plate5_25 vssa 0.2f
xcoarse5_26 ring1 plate5_26 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_26 plate5_26 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_26 plate5_26 vssa 0.2f
xcoarse5_27 ring2 plate5_27 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_27 plate5_27 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_27 plate5_27 vssa 0.2f
xcoarse5_28 ring3 plate5_28 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_28 plate5_28 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_28 plate5_28 vssa 0.2f
xcoarse5_29 ring1 plate5_29 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_29 plate5_29 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_29 plate5_29 vssa 0.2f
xcoarse5_30 ring2 plate5_30 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_30 plate5_30 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_30 plate5_30 vssa 0.2f
xcoarse5_31 ring3 plate5_31 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch5_31 plate5_31 c5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate5_31 plate5_31 vssa 0.2f
* bit 6
xcoarse6_0 ring1 plate6_0 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_0 plate6_0 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_0 plate6_0 vssa 0.2f
xcoarse6_1 ring2 plate6_1 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_1 plate6_1 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_1 plate6_1 vssa 0.2f
xcoarse6_2 ring3 plate6_2 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_2 plate6_2 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_2 plate6_2 vssa 0.2f
xcoarse6_3 ring1 plate6_3 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_3 plate6_3 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_3 plate6_3 vssa 0.2f
xcoarse6_4 ring2 plate6_4 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_4 plate6_4 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_4 plate6_4 vssa 0.2f
xcoarse6_5 ring3 plate6_5 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_5 plate6_5 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_5 plate6_5 vssa 0.2f
xcoarse6_6 ring1 plate6_6 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_6 plate6_6 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_6 plate6_6 vssa 0.2f
xcoarse6_7 ring2 plate6_7 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_7 plate6_7 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_7 plate6_7 vssa 0.2f
xcoarse6_8 ring3 plate6_8 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_8 plate6_8 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_8 plate6_8 vssa 0.2f
xcoarse6_9 ring1 plate6_9 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_9 plate6_9 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_9 plate6_9 vssa 0.2f
xcoarse6_10 ring2 plate6_10 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_10 plate6_10 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_10 plate6_10 vssa 0.2f
xcoarse6_11 ring3 plate6_11 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_11 plate6_11 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_11 plate6_11 vssa 0.2f
xcoarse6_12 ring1 plate6_12 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_12 plate6_12 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_12 plate6_12 vssa 0.2f
xcoarse6_13 ring2 plate6_13 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_13 plate6_13 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_13 plate6_13 vssa 0.2f
xcoarse6_14 ring3 plate6_14 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_14 plate6_14 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_14 plate6_14 vssa 0.2f
xcoarse6_15 ring1 plate6_15 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_15 plate6_15 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_15 plate6_15 vssa 0.2f
xcoarse6_16 ring2 plate6_16 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_16 plate6_16 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_16 plate6_16 vssa 0.2f
xcoarse6_17 ring3 plate6_17 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_17 plate6_17 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_17 plate6_17 vssa 0.2f
xcoarse6_18 ring1 plate6_18 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_18 plate6_18 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_18 plate6_18 vssa 0.2f
xcoarse6_19 ring2 plate6_19 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_19 plate6_19 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_19 plate6_19 vssa 0.2f
xcoarse6_20 ring3 plate6_20 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_20 plate6_20 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_20 plate6_20 vssa 0.2f
xcoarse6_21 ring1 plate6_21 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_21 plate6_21 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_21 plate6_21 vssa 0.2f
xcoarse6_22 ring2 plate6_22 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_22 plate6_22 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_22 plate6_22 vssa 0.2f
xcoarse6_23 ring3 plate6_23 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_23 plate6_23 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_23 plate6_23 vssa 0.2f
xcoarse6_24 ring1 plate6_24 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_24 plate6_24 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_24 plate6_24 vssa 0.2f
xcoarse6_25 ring2 plate6_25 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_25 plate6_25 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_25 plate6_25 vssa 0.2f
xcoarse6_26 ring3 plate6_26 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_26 plate6_26 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_26 plate6_26 vssa 0.2f
xcoarse6_27 ring1 plate6_27 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_27 plate6_27 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_27 plate6_27 vssa 0.2f
xcoarse6_28 ring2 plate6_28 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_28 plate6_28 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_28 plate6_28 vssa 0.2f
xcoarse6_29 ring3 plate6_29 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_29 plate6_29 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_29 plate6_29 vssa 0.2f
xcoarse6_30 ring1 plate6_30 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_30 plate6_30 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_30 plate6_30 vssa 0.2f
xcoarse6_31 ring2 plate6_31 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_31 plate6_31 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_31 plate6_31 vssa 0.2f
xcoarse6_32 ring3 plate6_32 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_32 plate6_32 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_32 plate6_32 vssa 0.2f
xcoarse6_33 ring1 plate6_33 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_33 plate6_33 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_33 plate6_33 vssa 0.2f
xcoarse6_34 ring2 plate6_34 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_34 plate6_34 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_34 plate6_34 vssa 0.2f
xcoarse6_35 ring3 plate6_35 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_35 plate6_35 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_35 plate6_35 vssa 0.2f
xcoarse6_36 ring1 plate6_36 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_36 plate6_36 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_36 plate6_36 vssa 0.2f
xcoarse6_37 ring2 plate6_37 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_37 plate6_37 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_37 plate6_37 vssa 0.2f
xcoarse6_38 ring3 plate6_38 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_38 plate6_38 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_38 plate6_38 vssa 0.2f
xcoarse6_39 ring1 plate6_39 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_39 plate6_39 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_39 plate6_39 vssa 0.2f
xcoarse6_40 ring2 plate6_40 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_40 plate6_40 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_40 plate6_40 vssa 0.2f
xcoarse6_41 ring3 plate6_41 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_41 plate6_41 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_41 plate6_41 vssa 0.2f
xcoarse6_42 ring1 plate6_42 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_42 plate6_42 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_42 plate6_42 vssa 0.2f
xcoarse6_43 ring2 plate6_43 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_43 plate6_43 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_43 plate6_43 vssa 0.2f
xcoarse6_44 ring3 plate6_44 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_44 plate6_44 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_44 plate6_44 vssa 0.2f
xcoarse6_45 ring1 plate6_45 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_45 plate6_45 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_45 plate6_45 vssa 0.2f
xcoarse6_46 ring2 plate6_46 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_46 plate6_46 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_46 plate6_46 vssa 0.2f
xcoarse6_47 ring3 plate6_47 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_47 plate6_47 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_47 plate6_47 vssa 0.2f
xcoarse6_48 ring1 plate6_48 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_48 plate6_48 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_48 plate6_48 vssa 0.2f
xcoarse6_49 ring2 plate6_49 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_49 plate6_49 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_49 plate6_49 vssa 0.2f
xcoarse6_50 ring3 plate6_50 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_50 plate6_50 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_50 plate6_50 vssa 0.2f
xcoarse6_51 ring1 plate6_51 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_51 plate6_51 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_51 plate6_51 vssa 0.2f
xcoarse6_52 ring2 plate6_52 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_52 plate6_52 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_52 plate6_52 vssa 0.2f
xcoarse6_53 ring3 plate6_53 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_53 plate6_53 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_53 plate6_53 vssa 0.2f
xcoarse6_54 ring1 plate6_54 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_54 plate6_54 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_54 plate6_54 vssa 0.2f
xcoarse6_55 ring2 plate6_55 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_55 plate6_55 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_55 plate6_55 vssa 0.2f
xcoarse6_56 ring3 plate6_56 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_56 plate6_56 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_56 plate6_56 vssa 0.2f
xcoarse6_57 ring1 plate6_57 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_57 plate6_57 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_57 plate6_57 vssa 0.2f
xcoarse6_58 ring2 plate6_58 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_58 plate6_58 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_58 plate6_58 vssa 0.2f
xcoarse6_59 ring3 plate6_59 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_59 plate6_59 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_59 plate6_59 vssa 0.2f
xcoarse6_60 ring1 plate6_60 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_60 plate6_60 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_60 plate6_60 vssa 0.2f
xcoarse6_61 ring2 plate6_61 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_61 plate6_61 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_61 plate6_61 vssa 0.2f
xcoarse6_62 ring3 plate6_62 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_62 plate6_62 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_62 plate6_62 vssa 0.2f
xcoarse6_63 ring1 plate6_63 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
xswitch6_63 plate6_63 c6 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_plate6_63 plate6_63 vssa 0.2f

* load the ring with tracking and dither varactors
* A PMOS with its source and drain on the control inverts over most of the cycle only when the control is high.
xtrack0 t0 ring1 t0 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate length trades tracking span against the 1 MHz unit limit at the slow corner
xtrack1 t1 ring2 t1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack2 t2 ring3 t2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack3 t3 ring1 t3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack4 t4 ring2 t4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack5 t5 ring3 t5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack6 t6 ring1 t6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack7 t7 ring2 t7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack8 t8 ring3 t8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack9 t9 ring1 t9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack10 t10 ring2 t10 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack11 t11 ring3 t11 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack12 t12 ring1 t12 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack13 t13 ring2 t13 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack14 t14 ring3 t14 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack15 t15 ring1 t15 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack16 t16 ring2 t16 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack17 t17 ring3 t17 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack18 t18 ring1 t18 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack19 t19 ring2 t19 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack20 t20 ring3 t20 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack21 t21 ring1 t21 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack22 t22 ring2 t22 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack23 t23 ring3 t23 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack24 t24 ring1 t24 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack25 t25 ring2 t25 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack26 t26 ring3 t26 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack27 t27 ring1 t27 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack28 t28 ring2 t28 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack29 t29 ring3 t29 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack30 t30 ring1 t30 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack31 t31 ring2 t31 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack32 t32 ring3 t32 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack33 t33 ring1 t33 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack34 t34 ring2 t34 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack35 t35 ring3 t35 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack36 t36 ring1 t36 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack37 t37 ring2 t37 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack38 t38 ring3 t38 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack39 t39 ring1 t39 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack40 t40 ring2 t40 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack41 t41 ring3 t41 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack42 t42 ring1 t42 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack43 t43 ring2 t43 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack44 t44 ring3 t44 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack45 t45 ring1 t45 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack46 t46 ring2 t46 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack47 t47 ring3 t47 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack48 t48 ring1 t48 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack49 t49 ring2 t49 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack50 t50 ring3 t50 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack51 t51 ring1 t51 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack52 t52 ring2 t52 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack53 t53 ring3 t53 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack54 t54 ring1 t54 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack55 t55 ring2 t55 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack56 t56 ring3 t56 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack57 t57 ring1 t57 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack58 t58 ring2 t58 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack59 t59 ring3 t59 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack60 t60 ring1 t60 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack61 t61 ring2 t61 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrack62 t62 ring3 t62 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdither d ring3 d vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dco
