* Sigma-delta modulator testbench

.include spice/package.spice

* supply through the package pins
vsup vdd_pin 0 {vdd}
xpkgv vdd_pin vddd package
xpkgg 0 vssd package
xdecap vddd vssd decap

* drive CKD through the flyback output impedance with 40 ps edges
.param fckd=250e6
.param per={1/fckd}
vck ckd_src vssd pulse(0 {vdd} 200p 40p 40p {0.5*per-40p} {per})
rck ckd_src ckd 100

* step the word from 1 to 3 to 7 every 72 cycles, mid-way through a low phase
vf0 f0_src vssd {vdd}
vf1 f1_src vssd pwl(0 0 {200p+71.75*per} 0 {200p+71.75*per+100p} {vdd})
vf2 f2_src vssd pwl(0 0 {200p+143.75*per} 0 {200p+143.75*per+100p} {vdd})
rf0 f0_src f0 200
rf1 f1_src f1 200
rf2 f2_src f2 200

xdut ckd f0 f1 f2 d vddd vssd sdm

* dither switch gate and 100 um of route
cld d vssd 15f

.control
set num_threads=1
set sdm_ok = 0
set sdm_fast_ok = 0
set d_mean_f1 = -1
set d_mean_f3 = -1
set d_mean_f7 = -1
save v(d) v(vdd_pin) vsup#branch

* run at 250 MHz and again at 300 MHz
foreach freq 250e6 300e6

  * Set the clock and word steps with alter rather than alterparam, which reloads the whole deck.
  let period = 1/$freq
  let high = 0.5*period - 40p
  let supply = @vsup[dc]
  let step1 = 200p + 71.75*period
  let step1_end = step1 + 100p
  let step2 = 200p + 143.75*period
  let step2_end = step2 + 100p
  alter @vck[pulse] = [ 0 $&supply 200p 40p 40p $&high $&period ]
  alter @vf1[pwl] = [ 0 0 $&step1 0 $&step1_end $&supply ]
  alter @vf2[pwl] = [ 0 0 $&step2 0 $&step2_end $&supply ]

  let tstop = 217*period
  echo "sdm: transient at $freq Hz"
  tran 10p $&tstop 0 40p
  linearize v(d) v(vdd_pin) vsup#branch
  let period = 1/$freq
  let half = 0.5*v(vdd_pin)[0]
  let good = 1
  let segment_power = 0
  let measured = 1

  * check 64 cycles of each word, 8 cycles after it is registered
  let segment = 0
  foreach word 1 3 7
    let first = 72*segment + 8
    let ones = 0
    let window = 0
    let k = first
    while k < first + 64
      let index = floor((220p + (k + 0.5)*period)/10p + 0.5)
      let level = v(d)[index]
      if level > 1.6*half
        let ones = ones + 1
        let window = window + 1
      else
        if level > 0.4*half
          let good = 0
          echo "sdm: d at $&level V in cycle $&k"
        end
      end

      * every group of 8 cycles must hold exactly the word
      if k - first - 8*floor((k - first)/8) = 7
        if window <> $word
          let good = 0
          echo "sdm: $&window ones in 8 cycles for word $word"
        end
        let window = 0
      end
      let k = k + 1
    end
    let mean = ones/64
    if mean <> $word/8
      let good = 0
    end

    if $freq = 250e6
      set d_mean_f$word = "$&mean"
      let window_start = 220p + first*period
      let window_end = 220p + (first + 64)*period
      let supply_current = 1
      meas tran supply_current avg vsup#branch from=$&window_start to=$&window_end
      if supply_current < 0
        let segment_power = max(segment_power, -supply_current*2*half*1000)
      else
        let measured = 0
      end
    end
    let segment = segment + 1
  end

  if $freq = 250e6
    set sdm_ok = "$&good"
    if measured = 1
      set power_mw = "$&segment_power"
    end
  else
    set sdm_fast_ok = "$&good"
  end
end

echo "d_mean_f1 = $d_mean_f1"
echo "d_mean_f3 = $d_mean_f3"
echo "d_mean_f7 = $d_mean_f7"
echo "sdm_ok = $sdm_ok"
echo "sdm_fast_ok = $sdm_fast_ok"
if $?power_mw
  echo "power_mw = $power_mw"
end
.endc
