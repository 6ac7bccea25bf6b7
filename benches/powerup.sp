DCO bank junctions while vddd leads vdda
.include spice/package.spice
.include spice/dco_load.spice

* ramp vddd over 20 ns and vdda 0.5 V behind it, each through its own pins
vdigital supply_digital 0 pwl(0 0 20n {vdd} 1 {vdd})
vanalog supply_analog 0 pwl(0 0 {0.5/vdd*20n} 0 {20n + 0.5/vdd*20n} {vdd} 1 {vdd})
xpackage_vdda supply_analog vdda package
xpackage_vssa 0 vssa package
xpackage_vddd supply_digital vddd package
xpackage_vssd 0 vssd package
xdecap_analog vdda vssa decap
xdecap_digital vddd vssd decap

* drive every control high from vddd through kit buffers
* High controls put each tracking line's p+ at vddd, the worst case while vddd leads.
xbuffer_c0 vddd vssd vssd vddd vddd c0 sky130_fd_sc_hd__buf_1
xbuffer_c1 vddd vssd vssd vddd vddd c1 sky130_fd_sc_hd__buf_1
xbuffer_c2 vddd vssd vssd vddd vddd c2 sky130_fd_sc_hd__buf_1
xbuffer_c3 vddd vssd vssd vddd vddd c3 sky130_fd_sc_hd__buf_1
xbuffer_c4 vddd vssd vssd vddd vddd c4 sky130_fd_sc_hd__buf_1
xbuffer_c5 vddd vssd vssd vddd vddd c5 sky130_fd_sc_hd__buf_1
xbuffer_c6 vddd vssd vssd vddd vddd c6 sky130_fd_sc_hd__buf_1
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
xbuffer_t32 vddd vssd vssd vddd vddd t32 sky130_fd_sc_hd__buf_1
xbuffer_t33 vddd vssd vssd vddd vddd t33 sky130_fd_sc_hd__buf_1
xbuffer_t34 vddd vssd vssd vddd vddd t34 sky130_fd_sc_hd__buf_1
xbuffer_t35 vddd vssd vssd vddd vddd t35 sky130_fd_sc_hd__buf_1
xbuffer_t36 vddd vssd vssd vddd vddd t36 sky130_fd_sc_hd__buf_1
xbuffer_t37 vddd vssd vssd vddd vddd t37 sky130_fd_sc_hd__buf_1
xbuffer_t38 vddd vssd vssd vddd vddd t38 sky130_fd_sc_hd__buf_1
xbuffer_t39 vddd vssd vssd vddd vddd t39 sky130_fd_sc_hd__buf_1
xbuffer_t40 vddd vssd vssd vddd vddd t40 sky130_fd_sc_hd__buf_1
xbuffer_t41 vddd vssd vssd vddd vddd t41 sky130_fd_sc_hd__buf_1
xbuffer_t42 vddd vssd vssd vddd vddd t42 sky130_fd_sc_hd__buf_1
xbuffer_t43 vddd vssd vssd vddd vddd t43 sky130_fd_sc_hd__buf_1
xbuffer_t44 vddd vssd vssd vddd vddd t44 sky130_fd_sc_hd__buf_1
xbuffer_t45 vddd vssd vssd vddd vddd t45 sky130_fd_sc_hd__buf_1
xbuffer_t46 vddd vssd vssd vddd vddd t46 sky130_fd_sc_hd__buf_1
xbuffer_t47 vddd vssd vssd vddd vddd t47 sky130_fd_sc_hd__buf_1
xbuffer_t48 vddd vssd vssd vddd vddd t48 sky130_fd_sc_hd__buf_1
xbuffer_t49 vddd vssd vssd vddd vddd t49 sky130_fd_sc_hd__buf_1
xbuffer_t50 vddd vssd vssd vddd vddd t50 sky130_fd_sc_hd__buf_1
xbuffer_t51 vddd vssd vssd vddd vddd t51 sky130_fd_sc_hd__buf_1
xbuffer_t52 vddd vssd vssd vddd vddd t52 sky130_fd_sc_hd__buf_1
xbuffer_t53 vddd vssd vssd vddd vddd t53 sky130_fd_sc_hd__buf_1
xbuffer_t54 vddd vssd vssd vddd vddd t54 sky130_fd_sc_hd__buf_1
xbuffer_t55 vddd vssd vssd vddd vddd t55 sky130_fd_sc_hd__buf_1
xbuffer_t56 vddd vssd vssd vddd vddd t56 sky130_fd_sc_hd__buf_1
xbuffer_t57 vddd vssd vssd vddd vddd t57 sky130_fd_sc_hd__buf_1
xbuffer_t58 vddd vssd vssd vddd vddd t58 sky130_fd_sc_hd__buf_1
xbuffer_t59 vddd vssd vssd vddd vddd t59 sky130_fd_sc_hd__buf_1
xbuffer_t60 vddd vssd vssd vddd vddd t60 sky130_fd_sc_hd__buf_1
xbuffer_t61 vddd vssd vssd vddd vddd t61 sky130_fd_sc_hd__buf_1
xbuffer_t62 vddd vssd vssd vddd vddd t62 sky130_fd_sc_hd__buf_1
xbuffer_d vddd vssd vssd vddd vddd d sky130_fd_sc_hd__buf_1

