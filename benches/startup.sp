DCO start-up in either supply order
.include spice/package.spice
.include spice/route.spice

* ramp each domain through its pins
* The control block sets the order: the first supply ramps over 0 to 20 ns and the second over 80 to 100 ns.
vanalog supply_analog 0 pwl(0 0 20n {vdd} 1 {vdd})
vdigital supply_digital 0 pwl(0 0 80n 0 100n {vdd} 1 {vdd})
xpackage_vdda supply_analog vdda package
xpackage_vssa 0 vssa package
xpackage_vddd supply_digital vddd package
xpackage_vssd 0 vssd package
xdecap_analog vdda vssa decap
xdecap_digital vddd vssd decap

* hold the logic's reset code on its outputs
* Each output is tied to its rail through 500 Ohm, about a kit output's drive, so the code reads 0 while
* vddd is down and coarse 64, tracking 32 and d low once it is up.
rlogic_c0 vssd c0 500
rlogic_c1 vssd c1 500
rlogic_c2 vssd c2 500
rlogic_c3 vssd c3 500
rlogic_c4 vssd c4 500
rlogic_c5 vssd c5 500
rlogic_c6 vddd c6 500
rlogic_t0 vddd t0 500
rlogic_t1 vddd t1 500
rlogic_t2 vddd t2 500
rlogic_t3 vddd t3 500
rlogic_t4 vddd t4 500
rlogic_t5 vddd t5 500
rlogic_t6 vddd t6 500
rlogic_t7 vddd t7 500
rlogic_t8 vddd t8 500
rlogic_t9 vddd t9 500
rlogic_t10 vddd t10 500
rlogic_t11 vddd t11 500
rlogic_t12 vddd t12 500
rlogic_t13 vddd t13 500
rlogic_t14 vddd t14 500
rlogic_t15 vddd t15 500
rlogic_t16 vddd t16 500
rlogic_t17 vddd t17 500
rlogic_t18 vddd t18 500
rlogic_t19 vddd t19 500
rlogic_t20 vddd t20 500
rlogic_t21 vddd t21 500
rlogic_t22 vddd t22 500
rlogic_t23 vddd t23 500
rlogic_t24 vddd t24 500
rlogic_t25 vddd t25 500
rlogic_t26 vddd t26 500
rlogic_t27 vddd t27 500
rlogic_t28 vddd t28 500
rlogic_t29 vddd t29 500
rlogic_t30 vddd t30 500
rlogic_t31 vddd t31 500
rlogic_t32 vssd t32 500
rlogic_t33 vssd t33 500
rlogic_t34 vssd t34 500
rlogic_t35 vssd t35 500
rlogic_t36 vssd t36 500
rlogic_t37 vssd t37 500
rlogic_t38 vssd t38 500
rlogic_t39 vssd t39 500
rlogic_t40 vssd t40 500
rlogic_t41 vssd t41 500
rlogic_t42 vssd t42 500
rlogic_t43 vssd t43 500
rlogic_t44 vssd t44 500
rlogic_t45 vssd t45 500
rlogic_t46 vssd t46 500
rlogic_t47 vssd t47 500
rlogic_t48 vssd t48 500
rlogic_t49 vssd t49 500
rlogic_t50 vssd t50 500
rlogic_t51 vssd t51 500
rlogic_t52 vssd t52 500
rlogic_t53 vssd t53 500
rlogic_t54 vssd t54 500
rlogic_t55 vssd t55 500
rlogic_t56 vssd t56 500
rlogic_t57 vssd t57 500
rlogic_t58 vssd t58 500
rlogic_t59 vssd t59 500
rlogic_t60 vssd t60 500
rlogic_t61 vssd t61 500
rlogic_t62 vssd t62 500
rlogic_d vssd d 500

* routes from the logic and the modulator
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

xdco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda vssa dco

* output buffer into its pad
xoutbuf ckv clk_out vdda vssa outbuf
cpad clk_out vssa 200f

* ckv route and the clock inputs of the TDC, counter, retimer and divider
xroute_ckv ckv vssa route_ckv
cinputs ckv vssa 15f

