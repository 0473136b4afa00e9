buf: duty, swing, skew, power and input capacitance, driven by the ring and by kit inverters at the band ends
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vddh vddh 0 {vdd}
vddl vddl 0 {vdd}
vdl vdl 0 {vdd}

* band 3 of the ring at the middle and the top of the control window
vreg vreg 0 0.40
vregh vregh 0 0.50
vb1 b1 0 {vdd}
xring vreg b1 b1 0 ring 0 ring
xringh vregh b1 b1 0 ringh 0 ring
cwr ring 0 {1f*wscale}
cwrh ringh 0 {1f*wscale}
vprobe ring in 0
xdut in clkp clkn clkdiv vdd 0 buf
xduth ringh clkph clknh clkdivh vddh 0 buf

* band ends from kit inverters: 6 GHz on 0.50 V and 2.5 GHz on 0.30 V
vrf vrf 0 0.50
vpf pf 0 pulse(0 0.50 0 20p 20p {0.5/6g-20p} {1/6g})
xinvf 0 vrf pf inf INVx2_ASAP7_75t_L
cwf inf 0 {1f*wscale}
xdutf inf clkpf clknf clkdivf vddf 0 buf
vrl vrl 0 0.30
vpl pl 0 pulse(0 0.30 0 20p 20p {0.5/2.5g-20p} {1/2.5g})
xinvl 0 vrl pl inl INVx2_ASAP7_75t_L
cwl inl 0 {1f*wscale}
xdutl inl clkpl clknl clkdivl vddl 0 buf

* loads: 10 fF outputs and the first divider, on its own supply
clp clkp 0 10f
cln clkn 0 10f
cwp clkp 0 {1f*wscale}
cwn clkn 0 {1f*wscale}
cwd clkdiv 0 {1f*wscale}
xdiv clkdiv d2 d2b vdl 0 div2
clpf clkpf 0 10f
clnf clknf 0 10f
cwpf clkpf 0 {1f*wscale}
cwnf clknf 0 {1f*wscale}
cwdf clkdivf 0 {1f*wscale}
xdivf clkdivf d2f d2bf vdl 0 div2
clph clkph 0 10f
clnh clknh 0 10f
cwph clkph 0 {1f*wscale}
cwnh clknh 0 {1f*wscale}
cwdh clkdivh 0 {1f*wscale}
xdivh clkdivh d2h d2bh vdl 0 div2
clpl clkpl 0 10f
clnl clknl 0 10f
cwpl clkpl 0 {1f*wscale}
cwnl clknl 0 {1f*wscale}
cwdl clkdivl 0 {1f*wscale}
xdivl clkdivl d2l d2bl vdl 0 div2

.ic v(ring)=0 v(ringh)=0
.tran 1p 30n uic

.control
run
set cases = ( mid high low fast )
set sfx = ( "" h l f )
set supplies = ( vdd vddh vddl vddf )
set inputs = ( ring ringh inl inf )
let vs = v(vdd)[length(time) - 1]
let vh = vs/2
let c = 0
foreach case $cases
  let c = c + 1
  set ci = "$&c"
  set p = clkp$sfx[$ci]
  set n = clkn$sfx[$ci]
  set d = clkdiv$sfx[$ci]
  set sup = $supplies[$ci]

  * duty over four periods at vdd/2, after the input bias has settled
  meas tran t0 when v($p)=vh rise=1 td=24n
  meas tran t1 when v($p)=vh rise=5 td=24n
  meas tran u0 when v($n)=vh rise=1 td=24n
  meas tran u1 when v($n)=vh rise=5 td=24n
  set t0 = "$&t0"
  set t1 = "$&t1"
  set u0 = "$&u0"
  let f_ghz = 4/(t1 - t0)/1e9
  let hip = 0
  let hin = 0
  foreach k 1 2 3 4
    meas tran rp when v($p)=vh rise=$k td=24n
    meas tran fp when v($p)=vh fall=$k td=$t0
    meas tran rn when v($n)=vh rise=$k td=24n
    meas tran fn when v($n)=vh fall=$k td=$u0
    let hip = hip + fp - rp
    let hin = hin + fn - rn
  end
  let dp = hip/(t1 - t0)
  let dn = hin/(u1 - u0)
  meas tran php max v($p) from=$t0 to=$t1
  meas tran plp min v($p) from=$t0 to=$t1
  meas tran phn max v($n) from=$t0 to=$t1
  meas tran pln min v($n) from=$t0 to=$t1
  meas tran phd max v($d) from=$t0 to=$t1
  meas tran pld min v($d) from=$t0 to=$t1
  let psup = -v($sup)*i($sup)
  meas tran pavg avg psup from=$t0 to=$t1

  * crossing skew: clkp rise to clkn fall and clkp fall to clkn rise
  let tq = t0 - (t1 - t0)/32
  set tq = "$&tq"
  meas tran sr trig v($p) val=vh rise=1 td=$tq targ v($n) val=vh fall=1 td=$tq
  meas tran sf trig v($p) val=vh fall=1 td=$tq targ v($n) val=vh rise=1 td=$tq

  * duty of the source itself, at its own mean
  set src = $inputs[$ci]
  meas tran smean avg v($src) from=$t0 to=$t1
  let hs = v($src) gt smean
  meas tran ds avg hs from=$t0 to=$t1

  let sra = abs(sr)
  let sfa = abs(sf)

  let {$case}_f_ghz = f_ghz
  let {$case}_duty_p_pct = 100*dp
  let {$case}_duty_n_pct = 100*dn
  let {$case}_swing_p_pct = 100*(php - plp)/vs
  let {$case}_swing_n_pct = 100*(phn - pln)/vs
  let {$case}_swing_div_pct = 100*(phd - pld)/vs
  let {$case}_cross_skew_ps = 1e12*(sra*(sra ge sfa) + sfa*(sfa gt sra))
  let {$case}_power_uw = 1e6*pavg
  let {$case}_in_duty_pct = 100*ds
end

* input capacitance behind the ring, least squares fit of i = c dv/dt
let slope = deriv(v(ring))
let qi = i(vprobe)*slope
let qq = slope*slope
meas tran aqi avg qi from=25n to=30n
meas tran aqq avg qq from=25n to=30n

let f_ghz = mid_f_ghz
let duty_p_pct = mid_duty_p_pct
let duty_n_pct = mid_duty_n_pct
let swing_p_pct = mid_swing_p_pct
let swing_n_pct = mid_swing_n_pct
let swing_div_pct = mid_swing_div_pct
let cross_skew_ps = mid_cross_skew_ps
let power_uw = mid_power_uw
let cin_ff = 1e15*aqi/aqq
print f_ghz
print duty_p_pct
print duty_n_pct
print swing_p_pct
print swing_n_pct
print swing_div_pct
print cross_skew_ps
print power_uw
print cin_ff
let in_duty_pct = mid_in_duty_pct
print in_duty_pct

* worst of the two outputs at the nominal input
let swing_min_pct = swing_p_pct*(swing_p_pct le swing_n_pct) + swing_n_pct*(swing_n_pct lt swing_p_pct)
let dep = abs(duty_p_pct - 50)
let den = abs(duty_n_pct - 50)
let duty_error_pct = dep*(dep ge den) + den*(den gt dep)
print swing_min_pct
print duty_error_pct
foreach case high low fast
  print {$case}_f_ghz
  print {$case}_duty_p_pct
  print {$case}_duty_n_pct
  print {$case}_swing_p_pct
  print {$case}_swing_n_pct
  print {$case}_cross_skew_ps
  print {$case}_power_uw
  print {$case}_in_duty_pct
end
.endc
.end
