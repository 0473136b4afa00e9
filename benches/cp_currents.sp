cp_currents: pump current at each code over the control window, up and down mismatch
.param vf=0.40 b0=0 b1=0 b2=1
vdd vdd 0 {vdd}

* switch inputs through kit inverters, up from 0.2 to 0.5 ns and dn from 0.6 ns. each current settles
* within 0.1 ns of its switch, and its mean is read over the next 0.2 ns. the phase detector is left
* out because its reset loop gives the operating point a metastable solution
vu us 0 pwl(0 0 0.2n 0 0.22n {vdd} 0.5n {vdd} 0.52n 0)
vub usb 0 pwl(0 {vdd} 0.2n {vdd} 0.22n 0 0.5n 0 0.52n {vdd})
vd ds 0 pwl(0 0 0.6n 0 0.62n {vdd})
vdb dsb 0 pwl(0 {vdd} 0.6n {vdd} 0.62n 0)
xiu1 0 vdd us u1 INVx2_ASAP7_75t_L
xiu2 0 vdd u1 up INVx2_ASAP7_75t_L
xiu3 0 vdd usb u2 INVx2_ASAP7_75t_L
xiu4 0 vdd u2 upb INVx2_ASAP7_75t_L
xid1 0 vdd ds d1 INVx2_ASAP7_75t_L
xid2 0 vdd d1 dn INVx2_ASAP7_75t_L
xid3 0 vdd dsb d2 INVx2_ASAP7_75t_L
xid4 0 vdd d2 dnb INVx2_ASAP7_75t_L

* preset low, middle tap
vps pres 0 {vdd}
xip 0 vdd pres preset INVx2_ASAP7_75t_L
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vs0 sel0 0 {vdd}
vs1 sel1 0 0

* bias
xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4

xcp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset 0 sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf

* vctrl held by vforce, which reads the pump current
rforce vctrl vfrc 1m
vforce vfrc 0 {vf}

cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}
cw5 preset 0 {1f*wscale}
cw6 ibias 0 {1f*wscale}
cw7 vctrl 0 {1f*wscale}
cw8 vmid 0 {1f*wscale}
.tran 1p 0.9n 0 2p

.control

* pump currents at 0.30 to 0.50 V, then every code at 0.40 V
alterparam vf=0.3
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_v30 = iu*1e6
let id_v30 = -id*1e6
set iu_v30 = "$&iu_v30"
set id_v30 = "$&id_v30"
alterparam vf=0.35
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_v35 = iu*1e6
let id_v35 = -id*1e6
set iu_v35 = "$&iu_v35"
set id_v35 = "$&id_v35"
alterparam vf=0.4
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_v40 = iu*1e6
let id_v40 = -id*1e6
set iu_v40 = "$&iu_v40"
set id_v40 = "$&id_v40"
alterparam vf=0.45
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_v45 = iu*1e6
let id_v45 = -id*1e6
set iu_v45 = "$&iu_v45"
set id_v45 = "$&id_v45"
alterparam vf=0.5
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_v50 = iu*1e6
let id_v50 = -id*1e6
set iu_v50 = "$&iu_v50"
set id_v50 = "$&id_v50"
alterparam vf=0.4
alterparam b0=0
alterparam b1=0
alterparam b2=0
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c0 = iu*1e6
let id_c0 = -id*1e6
set iu_c0 = "$&iu_c0"
set id_c0 = "$&id_c0"
alterparam vf=0.4
alterparam b0=1
alterparam b1=0
alterparam b2=0
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c1 = iu*1e6
let id_c1 = -id*1e6
set iu_c1 = "$&iu_c1"
set id_c1 = "$&id_c1"
alterparam vf=0.4
alterparam b0=0
alterparam b1=1
alterparam b2=0
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c2 = iu*1e6
let id_c2 = -id*1e6
set iu_c2 = "$&iu_c2"
set id_c2 = "$&id_c2"
alterparam vf=0.4
alterparam b0=1
alterparam b1=1
alterparam b2=0
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c3 = iu*1e6
let id_c3 = -id*1e6
set iu_c3 = "$&iu_c3"
set id_c3 = "$&id_c3"
alterparam vf=0.4
alterparam b0=1
alterparam b1=0
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c5 = iu*1e6
let id_c5 = -id*1e6
set iu_c5 = "$&iu_c5"
set id_c5 = "$&id_c5"
alterparam vf=0.4
alterparam b0=0
alterparam b1=1
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
let iu_c6 = iu*1e6
let id_c6 = -id*1e6
set iu_c6 = "$&iu_c6"
set id_c6 = "$&id_c6"
alterparam vf=0.4
alterparam b0=1
alterparam b1=1
alterparam b2=1
reset
tran 1p 0.9n 0 2p
meas tran iu avg i(vforce) from=0.3n to=0.48n
meas tran id avg i(vforce) from=0.7n to=0.9n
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

* code span and the smallest and largest step between adjacent codes
let code_span = i_code7_ua/i_code0_ua
let r1 = i_code1_ua/i_code0_ua
let r2 = i_code2_ua/i_code1_ua
let r3 = i_code3_ua/i_code2_ua
let r4 = i_code4_ua/i_code3_ua
let r5 = i_code5_ua/i_code4_ua
let r6 = i_code6_ua/i_code5_ua
let r7 = i_code7_ua/i_code6_ua
let step_min = min(min(min(r1, r2), min(r3, r4)), min(min(r5, r6), r7))
let step_max = max(max(max(r1, r2), max(r3, r4)), max(max(r5, r6), r7))
print code_span step_min step_max
.endc
.end