* read the supply level
vlevel level 0 dc {vdd}
.control
set num_threads=1
option noopiter
save v(ckv) v(vdda) v(vddd) v(xdco.gate0) v(xdco.gate1) v(xdco.gate2) v(xdco.gate3) v(xdco.gate4) v(xdco.gate5) v(xdco.gate6)

* declare what must outlive each transient's plot
* Three 20 ns windows are judged: the analog-first run just before vddd starts, where the code
* reads 0, and the end of each run, where it reads the logic's 64.
let vsup = @vlevel[dc]
let window = 20n
let tstop = 180n
let early = 80n
let fewest = 1e6
let errors = 0
let failures = 0
let order = 0
let reading = 0
let expected = 0
let until = 0
let rises = 0
let code = 0
let wrong = 0
let bit = 0
let index = 0
let first = 0
let started = 0
let points = 0
let now = 0

while order < 2

  * set the order of the ramps
  if order = 0
    alter vanalog pwl = [ 0 0 20n $&vsup 1 $&vsup ]
    alter vdigital pwl = [ 0 0 80n 0 100n $&vsup 1 $&vsup ]
    let started = 18n
  else
    alter vdigital pwl = [ 0 0 20n $&vsup 1 $&vsup ]
    alter vanalog pwl = [ 0 0 80n 0 100n $&vsup 1 $&vsup ]
    let started = 98n
  end
  destroy all
  tran 20p $&tstop 0 20p

  * stop on a transient that did not reach its end
  let points = length(time)
  let now = time[points-1]
  if now lt tstop*0.999
    let failures = failures + 1
    echo startup bench: order $&order stopped at $&now s
  end
  let lower = v(ckv)[0,points-2]
  let upper = v(ckv)[1,points-1]

  * time the first full-swing ckv rise after vdda is up
  let risen = (lower le 0.8*vsup)*(upper gt 0.8*vsup)*(time[1,points-1] gt started)
  let first = vecmin(time[1,points-1] + 1*(1 - risen)) - started
  if first lt tstop
    echo startup bench: order $&order, first ckv rise $&first s after vdda reached 0.9 of the supply
  else
    echo startup bench: order $&order, no full-swing ckv rise after vdda came up
  end

  let reading = 0
  while reading < 2
    if reading = 0
      let until = early
      let expected = 0
    else
      let until = now
      let expected = 64
    end
    if order = 0 | reading = 1

      * count full-swing ckv rises in the window
      let inside = (time[0,points-2] ge (until - window))*(time[0,points-2] lt until)
      let low_rises = floor(mean((lower le 0.2*vsup)*(upper gt 0.2*vsup)*inside)*(points - 1) + 0.5)
      let high_rises = floor(mean((lower le 0.8*vsup)*(upper gt 0.8*vsup)*inside)*(points - 1) + 0.5)
      let rises = low_rises
      if high_rises lt rises
        let rises = high_rises
      end
      if rises lt fewest
        let fewest = rises
      end

      * read the code at the bank's switch gates at the window's end
      let index = floor(mean(time le until)*points + 0.5) - 1
      let code = (v(xdco.gate0)[index] gt vsup/2) + 2*(v(xdco.gate1)[index] gt vsup/2) + 4*(v(xdco.gate2)[index] gt vsup/2)
      let code = code + 8*(v(xdco.gate3)[index] gt vsup/2) + 16*(v(xdco.gate4)[index] gt vsup/2)
      let code = code + 32*(v(xdco.gate5)[index] gt vsup/2) + 64*(v(xdco.gate6)[index] gt vsup/2)
      let wrong = 0
      let bit = 0
      while bit < 7
        if floor(code/2^bit) - 2*floor(code/2^(bit + 1)) ne floor(expected/2^bit) - 2*floor(expected/2^(bit + 1))
          let wrong = wrong + 1
        end
        let bit = bit + 1
      end
      let errors = errors + wrong
      echo startup bench: order $&order, $&rises ckv rises in the 20 ns to $&until s, bank code $&code against $&expected
    end
    let reading = reading + 1
  end
  let order = order + 1
end

if failures = 0
  echo startup_rises = $&fewest
  echo startup_code_errors = $&errors
else
  echo startup bench: $&failures transients failed and no figure is reported
end
.endc

.end
