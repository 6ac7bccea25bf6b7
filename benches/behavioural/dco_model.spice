* Behavioural DCO

.subckt dco_model c0 c1 c2 c3 c4 c5 c6 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 d ckv phase offset vdda vss
+ fnom=1e9 fmid=1e9 kcoarse=5e6 ktrack=0.5e6 cpreset=64 tmid=32 phase0=0

* coarse code and tracking units from the logic levels
bcode code 0 v = (v(c0,vss) + 2*v(c1,vss) + 4*v(c2,vss) + 8*v(c3,vss) + 16*v(c4,vss) + 32*v(c5,vss) + 64*v(c6,vss)) / v(vdda,vss)
btrack track 0 v = (v(t0,vss)
+ + v(t1,vss) + v(t2,vss) + v(t3,vss) + v(t4,vss) + v(t5,vss) + v(t6,vss) + v(t7,vss) + v(t8,vss)
+ + v(t9,vss) + v(t10,vss) + v(t11,vss) + v(t12,vss) + v(t13,vss) + v(t14,vss) + v(t15,vss) + v(t16,vss)
+ + v(t17,vss) + v(t18,vss) + v(t19,vss) + v(t20,vss) + v(t21,vss) + v(t22,vss) + v(t23,vss) + v(t24,vss)
+ + v(t25,vss) + v(t26,vss) + v(t27,vss) + v(t28,vss) + v(t29,vss) + v(t30,vss) + v(t31,vss) + v(t32,vss)
+ + v(t33,vss) + v(t34,vss) + v(t35,vss) + v(t36,vss) + v(t37,vss) + v(t38,vss) + v(t39,vss) + v(t40,vss)
+ + v(t41,vss) + v(t42,vss) + v(t43,vss) + v(t44,vss) + v(t45,vss) + v(t46,vss) + v(t47,vss) + v(t48,vss)
+ + v(t49,vss) + v(t50,vss) + v(t51,vss) + v(t52,vss) + v(t53,vss) + v(t54,vss) + v(t55,vss) + v(t56,vss)
+ + v(t57,vss) + v(t58,vss) + v(t59,vss) + v(t60,vss) + v(t61,vss) + v(t62,vss) + v(d,vss)
+ ) / v(vdda,vss)

* frequency offset from fnom, in MHz
boffset offset 0 v = (fmid - fnom - kcoarse * (v(code) - cpreset) - ktrack * (v(track) - tmid)) / 1e6

* phase against the ideal clock, in cycles
* Hold the integrator input at zero in the operating point, which has no time to integrate over.
bintegrate 0 excess i = time > 0 ? v(offset) * 1e-3 : 0
cintegrate excess 0 1n
rintegrate excess 0 1e12
bphase phase 0 v = v(excess) + phase0

* sine at the output phase, squared up by kit inverters
bwave wave vss v = 0.5 * v(vdda,vss) * (1 + tanh(4 * sin(2 * pi * (v(phase) + fnom * time))))
xshape wave vss vss vdda vdda middle sky130_fd_sc_hd__inv_1
xdrive middle vss vss vdda vdda ckv sky130_fd_sc_hd__inv_4
.ends dco_model
