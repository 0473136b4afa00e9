cp: preset hold with the pump active, preset taps and source resistance, calibration hold and step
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

* calibration step: a reference edge at tup (20 ns) with no feedback edge leaves up on from then. vctrl at
* 64, 96 and 128 reference periods of 500 MHz after it; the last two differences give the remaining tail
* of a single exponential. steps of 5 ps are kept: at 10 ps and above the kit inverters' parasitics ring
* under trap integration and the run stalls at the fast corner
alterparam idc=0
alterparam one=1
alterparam tpre=1u
alterparam tup=20n
alterparam vic=$m0
reset
tran 1p 278n 0 5p
meas tran vstart avg v(vctrl) from=15n to=19.9n
meas tran mstart avg v(vmid) from=15n to=19.9n
meas tran v64 find v(vctrl) at=148n
meas tran v96 find v(vctrl) at=212n
meas tran v128 find v(vctrl) at=276n
meas tran m128 find v(vmid) at=276n
meas tran ustep avg v(up) from=20.2n to=276n
let first = v96 - v64
let second = v128 - v96
let ratio = second/(first + 1e-12*(first eq 0))
let kept = ratio*(ratio gt 0)*(ratio lt 0.95) + 0.95*(ratio ge 0.95)
let tail = abs(second)*kept/(1 - kept) + abs(second)*(ratio le 0)
let cal_settle_pct = tail/abs(v128 - vstart)*100
let cal_step_mv = (v128 - vstart)*1e3
let cal_up_duty = ustep/v(vdd)[0]
let cal_vmid_shift_mv = (m128 - mstart)*1e3
print cal_settle_pct cal_step_mv cal_up_duty cal_vmid_shift_mv
.endc
