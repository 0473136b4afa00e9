cp: preset hold with the pump active, settling onto the taps, pump currents
.param fref=437.5meg t1=200n t2=280n
.param ena=1 seq=1 tpre=2n pon=0 vic=0.30 rf=1e12 vf=0.40 idc=0
.param b0=0 b1=0 b2=1 s0=0 s1=1
vdd vdd 0 {vdd}

* clocks: fb equal to ref, then 10 % slow from t1, then 10 % fast from t2
vrefp refp 0 pulse({vdd} 0 {1/fref-10p} 20p 20p {0.5/fref-20p} {1/fref})
bref refs 0 v = {ena}*v(refp) + (1-{ena})*({seq}*v(seqr) + (1-{seq})*{vdd})
bfb fbs 0 v = {ena}*{vdd}*(0.5 - 0.5*tanh(20*sin(6.2831853*{fref}*(time < {t1} ? time : (time < {t2} ? {t1} + 0.9*(time-{t1}) : {t1} + 0.9*({t2}-{t1}) + 1.1*(time-{t2})))))) + (1-{ena})*({seq}*v(seqf) + (1-{seq})*{vdd})

* single edges for the current runs (inverted): both, then ref alone, then fb alone
vseqr seqr 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.5n 0 1.52n {vdd} 2.5n {vdd} 2.52n 0 6.5n 0 6.52n {vdd} 10.5n {vdd} 10.52n 0)
vseqf seqf 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.5n 0 1.52n {vdd} 5.5n {vdd} 5.52n 0 6.5n 0 6.52n {vdd} 7.5n {vdd} 7.52n 0)
xir 0 vdd refs ref INVx2_ASAP7_75t_L
xif 0 vdd fbs fb INVx2_ASAP7_75t_L

* control inputs
vpres pres 0 pwl(0 {vdd*(1-pon)} {tpre} {vdd*(1-pon)} {tpre+100p} 0)
xip 0 vdd pres preset INVx2_ASAP7_75t_L
vb0 trim0 0 {b0*vdd}
vb1 trim1 0 {b1*vdd}
vb2 trim2 0 {b2*vdd}
vs0 sel0 0 {s0*vdd}
vs1 sel1 0 {s1*vdd}

* bias
xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4

xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf

* vctrl forced only for the current runs; test current for the preset source resistance
rforce vctrl vfrc {rf}
vforce vfrc 0 {vf}
itst 0 vctrl {idc}

cw1 ref 0 {1f*wscale}
cw2 fb 0 {1f*wscale}
cw3 up 0 {1f*wscale}
cw4 upb 0 {1f*wscale}
cw5 dn 0 {1f*wscale}
cw6 dnb 0 {1f*wscale}
cw7 vctrl 0 {1f*wscale}
cw8 vmid 0 {1f*wscale}
cw9 ibias 0 {1f*wscale}
cw10 preset 0 {1f*wscale}

.ic v(vctrl)={vic} v(vmid)={vic}
.tran 1p 360n 0 4p

.control

* preset rises at 2 ns with vctrl at 0.30 V and the 0.46 V tap selected; from 200 ns the feedback
* runs 10 % slow, then from 280 ns 10 % fast. the kit cells' parasitics need steps of 4 ps or less
tran 1p 360n 0 4p
meas tran vtap avg v(vctrl) from=180n to=200n
meas tran vend avg v(vctrl) from=350n to=360n
meas tran smax max v(vctrl) from=200n to=280n
meas tran smin min v(vctrl) from=200n to=280n
meas tran fmax max v(vctrl) from=280n to=360n
meas tran fmin min v(vctrl) from=280n to=360n
meas tran nup avg v(up) from=200n to=280n
meas tran ndn avg v(dn) from=280n to=360n
let shift_slow_mv = max(smax - vtap, vtap - smin)*1e3
let shift_fast_mv = max(fmax - vtap, vtap - fmin)*1e3
let preset_shift_mv = max(shift_slow_mv, shift_fast_mv)
let tap_high_mv = vtap*1e3
let up_duty = nup/v(vdd)[0]
let dn_duty = ndn/v(vdd)[0]
let late = abs(v(vctrl) - vend) gt 0.003
let tlate = time*late*(time lt 200n)
let settle_up_ns = (vecmax(tlate) - 2n)*1e9
wrdata dr3_vctrl.txt v(vctrl) v(vmid)
print preset_shift_mv shift_slow_mv shift_fast_mv tap_high_mv up_duty dn_duty settle_up_ns

* from 0.50 V onto the 0.34 V tap, clocks aligned
alterparam t1=1
alterparam t2=2
alterparam vic=0.50
alterparam s1=0
reset
tran 1p 250n 0 4p
meas tran vlow avg v(vctrl) from=230n to=250n
let late = abs(v(vctrl) - vlow) gt 0.003
let tlate = time*late
let settle_down_ns = (vecmax(tlate) - 2n)*1e9
let tap_low_mv = vlow*1e3
print settle_down_ns tap_low_mv

