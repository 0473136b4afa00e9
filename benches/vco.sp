vco tuning curves, band gains and supply pushing of the regulated ring

.param vc=0.40 supply=1 sweep=1 code=0 trel=2n
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* supplies and control
vsup vdd 0 {vdd*supply}
ven en 0 {vdd*supply}
vctl vctrl 0 {vc}

* blocks
xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xldo vctrl vreg en ibias_ldo vdd 0 ldo
xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf

* loads
nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2    $ bias diodes as in the consumers
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
cl_clkp clkp 0 10f
cl_clkn clkn 0 10f
cl_clkdiv clkdiv 0 3f

* wires between blocks
cw_icp ibias_cp 0 {1f*wscale}
cw_iamp ibias_amp 0 {1f*wscale}
cw_ildo ibias_ldo 0 {1f*wscale}
cw_vctrl vctrl 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}
cw_ring ring_out 0 {1f*wscale}
cw_band0 band0 0 {1f*wscale}
cw_band1 band1 0 {1f*wscale}
cw_band2 band2 0 {1f*wscale}
cw_clkp clkp 0 {1f*wscale}
cw_clkn clkn 0 {1f*wscale}
cw_clkdiv clkdiv 0 {1f*wscale}

* band counter
* the code steps every 2 ring cycles, so every band is measured after the same number of
* its own cycles whatever the corner; with sweep=0 the set and reset inputs hold the code
* instead. it counts falling edges, because a capacitor switched in just after a rising
* edge pulls the node back across the threshold, and the reset is released on a counted
* edge so that band 0 also gets two whole periods
vone one_a 0 1
vnone none_a 0 0
varm arm_a 0 pwl(0 {sweep} {trel} {sweep} {trel+10p} 0)
vhrst0 hrst0_a 0 {(1-sweep)*(1-bit0)}
vhrst1 hrst1_a 0 {(1-sweep)*(1-bit1)}
vhrst2 hrst2_a 0 {(1-sweep)*(1-bit2)}
vset0 set0_a 0 {(1-sweep)*bit0}
vset1 set1_a 0 {(1-sweep)*bit1}
vset2 set2_a 0 {(1-sweep)*bit2}
actl [one_a none_a arm_a hrst0_a hrst1_a hrst2_a set0_a set1_a set2_a] [one none arm hrst0 hrst1 hrst2 set0 set1 set2] adc_ctl
aclk [ring_out] [clk] adc_ring
ainv clk clkb inv
async arm clkb none none rst rstb sync
aor0 [rst hrst0] rst0 or2
aor1 [rst hrst1] rst1 or2
aor2 [rst hrst2] rst2 or2
atff0 one clkb none rst count qcount tff
atff1 one qcount set0 rst0 c0 qc0 tff
atff2 one qc0 set1 rst1 c1 qc1 tff
atff3 one qc1 set2 rst2 c2 qc2 tff
atff4 one qc2 none rst wrap qwrap tff
aband [c0 c1 c2] [band0 band1 band2] dac_band
aarm [rst] [armed] dac_arm
adone [wrap] [done] dac_done
.model adc_ctl adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model adc_ring adc_bridge(in_low={vc/2-1m} in_high={vc/2+1m} rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model sync d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic={sweep} rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model tff d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model dac_band dac_bridge(out_low=0 out_high={vdd*supply} out_undef=0 t_rise=20p t_fall=20p)
.model dac_arm dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1p t_fall=1p)
.model dac_done dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)

* run length
* every run ends on a stop, either the counter wrapping or this elapsed time in ns passing
* its cap, because a run that ends at its stop time or at a fixed-time stop can fail there
* with a time step too small
belapsed elapsed 0 v=time*1e9

* a 1 tohm shunt on every node, under 1 pa, because klu finds the operating point singular at the slow
* corner at -40 c without it
.options klu rshunt=1e12
.tran 2p 60n

* start from the operating point with one node held low, so the ring starts at once
.ic v(ring_out)=0

.control
* results: frequency of band b at control point m sits at index 5*b+m, -1 where the
* run ended before the band did (the ring is too slow near 0.30 V when cold); such
* points are not printed
setplot const
let freq = vector(40)*0 - 1
let pfreq = vector(2)*0 - 1

