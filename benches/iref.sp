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

.tran 5p 150n

.control
run
meas tran icp find i(vmcp) at=59n
meas tran iamp find i(vmamp) at=59n
meas tran ildo find i(vmldo) at=59n
meas tran ioff find i(vmcp) at=1.9n
meas tran vdiode find v(cp) at=59n
let psup = -v(vdd)*i(vdd)
meas tran pavg avg psup from=50n to=59n
meas tran icpr find i(vmcpr) at=149n
let i90 = 0.9*icp
meas tran t90 when i(vmcp)=i90 rise=1
let i_cp_ua = icp*1e6
let i_amp_ua = iamp*1e6
let i_ldo_ua = ildo*1e6
let off_na = ioff*1e9
let vdiode_mv = vdiode*1e3
let startup_ns = t90*1e9 - 2
let power_uw = pavg*1e6
let ramp_i_cp_ua = icpr*1e6
print i_cp_ua
print i_amp_ua
print i_ldo_ua
print off_na
print vdiode_mv
print startup_ns
print power_uw
print ramp_i_cp_ua

* compliance: shift the amp output to 0.25 V and 0.40 V, 60 ns each
let vlow = 0.25 - vdiode
let vhigh = 0.40 - vdiode
set vlow = "$&vlow"
set vhigh = "$&vhigh"
set inom = "$&iamp"
alter vmamp dc = $vlow
tran 5p 60n
meas tran ilow find i(vmamp) at=59n
set ilow = "$&ilow"
alter vmamp dc = $vhigh
tran 5p 60n
meas tran ihigh find i(vmamp) at=59n
let compliance_pct = 100*($ilow - ihigh)/$inom
print compliance_pct
.endc
.end
