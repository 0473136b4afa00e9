cp: preset hold with the pump active, preset taps and source resistance, calibration hold
.include cp/fixture.sp
.tran 1p 54n 0 2p

.control

* taps with preset high. both pump currents go to the dummy node then, so no clock is needed
alterparam pon=1
alterparam s0=1
alterparam s1=0
reset
op
let v0 = v(vctrl)
set v0 = "$&v0"
alterparam idc=10u
reset
op
let rout = (v(vctrl) - $v0)/10u
set rout = "$&rout"
alterparam idc=0
alterparam s0=0
reset
op
let vlow = v(vctrl)
set vlow = "$&vlow"
alterparam s1=1
reset
op
let vdc = v(vctrl)
set vdc = "$&vdc"

* hold at the 0.46 V tap, starting there. feedback aligned to 6 ns, 10 % slow to 30 ns, then 10 %
* fast, so each window holds 1.05 cycles of phase slip and passes every phase. the kit cells' parasitics
* need steps of 2 ps or less
alterparam vic=$vdc
reset
tran 1p 54n 0 2p
meas tran vtap avg v(vctrl) from=2n to=6n
meas tran smax max v(vctrl) from=6n to=30n
meas tran smin min v(vctrl) from=6n to=30n
meas tran fmax max v(vctrl) from=30n to=54n
meas tran fmin min v(vctrl) from=30n to=54n
meas tran nup avg v(up) from=6n to=30n
meas tran ndn avg v(dn) from=30n to=54n
let shift_slow_mv = max(smax - vtap, vtap - smin)*1e3
let shift_fast_mv = max(fmax - vtap, vtap - fmin)*1e3
let preset_shift_mv = max(shift_slow_mv, shift_fast_mv)
let up_duty = nup/v(vdd)[0]
let dn_duty = ndn/v(vdd)[0]
let tap_start_mv = ($vdc - vtap)*1e3
print preset_shift_mv shift_slow_mv shift_fast_mv up_duty dn_duty tap_start_mv
let tap_low_mv = $vlow*1e3
let tap_mid_mv = $v0*1e3
let tap_high_mv = $vdc*1e3
let preset_rout_ohm = $rout
print tap_low_mv tap_mid_mv tap_high_mv preset_rout_ohm

* calibration hold: vmid alone at the middle tap, vctrl free on r1, phase detector idle, preset low until
* tpre. the test current
* flows through r1 into vmid, so the shift of vmid gives the hold's source resistance
alterparam pon=0
alterparam cal=1
alterparam s0=1
alterparam s1=0
alterparam rf=1e12
alterparam ena=0
alterparam seq=0
alterparam vic=$v0
reset
op
let m0 = v(vmid)
set m0 = "$&m0"
let u0 = v(up) + v(dn)
set u0 = "$&u0"
alterparam idc=10u
reset
op
let cal_ohm = (v(vmid) - $m0)/10u
let cal_state_v = abs(v(up) + v(dn) - $u0)
print cal_ohm cal_state_v

.endc