* source resistance of the preset drive at the 0.40 V tap
alterparam pon=1
alterparam s0=1
alterparam vic=0.40
reset
op
let v0 = v(vctrl)
set v0 = "$&v0"
alterparam idc=10u
reset
op
let preset_rout_ohm = (v(vctrl) - $v0)/10u
let tap_mid_mv = $v0*1e3
print preset_rout_ohm tap_mid_mv

* pump currents, preset low, vctrl forced; up from 2.5 ns, down from 7.5 ns
alterparam idc=0
alterparam pon=0
alterparam ena=0
alterparam tpre=1
alterparam rf=1m
alterparam vf=0.3
alterparam vic=0.3
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_v30 = iu*1e6
let id_v30 = -id*1e6
set iu_v30 = "$&iu_v30"
set id_v30 = "$&id_v30"
alterparam vf=0.35
alterparam vic=0.35
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_v35 = iu*1e6
let id_v35 = -id*1e6
set iu_v35 = "$&iu_v35"
set id_v35 = "$&id_v35"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_v40 = iu*1e6
let id_v40 = -id*1e6
set iu_v40 = "$&iu_v40"
set id_v40 = "$&id_v40"
alterparam vf=0.45
alterparam vic=0.45
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_v45 = iu*1e6
let id_v45 = -id*1e6
set iu_v45 = "$&iu_v45"
set id_v45 = "$&id_v45"
alterparam vf=0.5
alterparam vic=0.5
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_v50 = iu*1e6
let id_v50 = -id*1e6
set iu_v50 = "$&iu_v50"
set id_v50 = "$&id_v50"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=0
alterparam b1=0
alterparam b2=0
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c0 = iu*1e6
let id_c0 = -id*1e6
set iu_c0 = "$&iu_c0"
set id_c0 = "$&id_c0"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=1
alterparam b1=0
alterparam b2=0
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c1 = iu*1e6
let id_c1 = -id*1e6
set iu_c1 = "$&iu_c1"
set id_c1 = "$&id_c1"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=0
alterparam b1=1
alterparam b2=0
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c2 = iu*1e6
let id_c2 = -id*1e6
set iu_c2 = "$&iu_c2"
set id_c2 = "$&id_c2"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=1
alterparam b1=1
alterparam b2=0
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c3 = iu*1e6
let id_c3 = -id*1e6
set iu_c3 = "$&iu_c3"
set id_c3 = "$&id_c3"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=1
alterparam b1=0
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c5 = iu*1e6
let id_c5 = -id*1e6
set iu_c5 = "$&iu_c5"
set id_c5 = "$&id_c5"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=0
alterparam b1=1
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c6 = iu*1e6
let id_c6 = -id*1e6
set iu_c6 = "$&iu_c6"
set id_c6 = "$&id_c6"
alterparam vf=0.4
alterparam vic=0.4
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
tran 1p 11n 0 4p
meas tran iu avg i(vforce) from=4n to=5.4n
meas tran id avg i(vforce) from=9n to=10.4n
let iu_c7 = iu*1e6
let id_c7 = -id*1e6
set iu_c7 = "$&iu_c7"
set id_c7 = "$&id_c7"

let i_up_ua = $iu_v40
let i_dn_ua = $id_v40
let mm30 = abs($iu_v30 - $id_v30)/(0.5*($iu_v30 + $id_v30))*100
let mm35 = abs($iu_v35 - $id_v35)/(0.5*($iu_v35 + $id_v35))*100
let mm40 = abs($iu_v40 - $id_v40)/(0.5*($iu_v40 + $id_v40))*100
let mm45 = abs($iu_v45 - $id_v45)/(0.5*($iu_v45 + $id_v45))*100
let mm50 = abs($iu_v50 - $id_v50)/(0.5*($iu_v50 + $id_v50))*100
let mismatch_pct = max(max(max(mm30, mm35), max(mm40, mm45)), mm50)
let i_code0_ua = 0.5*($iu_c0 + $id_c0)
let i_code1_ua = 0.5*($iu_c1 + $id_c1)
let i_code2_ua = 0.5*($iu_c2 + $id_c2)
let i_code3_ua = 0.5*($iu_c3 + $id_c3)
let i_code4_ua = 0.5*($iu_v40 + $id_v40)
let i_code5_ua = 0.5*($iu_c5 + $id_c5)
let i_code6_ua = 0.5*($iu_c6 + $id_c6)
let i_code7_ua = 0.5*($iu_c7 + $id_c7)
print i_up_ua i_dn_ua mismatch_pct mm30 mm35 mm40 mm45 mm50
print i_code0_ua i_code1_ua i_code2_ua i_code3_ua i_code4_ua i_code5_ua i_code6_ua i_code7_ua
.endc
.end
