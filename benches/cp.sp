cp: preset hold with the pump active, settling onto the taps, preset source resistance
.include cp/fixture.sp
.tran 1p 360n 0 2p

.control

* preset rises at 2 ns with vctrl at 0.30 V and the 0.46 V tap selected; from 200 ns the feedback
* runs 10 % slow, then from 280 ns 10 % fast. the kit cells' parasitics need steps of 2 ps or less
tran 1p 360n 0 2p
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
tran 1p 250n 0 2p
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
.endc
