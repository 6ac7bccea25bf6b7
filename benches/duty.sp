DCO and output buffer duty cycle
.include spice/package.spice
.include spice/route.spice

* feed the supplies through the package
vsupply supply 0 {vdd}
xpackage_vdd supply vdda package
xpackage_vss 0 vss package
xdecap vdda vss decap

* drive the controls through 1 kOhm like a kit buffer
vcoarse drive_c 0 0
rcoarse0 drive_c c0 1k
rcoarse1 drive_c c1 1k
rcoarse2 drive_c c2 1k
rcoarse3 drive_c c3 1k
rcoarse4 drive_c c4 1k
rcoarse5 drive_c c5 1k
rcoarse6 drive_c c6 1k

vtrack drive_t 0 0
rtrack0 drive_t t0 1k
rtrack1 drive_t t1 1k
rtrack2 drive_t t2 1k
rtrack3 drive_t t3 1k
rtrack4 drive_t t4 1k
rtrack5 drive_t t5 1k
rtrack6 drive_t t6 1k
rtrack7 drive_t t7 1k
rtrack8 drive_t t8 1k
rtrack9 drive_t t9 1k
rtrack10 drive_t t10 1k
rtrack11 drive_t t11 1k
rtrack12 drive_t t12 1k
rtrack13 drive_t t13 1k
rtrack14 drive_t t14 1k
rtrack15 drive_t t15 1k
rtrack16 drive_t t16 1k
rtrack17 drive_t t17 1k
rtrack18 drive_t t18 1k
rtrack19 drive_t t19 1k
rtrack20 drive_t t20 1k
rtrack21 drive_t t21 1k
rtrack22 drive_t t22 1k
rtrack23 drive_t t23 1k
rtrack24 drive_t t24 1k
rtrack25 drive_t t25 1k
rtrack26 drive_t t26 1k
rtrack27 drive_t t27 1k
rtrack28 drive_t t28 1k
rtrack29 drive_t t29 1k
rtrack30 drive_t t30 1k
rtrack31 drive_t t31 1k
rtrack32 drive_t t32 1k
rtrack33 drive_t t33 1k
rtrack34 drive_t t34 1k
rtrack35 drive_t t35 1k
rtrack36 drive_t t36 1k
rtrack37 drive_t t37 1k
rtrack38 drive_t t38 1k
rtrack39 drive_t t39 1k
rtrack40 drive_t t40 1k
rtrack41 drive_t t41 1k
rtrack42 drive_t t42 1k
rtrack43 drive_t t43 1k
rtrack44 drive_t t44 1k
rtrack45 drive_t t45 1k
rtrack46 drive_t t46 1k
rtrack47 drive_t t47 1k
rtrack48 drive_t t48 1k
rtrack49 drive_t t49 1k
rtrack50 drive_t t50 1k
rtrack51 drive_t t51 1k
rtrack52 drive_t t52 1k
rtrack53 drive_t t53 1k
rtrack54 drive_t t54 1k
rtrack55 drive_t t55 1k
rtrack56 drive_t t56 1k
rtrack57 drive_t t57 1k
rtrack58 drive_t t58 1k
rtrack59 drive_t t59 1k
rtrack60 drive_t t60 1k
rtrack61 drive_t t61 1k
rtrack62 drive_t t62 1k

* hold the dither unit low
rdither 0 d 1k

