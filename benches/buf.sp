buf: duty, swing, skew, power and input capacitance, driven by band 3 of the ring
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* band 3 of the ring at the middle of the control window
vreg vreg 0 0.40
vb1 b1 0 {vdd}
xring vreg b1 b1 0 ring 0 ring
cwr ring 0 {1f*wscale}
vprobe ring in 0
xdut in clkp clkn clkdiv vdd 0 buf

* loads: 10 fF outputs and the first divider, on its own supply
clp clkp 0 10f
cln clkn 0 10f
cwp clkp 0 {1f*wscale}
cwn clkn 0 {1f*wscale}
cwd clkdiv 0 {1f*wscale}
xdiv clkdiv d2 d2b vdl 0 div2

* slicer input started near its settled bias
* it settles through 300 kohm on 20 fF (8.6 ns at the slow corner), too slowly to start from zero.
* it starts 0.19 V, the mean of the running ring, below vdd/2 while the ring node starts at zero.
.ic v(ring)=0 v(xdut.a)={vdd/2 - 0.19}
.tran 1p 15n uic

.control
run
let vs = v(vdd)[length(time) - 1]
let vh = vs/2

* duty over four periods at vdd/2, after the input bias has settled
meas tran t0 when v(clkp)=vh rise=1 td=12n
meas tran t1 when v(clkp)=vh rise=5 td=12n
meas tran u0 when v(clkn)=vh rise=1 td=12n
meas tran u1 when v(clkn)=vh rise=5 td=12n
set t0 = "$&t0"
set t1 = "$&t1"
set u0 = "$&u0"
let f_ghz = 4/(t1 - t0)/1e9
let hip = 0
let hin = 0
foreach k 1 2 3 4
  meas tran rp when v(clkp)=vh rise=$k td=12n
  meas tran fp when v(clkp)=vh fall=$k td=$t0
  meas tran rn when v(clkn)=vh rise=$k td=12n
  meas tran fn when v(clkn)=vh fall=$k td=$u0
  let hip = hip + fp - rp
  let hin = hin + fn - rn
end
let dp = hip/(t1 - t0)
let dn = hin/(u1 - u0)
meas tran php max v(clkp) from=$t0 to=$t1
meas tran plp min v(clkp) from=$t0 to=$t1
meas tran phn max v(clkn) from=$t0 to=$t1
meas tran pln min v(clkn) from=$t0 to=$t1
meas tran phd max v(clkdiv) from=$t0 to=$t1
meas tran pld min v(clkdiv) from=$t0 to=$t1
let psup = -v(vdd)*i(vdd)
meas tran pavg avg psup from=$t0 to=$t1

* crossing skew: clkp rise to clkn fall and clkp fall to clkn rise
let tq = t0 - (t1 - t0)/32
set tq = "$&tq"
meas tran sr trig v(clkp) val=vh rise=1 td=$tq targ v(clkn) val=vh fall=1 td=$tq
meas tran sf trig v(clkp) val=vh fall=1 td=$tq targ v(clkn) val=vh rise=1 td=$tq

* duty of the source itself, at its own mean
meas tran smean avg v(ring) from=$t0 to=$t1
let hs = v(ring) gt smean
meas tran ds avg hs from=$t0 to=$t1

* input capacitance behind the ring, least squares fit of i = c dv/dt
let slope = deriv(v(ring))
let qi = i(vprobe)*slope
let qq = slope*slope
meas tran aqi avg qi from=$t0 to=$t1
meas tran aqq avg qq from=$t0 to=$t1

let sra = abs(sr)
let sfa = abs(sf)
let duty_p_pct = 100*dp
let duty_n_pct = 100*dn
let swing_p_pct = 100*(php - plp)/vs
let swing_n_pct = 100*(phn - pln)/vs
let swing_div_pct = 100*(phd - pld)/vs
let cross_skew_ps = 1e12*(sra*(sra ge sfa) + sfa*(sfa gt sra))
let power_uw = 1e6*pavg
let cin_ff = 1e15*aqi/aqq
let in_duty_pct = 100*ds
print f_ghz
print duty_p_pct
print duty_n_pct
print swing_p_pct
print swing_n_pct
print swing_div_pct
print cross_skew_ps
print power_uw
print cin_ff
print in_duty_pct

* worst of the two outputs
let swing_min_pct = swing_p_pct*(swing_p_pct le swing_n_pct) + swing_n_pct*(swing_n_pct lt swing_p_pct)
let dep = abs(duty_p_pct - 50)
let den = abs(duty_n_pct - 50)
let duty_error_pct = dep*(dep ge den) + den*(den gt dep)
print swing_min_pct
print duty_error_pct
.endc
.end
