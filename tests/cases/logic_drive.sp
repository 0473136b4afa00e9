* control logic include on stand-in drivers: strap codes, warm release, lock on the modelled count clock
* run through tests/test_logic_drive.py, which puts the project root in place of $ROOT

.param vdd=0.7 wscale=1 band=6 trim=1
.param fref=437.5meg tedge=30p tref=1n

* stand-ins for the pll top and the kit inverters, which need the kit's models
vref ref 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vfb fb 0 pulse(0 {vdd} {tref+40p} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vsup vdd 0 pwl(0 0 1n {vdd})

.subckt INVx1_ASAP7_75t_L vss vdd a y
bdrive out vss v=v(vdd,vss)/(1+exp(40*(v(a,vss)-v(vdd,vss)/2)))
rout out y 2k
.ends
.subckt INVx2_ASAP7_75t_L vss vdd a y
bdrive out vss v=v(vdd,vss)/(1+exp(40*(v(a,vss)-v(vdd,vss)/2)))
rout out y 1k
.ends

* block inputs
cband0 band0 0 1f
cband1 band1 0 1f
cband2 band2 0 1f
ctrim0 trim0 0 1f
ctrim1 trim1 0 1f
ctrim2 trim2 0 1f
cpreset preset 0 20f
csel0 sel0 0 1f
csel1 sel1 0 1f
cen en 0 2f
ccal cal 0 1f
chold_ref hold_ref 0 1f
chold_fb hold_fb 0 1f

.include ../../benches/lock/logic.sp
.include ../../benches/lock/cnt_model.sp

.control
tran 50p 5u
let band_value = (4*v(band2) + 2*v(band1) + v(band0))/0.7
let trim_value = (4*v(trim2) + 2*v(trim1) + v(trim0))/0.7
let sel_value = (2*v(sel1) + v(sel0))/0.7
let preset_value = v(preset)/0.7
let en_value = v(en)/0.7
let lock_value = v(lock)/0.7
let lol_value = v(lol)/0.7
let fail_value = v(search_fail)/0.7
let holds_value = (v(cal) + v(hold_ref) + v(hold_fb))/0.7
meas tran supply_ramp find v(band1) at=0.5n
meas tran band_reset find band_value at=4n
meas tran trim_reset find trim_value at=4n
meas tran sel_reset find sel_value at=4n
meas tran preset_reset find preset_value at=4n
meas tran en_reset find en_value at=4n
meas tran preset_high max preset_value from=1.2n to=10n
meas tran en_low min en_value from=1.2n to=10n
meas tran band_run find band_value at=10n
meas tran trim_run find trim_value at=10n
meas tran preset_run find preset_value at=10n
meas tran en_run find en_value at=10n
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran cnt_period trig v(cnt) val=0.35 rise=10 targ v(cnt) val=0.35 rise=11
meas tran band_end find band_value at=4.99u
meas tran trim_end find trim_value at=4.99u
meas tran lock_end find lock_value at=4.99u
meas tran lol_end find lol_value at=4.99u
meas tran fail_end find fail_value at=4.99u
meas tran holds_high max holds_value from=1.2n to=4.99u
rusage totcputime
echo logic drive done
.endc
.end
