DCO frequency against coarse and tracking code
.include spice/package.spice
.include spice/dco_load.spice

* feed the supplies through the package
vsupply supply 0 {vdd}
xpackage_vdd supply vdda package
xpackage_vss 0 vss package
xdecap vdda vss decap

* meter each block's supply current
vmeter_dco vdda vdda_dco 0
vmeter_outbuf vdda vdda_outbuf 0

* drive the coarse controls through 1 kOhm like a kit buffer
vcoarse0 drive_c0 0 0
rcoarse0 drive_c0 c0 1k
vcoarse1 drive_c1 0 0
rcoarse1 drive_c1 c1 1k
vcoarse2 drive_c2 0 0
rcoarse2 drive_c2 c2 1k
vcoarse3 drive_c3 0 0
rcoarse3 drive_c3 c3 1k
vcoarse4 drive_c4 0 0
rcoarse4 drive_c4 c4 1k
vcoarse5 drive_c5 0 0
rcoarse5 drive_c5 c5 1k
vcoarse6 drive_c6 0 0
rcoarse6 drive_c6 c6 1k

* switch all 63 tracking units together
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

xdco c0 c1 c2 c3 c4 c5 c6
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ d ckv vdda_dco vss dco

* load ckv as the top level does, the output buffer on its own meter
xload ckv clk_out vdda_outbuf vss dco_load

* Hold one ring node low in the operating point so that every transient starts oscillating at once.
.ic v(xdco.ring1)=0

.control
set num_threads=1
option noinit
save v(ckv) vmeter_dco#branch vmeter_outbuf#branch

let vsup = @vsupply[dc]
let half = vsup/2
let codes = 128
let fzero = vector(codes)
let ffull = vector(codes)
let power_dco = vector(codes)
let power_outbuf = vector(codes)
let failures = 0
let period = 1n
let ratio_code = 1.02
let ratio_track = 1.06

* find the top frequency roughly
* The run pauses at 4 ns and resumes to 6 ns only when rise 5 is not in yet.
stop when time > 4n
tran 10p 6n 0 10p
let span = -1
meas tran span TRIG v(ckv) VAL=$&half RISE=2 TARG v(ckv) VAL=$&half RISE=5
if span < 0
  delete all
  resume
  meas tran span TRIG v(ckv) VAL=$&half RISE=2 TARG v(ckv) VAL=$&half RISE=5
end
delete all
if span > 0
  let period = span/3
else
  let failures = failures + 1
end
destroy all

* run every coarse code at tracking 0 and 63
* Each run lasts up to 9 predicted periods, and rises 2 to 6 are timed.
let code = 0
while code < codes
  alter vcoarse0 dc = vsup*(code - 2*floor(code/2))
  alter vcoarse1 dc = vsup*(floor(code/2) - 2*floor(code/4))
  alter vcoarse2 dc = vsup*(floor(code/4) - 2*floor(code/8))
  alter vcoarse3 dc = vsup*(floor(code/8) - 2*floor(code/16))
  alter vcoarse4 dc = vsup*(floor(code/16) - 2*floor(code/32))
  alter vcoarse5 dc = vsup*(floor(code/32) - 2*floor(code/64))
  alter vcoarse6 dc = vsup*floor(code/64)
  let track = 0
  while track < 2
    alter vtrack dc = vsup*track
    let estimate = period*ratio_code
    if track = 1
      let estimate = period*ratio_track
    end
    let tstep = estimate/50
    let tstop = 9*estimate
    let pause = 5.6*estimate

    * pause after rise 6
    * Pausing leaves every point before the pause exactly as a full run has it. The run resumes only when rise 6 is missing or within two steps of the pause.
    stop when time > $&pause
    tran $&tstep $&tstop 0 $&tstep
    let last = -1
    meas tran last WHEN v(ckv)=$&half RISE=6
    if last < 0 | last > pause - 2*tstep
      delete all
      resume
      let last = -1
      meas tran last WHEN v(ckv)=$&half RISE=6
    end
    delete all

    * time four periods
    let first = -1
    meas tran first WHEN v(ckv)=$&half RISE=2
    if first > 0 & last > first
      let frequency = 4/(last - first)
      if track = 0
        meas tran current_dco AVG vmeter_dco#branch FROM=$&first TO=$&last
        meas tran current_outbuf AVG vmeter_outbuf#branch FROM=$&first TO=$&last
        let power_dco[code] = vsup*current_dco*1e3
        let power_outbuf[code] = vsup*current_outbuf*1e3
        let fzero[code] = frequency
        if code > 0
          let ratio_code = fzero[code - 1]/frequency
        end
        let period = 1/frequency
      else
        let ffull[code] = frequency
        let ratio_track = fzero[code]/frequency
      end
    else
      let failures = failures + 1
      echo dco bench: no oscillation at coarse $&code tracking $&track
    end
    destroy all
    let track = track + 1
  end
  if code % 16 = 15
    let fghz = ffull[code]/1e9
    echo dco bench: coarse codes to $&code done at $&fghz GHz
  end
  let code = code + 1
end

* compare adjacent codes
* The tracking span at each code is set against the larger of its two coarse steps.
let worst_overlap = 1e9
let worst_span = 1e9
let nearest = 1e12
let unit = 0
let power_dco_mw = 0
let power_outbuf_mw = 0
let code = 0
while code < codes - 1
  let step = fzero[code] - fzero[code + 1]
  let overlap = 100*(fzero[code + 1] - ffull[code])/step
  if overlap < worst_overlap
    let worst_overlap = overlap
  end
  let larger = step
  if code > 0
    let previous = fzero[code - 1] - fzero[code]
    if previous > larger
      let larger = previous
    end
  end
  let span = (fzero[code] - ffull[code])/larger
  if span < worst_span
    let worst_span = span
  end
  let offset = abs((fzero[code] + ffull[code])/2 - 1e9)
  if offset < nearest
    let nearest = offset
    let unit = (fzero[code] - ffull[code])/63/1e6
    let unit_code = code
  end
  let stepmhz = step/1e6
  set index = "$&code"
  echo coarse_step_{$index}_mhz = $&stepmhz
  let code = code + 1
end

* take the power at the tracking-0 point nearest 1.0 GHz
let nearest = 1e12
let code = 0
while code < codes
  let offset = abs(fzero[code] - 1e9)
  if offset < nearest
    let nearest = offset
    let power_code = code
    let power_dco_mw = power_dco[code]
    let power_outbuf_mw = power_outbuf[code]
    let power_ghz = fzero[code]/1e9
  end
  let code = code + 1
end

* report only when every point oscillated
if failures = 0
  let f_low_ghz = ffull[codes - 1]/1e9
  let f_high_ghz = fzero[0]/1e9
  echo f_low_ghz = $&f_low_ghz
  echo f_high_ghz = $&f_high_ghz
  echo overlap_pct = $&worst_overlap
  echo track_span_steps = $&worst_span
  echo dco bench: tracking unit taken at coarse $&unit_code
  echo unit_mhz = $&unit
  echo dco bench: power taken at coarse $&power_code and $&power_ghz GHz
  echo dco_power_mw = $&power_dco_mw
  echo outbuf_power_mw = $&power_outbuf_mw
else
  echo dco bench: $&failures operating points failed and no figures are reported
end
.endc

.end