* routes from the logic and the modulator
xroute_c0 c0 vss route_c
xroute_c1 c1 vss route_c
xroute_c2 c2 vss route_c
xroute_c3 c3 vss route_c
xroute_c4 c4 vss route_c
xroute_c5 c5 vss route_c
xroute_c6 c6 vss route_c
xroute_t0 t0 vss route_t
xroute_t1 t1 vss route_t
xroute_t2 t2 vss route_t
xroute_t3 t3 vss route_t
xroute_t4 t4 vss route_t
xroute_t5 t5 vss route_t
xroute_t6 t6 vss route_t
xroute_t7 t7 vss route_t
xroute_t8 t8 vss route_t
xroute_t9 t9 vss route_t
xroute_t10 t10 vss route_t
xroute_t11 t11 vss route_t
xroute_t12 t12 vss route_t
xroute_t13 t13 vss route_t
xroute_t14 t14 vss route_t
xroute_t15 t15 vss route_t
xroute_t16 t16 vss route_t
xroute_t17 t17 vss route_t
xroute_t18 t18 vss route_t
xroute_t19 t19 vss route_t
xroute_t20 t20 vss route_t
xroute_t21 t21 vss route_t
xroute_t22 t22 vss route_t
xroute_t23 t23 vss route_t
xroute_t24 t24 vss route_t
xroute_t25 t25 vss route_t
xroute_t26 t26 vss route_t
xroute_t27 t27 vss route_t
xroute_t28 t28 vss route_t
xroute_t29 t29 vss route_t
xroute_t30 t30 vss route_t
xroute_t31 t31 vss route_t
xroute_t32 t32 vss route_t
xroute_t33 t33 vss route_t
xroute_t34 t34 vss route_t
xroute_t35 t35 vss route_t
xroute_t36 t36 vss route_t
xroute_t37 t37 vss route_t
xroute_t38 t38 vss route_t
xroute_t39 t39 vss route_t
xroute_t40 t40 vss route_t
xroute_t41 t41 vss route_t
xroute_t42 t42 vss route_t
xroute_t43 t43 vss route_t
xroute_t44 t44 vss route_t
xroute_t45 t45 vss route_t
xroute_t46 t46 vss route_t
xroute_t47 t47 vss route_t
xroute_t48 t48 vss route_t
xroute_t49 t49 vss route_t
xroute_t50 t50 vss route_t
xroute_t51 t51 vss route_t
xroute_t52 t52 vss route_t
xroute_t53 t53 vss route_t
xroute_t54 t54 vss route_t
xroute_t55 t55 vss route_t
xroute_t56 t56 vss route_t
xroute_t57 t57 vss route_t
xroute_t58 t58 vss route_t
xroute_t59 t59 vss route_t
xroute_t60 t60 vss route_t
xroute_t61 t61 vss route_t
xroute_t62 t62 vss route_t
xroute_d d vss route_d

xdco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda vss dco

* drive the 200 fF output load
xoutbuf ckv clk_out vdda vss outbuf
cpad clk_out vss 200f

* ckv route and the clock inputs of the TDC, counter, retimer and divider
xroute_ckv ckv vss route_ckv
cinputs ckv vss 15f

* Hold one ring node low in the operating point so that every transient starts oscillating at once.
.ic v(xdco.ring1)=0

.control
set num_threads=1
option noinit noopiter
save v(clk_out)

let vsup = @vsupply[dc]
let half = vsup/2
let failures = 0
let worst = 50
let period = 1n

* estimate the top frequency
* The run pauses at 6 ns and resumes to 9 ns only when rise 5 is not in yet. At 1.0 GHz,
* the least top frequency that the range row allows, rise 5 comes about 4.5 ns after the start.
stop when time > 6n
tran 10p 9n 0 10p
let span = -1
meas tran span TRIG v(clk_out) VAL=$&half RISE=2 TARG v(clk_out) VAL=$&half RISE=5
if span < 0
  delete all
  resume
  meas tran span TRIG v(clk_out) VAL=$&half RISE=2 TARG v(clk_out) VAL=$&half RISE=5
end
delete all
if span > 0
  let period = span/3
else
  let failures = failures + 1
end
destroy all

* run coarse 0 at tracking 0, then coarse 127 at tracking 63
* The bottom run is sized for a period up to 5 times the top one.
* Each run pauses once rise 9 is normally in, after 9.2 top periods or 36 at the bottom, and resumes only when rise 9 is missing or within two steps of the pause.
let setting = 0
while setting < 2
  alter vcoarse dc = vsup*setting
  alter vtrack dc = vsup*setting
  let estimate = period*(1 + 4*setting)
  let tstep = estimate/100
  let tstop = 10.5*estimate
  let pause = period*(9.2 + 26.8*setting)
  stop when time > $&pause
  tran $&tstep $&tstop 0 $&tstep
  let last = -1
  meas tran last WHEN v(clk_out)=$&half RISE=9
  if last < 0 | last > pause - 2*tstep
    delete all
    resume
  end
  delete all

  * average the high time over six cycles from rise 3
  let total = -1
  meas tran total TRIG v(clk_out) VAL=$&half RISE=3 TARG v(clk_out) VAL=$&half RISE=9
  let high = 0
  let edge = 3
  while edge < 9
    let rising = -1
    let falling = -1
    meas tran rising WHEN v(clk_out)=$&half RISE=$&edge
    meas tran falling WHEN v(clk_out)=$&half FALL=1 TD=$&rising
    if rising > 0 & falling > rising
      let high = high + falling - rising
    else
      let failures = failures + 1
    end
    let edge = edge + 1
  end

  * keep the duty cycle farther from 50%
  if total > 0
    let duty = 100*high/total
    let frequency = 6/total/1e9
    if abs(duty - 50) > abs(worst - 50)
      let worst = duty
    end
    echo duty bench: setting $&setting at $&frequency GHz gives $&duty percent
  else
    let failures = failures + 1
    echo duty bench: no output at setting $&setting
  end
  destroy all
  let setting = setting + 1
end

if failures = 0
  echo duty_pct = $&worst
else
  echo duty bench: $&failures measurements failed and no figure is reported
end
.endc

.end