* tuning: every band at each control voltage, fastest band first. steps of up to 4 ps move every
* tuning point by under 1 % from 2 ps and the lowest and highest frequency by under 0.3 %; the pushing
* runs below keep 2 ps for their small difference
set mi = 0
foreach mv 300 380 400 420 500
  let vcv = $mv/1000
  alterparam vc = $&vcv
  alterparam sweep = 1
  reset
  delete all
  stop when v(done) gt 0.9
  if $mv < 340
    stop when v(elapsed) gt 16
  else
    stop when v(elapsed) gt 40
  end
  tran 2p 60n 0 4p
  let vth = vcv/2
  let bandhalf = v(vdd)[0]/2
  let last = length(time)-1

  * bands finished before the run ended: all of them once the counter wrapped, else those
  * below the code it was on, so that no measure below runs past the data
  let finished = 8
  if v(done)[last] < 0.5
    let finished = (v(band0)[last] gt bandhalf) + 2*(v(band1)[last] gt bandhalf) + 4*(v(band2)[last] gt bandhalf)
  end
  foreach b 0 1 2 3 4 5 6 7
    if $b < finished
      if $b = 0
        meas tran tband when v(armed)=0.5 fall=1
      else
        let nsw = floor(($b+1)/2)
        if $b % 2 = 1
          meas tran tband when v(band0)=$&bandhalf rise=$&nsw
        else
          meas tran tband when v(band0)=$&bandhalf fall=$&nsw
        end
      end
      meas tran trise1 when v(ring_out)=$&vth rise=1 td=$&tband
      meas tran trise2 when v(ring_out)=$&vth rise=2 td=$&tband
      let k = 5*$b+$mi
      let const.freq[k] = 1/(trise2-trise1)/1e9
    end
  end
  let next = $mi+1
  set mi = $&next
end

* figures from the tuning points
let flow = 1e3
let fhigh = 0
let k = 0
foreach b 0 1 2 3 4 5 6 7
  foreach mv 300 380 400 420 500
    let x = const.freq[k]
    if x > 0
      echo "f_b{$b}_{$mv}mv_ghz = $&x"
      if x < flow
        let flow = x
      end
      if x > fhigh
        let fhigh = x
      end
    end
    let k = k+1
  end
end
if fhigh > 0
  echo "f_low_ghz = $&flow"
  echo "f_high_ghz = $&fhigh"
end
let x = const.freq[4]
if x > 0
  echo "f_b0_500mv_ghz = $&x"
end

* gain at 0.40 V from the points at 0.38 and 0.42 V
foreach b 0 1 2 3 4 5 6 7
  let fa = const.freq[5*$b+1]
  let fb = const.freq[5*$b+3]
  if (fa > 0) & (fb > 0)
    let kvco = (fb-fa)/0.04
    echo "kvco_b{$b}_ghz_per_v = $&kvco"
  end
end

* overlap: each band spans f(0.30 V) to f(0.50 V) clipped to 3.0 to 4.0 GHz; two adjacent
* bands that both reach into that range overlap by the length common to their clipped
* spans, as a share of the shorter one (negative for a gap). a band whose 0.30 V point
* was not reached starts at its lowest reached point, which can only shorten its span
let ovl = 1e3
let pairs = 0
foreach b 0 1 2 3 4 5 6
  let loa = -1
  let lob = -1
  foreach m 4 3 2 1 0
    let x = const.freq[5*$b+$m]
    if x > 0
      let loa = x
    end
    let x = const.freq[5*$b+5+$m]
    if x > 0
      let lob = x
    end
  end
  let hia = const.freq[5*$b+4]
  let hib = const.freq[5*$b+9]
  if (hia > 0) & (hib > 0) & (loa > 0) & (lob > 0)
    if hia > 4
      let hia = 4
    end
    if hib > 4
      let hib = 4
    end
    if loa < 3
      let loa = 3
    end
    if lob < 3
      let lob = 3
    end
    if (hia > loa) & (hib > lob)
      let top = hia
      if hib < top
        let top = hib
      end
      let bottom = loa
      if lob > bottom
        let bottom = lob
      end
      let span = hia-loa
      if hib-lob < span
        let span = hib-lob
      end
      let share = 100*(top-bottom)/span
      let pairs = pairs+1
      if share < ovl
        let ovl = share
      end
    end
  end
end
if pairs > 0
  echo "overlap_pct = $&ovl"
end

* pushing: the band nearest 3.5 GHz at 0.40 V held, supply 5 % low and high, magnitude
* of the slope printed
let pband = -1
let best = 1e3
foreach b 0 1 2 3 4 5 6 7
  let x = const.freq[5*$b+2]
  if (x > 0) & (abs(x-3.5) < best)
    let best = abs(x-3.5)
    let pband = $b
  end
end
if pband >= 0
  set pb = $&pband
  let kp = 5*pband+2
  let hold = 3+10/const.freq[kp]
  set tpush = $&hold
  set j = 0
  foreach scale 0.95 1.05
    alterparam vc = 0.40
    alterparam sweep = 0
    alterparam code = $pb
    alterparam supply = $scale
    reset
    delete all
    stop when v(elapsed) gt $tpush
    tran 2p 60n
    meas tran trise1 when v(ring_out)=0.2 rise=1 td=3n
    meas tran trise2 when v(ring_out)=0.2 rise=9 td=3n
    let const.pfreq[$j] = 8/(trise2-trise1)/1e9
    set j = 1
  end
  let flo = const.pfreq[0]
  let fhi = const.pfreq[1]
  let push = abs(100*(fhi-flo)/((fhi+flo)/2)/10)
  echo "pushing_pct_per_pct = $&push"
end
.endc
.end
