iref: bias currents into diode loads, start-up from en, output compliance
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 2n 20p 20p 1 2)
xdut cp amp ldo en vdd 0 iref

* consumer diodes, each through a current probe
vmcp cp cpd 0
vmamp amp ampd 0
vmldo ldo ldod 0
nmlcp cpd cpd 0 0 nmos_lvt l=40n nfin=4
nmlamp ampd ampd 0 0 nmos_lvt l=40n nfin=4
nmlldo ldod ldod 0 0 nmos_lvt l=40n nfin=4
cwcp cp 0 {1f*wscale}
cwamp amp 0 {1f*wscale}
cwldo ldo 0 {1f*wscale}

* second copy: en tied to a supply that ramps up in 100 ns
vddr vddr 0 pwl(0 0 100n {vdd})
xramp cpr ampr ldor vddr vddr 0 iref
vmcpr cpr cpdr 0
nmlcpr cpdr cpdr 0 0 nmos_lvt l=40n nfin=4
nmlampr ampr ampr 0 0 nmos_lvt l=40n nfin=4
nmlldor ldor ldor 0 0 nmos_lvt l=40n nfin=4

.tran 5p 12n

.control
* start-up and currents
* the core settles within 2 ns of en, so the currents are read 10 ns after it
run
meas tran icp find i(vmcp) at=11.9n
meas tran iamp find i(vmamp) at=11.9n
meas tran ildo find i(vmldo) at=11.9n
meas tran ioff find i(vmcp) at=1.9n
meas tran vdiode find v(cp) at=11.9n
let psup = -v(vdd)*i(vdd)
meas tran pavg avg psup from=10n to=11.9n
let i90 = 0.9*icp
meas tran t90 when i(vmcp)=i90 rise=1
let i_cp_ua = icp*1e6
let i_amp_ua = iamp*1e6
let i_ldo_ua = ildo*1e6
let off_na = ioff*1e9
let vdiode_mv = vdiode*1e3
let startup_ns = t90*1e9 - 2
let power_uw = pavg*1e6
print i_cp_ua
print i_amp_ua
print i_ldo_ua
print off_na
print vdiode_mv
print startup_ns
print power_uw

* compliance: shift the amp output to 0.25 V and 0.40 V
let vlow = 0.25 - vdiode
let vhigh = 0.40 - vdiode
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set inom = "$&iamp"
alter vmamp dc = $vhigh
tran 5p 12n
meas tran ihigh find i(vmamp) at=11.9n
set ihigh = "$&ihigh"

* supply ramp, with the low compliance point on the first copy
* the first copy starts again here, and a step much above 20 ps loses it at its start-up
alter vmamp dc = $vlow
tran 5p 150n 0 20p
meas tran ilow find i(vmamp) at=149n
meas tran icpr find i(vmcpr) at=149n
let compliance_pct = 100*(ilow - $ihigh)/$inom
let ramp_i_cp_ua = icpr*1e6
print compliance_pct
print ramp_i_cp_ua
.endc
.end