xdco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda vssa dco
xload ckv clk_out vdda vssa dco_load

.control
set num_threads=1
save v(vdda) v(vddd) v(xdco.ring1)
* save the junction currents of the banks
* Each tracking varactor's drain and source are p+ on its control line in the vdda well, and
* each coarse switch's drain is n+ on its plate. ibd and ibs are positive when forward biased.
save @m.xdco.xtrack0.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack0.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack1.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack2.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack2.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack3.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack3.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack4.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack4.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack5.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack5.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack6.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack6.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack7.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack7.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack8.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack8.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack9.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack9.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack10.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack10.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack11.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack11.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack12.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack12.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack13.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack13.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack14.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack14.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack15.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack15.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack16.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack16.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack17.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack17.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack18.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack18.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack19.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack19.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack20.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack20.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack21.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack21.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack22.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack22.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack23.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack23.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack24.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack24.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack25.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack25.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack26.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack26.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack27.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack27.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack28.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack28.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack29.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack29.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack30.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack30.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack31.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack31.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack32.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack32.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack33.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack33.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack34.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack34.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack35.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack35.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack36.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack36.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack37.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack37.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack38.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack38.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack39.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack39.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack40.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack40.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack41.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack41.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack42.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack42.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack43.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack43.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack44.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack44.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack45.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack45.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack46.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack46.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack47.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack47.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack48.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack48.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack49.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack49.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack50.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack50.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack51.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack51.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack52.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack52.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack53.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack53.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack54.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack54.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack55.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack55.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack56.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack56.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack57.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack57.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack58.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack58.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack59.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack59.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack60.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack60.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack61.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack61.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xtrack62.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack62.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xdither.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xdither.msky130_fd_pr__pfet_01v8[ibs]
save @m.xdco.xswitch0_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch0_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch1_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch1_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch1_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch1_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch2_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch2_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch3_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch3_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch3_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch3_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_8.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_10.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_12.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_14.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch4_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_8.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_10.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_12.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_14.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_16.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_16.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_17.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_17.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_18.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_18.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_19.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_19.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_20.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_20.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_21.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_21.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_22.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_22.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_23.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_23.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_24.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_24.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_25.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_25.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_26.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_26.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_27.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_27.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_28.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_28.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_29.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_29.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_30.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_30.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch5_31.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_31.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_0.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_2.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_4.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_6.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_8.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_10.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_12.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_14.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_16.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_16.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_17.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_17.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_18.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_18.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_19.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_19.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_20.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_20.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_21.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_21.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_22.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_22.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_23.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_23.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_24.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_24.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_25.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_25.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_26.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_26.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_27.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_27.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_28.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_28.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_29.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_29.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_30.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_30.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_31.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_31.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_32.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_32.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_33.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_33.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_34.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_34.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_35.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_35.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_36.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_36.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_37.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_37.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_38.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_38.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_39.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_39.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_40.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_40.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_41.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_41.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_42.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_42.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_43.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_43.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_44.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_44.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_45.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_45.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_46.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_46.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_47.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_47.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_48.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_48.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_49.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_49.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_50.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_50.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_51.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_51.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_52.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_52.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_53.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_53.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_54.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_54.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_55.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_55.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_56.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_56.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_57.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_57.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_58.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_58.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_59.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_59.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_60.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_60.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_61.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_61.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_62.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_62.msky130_fd_pr__nfet_01v8[ibs]
save @m.xdco.xswitch6_63.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_63.msky130_fd_pr__nfet_01v8[ibs]
tran 20p 60n 0 20p

* compare the largest forward current on the ramps with steady state
let ramping = time le 30n
let steady = time ge 50n
let forward = 0
let leakage = 0
let found = 0
let failures = 0
let points = length(time)
if points < 100
  let failures = failures + 1
  echo powerup bench: the transient stopped at $&time[points-1] s
