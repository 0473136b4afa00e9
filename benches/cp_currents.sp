cp_currents: pump current at each code over the control window, up and down mismatch
.include cp/fixture.sp
.tran 1p 11n 0 2p

.control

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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
tran 1p 11n 0 2p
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
