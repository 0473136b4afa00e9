.subckt ring vreg band0 band1 band2 out vss
x1 out n2 vreg band0 band1 band2 vss ring_stage
x2 n2 n3 vreg band0 band1 band2 vss ring_stage
x3 n3 out vreg band0 band1 band2 vss ring_stage
.ends

.subckt ring_stage in out vreg band0 band1 band2 vss

* inverter
mp out in vreg vreg pmos_lvt l=40n nfin=576  $ 1.5 mA of ring current at 0.40 V for the jitter budget, 2x length for flicker
mn out in vss vss nmos_lvt l=40n nfin=576   $ equal to the pmos, duty near 50 % at 0.40 V

* node load
cfix out vss {100f*cscale}  $ with device capacitance puts code 0 near 6.5 GHz at 0.40 V
c0 out s0 {50f*cscale}      $ unit step, about 15 % a code on average
c1 out s1 {100f*cscale}
c2 out s2 {200f*cscale}

* band switches on the ground side, gates at full logic swing
ms0 s0 band0 vss vss nmos_lvt l=20n nfin=64   $ minimum length, about 80 ohm on, 4 ps against its capacitor
ms1 s1 band1 vss vss nmos_lvt l=20n nfin=128  $ scaled with its capacitor
ms2 s2 band2 vss vss nmos_lvt l=20n nfin=256

cw_out out vss {0.15f*wscale}
cw_s0 s0 vss {0.15f*wscale}
cw_s1 s1 vss {0.15f*wscale}
cw_s2 s2 vss {0.15f*wscale}
.ends