end
foreach current @m.xdco.xtrack0.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack0.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack1.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack1.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack2.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack2.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack3.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack3.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack4.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack4.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack5.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack5.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack6.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack6.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack7.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack7.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack8.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack8.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack9.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack9.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack10.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack10.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack11.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack11.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack12.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack12.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack13.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack13.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack14.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack14.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack15.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack15.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack16.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack16.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack17.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack17.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack18.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack18.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack19.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack19.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack20.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack20.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack21.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack21.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack22.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack22.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack23.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack23.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack24.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack24.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack25.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack25.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack26.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack26.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack27.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack27.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack28.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack28.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack29.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack29.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack30.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack30.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack31.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack31.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack32.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack32.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack33.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack33.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack34.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack34.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack35.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack35.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack36.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack36.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack37.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack37.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack38.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack38.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack39.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack39.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack40.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack40.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack41.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack41.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack42.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack42.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack43.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack43.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack44.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack44.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack45.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack45.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack46.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack46.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack47.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack47.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack48.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack48.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack49.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack49.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack50.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack50.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack51.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack51.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack52.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack52.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack53.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack53.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack54.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack54.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack55.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack55.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack56.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack56.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack57.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack57.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack58.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack58.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack59.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack59.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack60.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack60.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack61.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack61.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xtrack62.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xtrack62.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xdither.msky130_fd_pr__pfet_01v8[ibd] @m.xdco.xdither.msky130_fd_pr__pfet_01v8[ibs] @m.xdco.xswitch0_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch0_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch1_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch1_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch1_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch1_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_2.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch2_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch2_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_2.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_4.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_6.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch3_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch3_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_2.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_4.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_6.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_8.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_10.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_12.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_14.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch4_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch4_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_2.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_4.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_6.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_8.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_10.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_12.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_14.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_16.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_16.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_17.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_17.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_18.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_18.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_19.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_19.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_20.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_20.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_21.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_21.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_22.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_22.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_23.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_23.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_24.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_24.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_25.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_25.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_26.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_26.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_27.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_27.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_28.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_28.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_29.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_29.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_30.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_30.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch5_31.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch5_31.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_0.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_0.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_1.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_1.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_2.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_2.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_3.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_3.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_4.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_4.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_5.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_5.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_6.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_6.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_7.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_7.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_8.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_8.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_9.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_9.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_10.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_10.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_11.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_11.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_12.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_12.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_13.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_13.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_14.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_14.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_15.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_15.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_16.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_16.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_17.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_17.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_18.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_18.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_19.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_19.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_20.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_20.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_21.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_21.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_22.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_22.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_23.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_23.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_24.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_24.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_25.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_25.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_26.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_26.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_27.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_27.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_28.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_28.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_29.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_29.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_30.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_30.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_31.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_31.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_32.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_32.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_33.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_33.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_34.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_34.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_35.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_35.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_36.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_36.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_37.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_37.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_38.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_38.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_39.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_39.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_40.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_40.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_41.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_41.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_42.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_42.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_43.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_43.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_44.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_44.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_45.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_45.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_46.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_46.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_47.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_47.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_48.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_48.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_49.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_49.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_50.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_50.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_51.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_51.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_52.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_52.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_53.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_53.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_54.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_54.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_55.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_55.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_56.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_56.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_57.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_57.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_58.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_58.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_59.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_59.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_60.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_60.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_61.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_61.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_62.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_62.msky130_fd_pr__nfet_01v8[ibs] @m.xdco.xswitch6_63.msky130_fd_pr__nfet_01v8[ibd] @m.xdco.xswitch6_63.msky130_fd_pr__nfet_01v8[ibs]
  let samples = -1
  let samples = length($current)
  if samples ne points
    let failures = failures + 1
    echo powerup bench: no current $current
  else
    let found = found + 1
    let peak = vecmax($current*ramping)
    if peak > forward
      let forward = peak
    end
    let quiet = vecmax(abs($current)*steady)
    if quiet > leakage
      let leakage = quiet
    end
  end
end
let vdda_end = v(vdda)[points-1]
let ring_swing = vecmax(v(xdco.ring1)*steady) - vecmin(v(xdco.ring1)*steady + 10*(1 - steady))
if ring_swing < 1
  let failures = failures + 1
  echo powerup bench: the ring does not run at the end of the ramp
end
echo powerup bench: $&found junction currents, vdda ends at $&vdda_end V
if failures = 0 & leakage > 0
  let ratio = forward/leakage
  echo junction_forward_a = $&forward
  echo junction_leakage_a = $&leakage
  echo junction_ratio = $&ratio
else
  echo powerup bench: $&failures checks failed and no figure is reported
end
.endc

.end
