* regulator poles and zeros from control input to ring supply, ring as its running conductance
.param vin0=0.40 ibias=10u iring=1.5m vring=0.40 gring=15m cring=375f

vsup vdd 0 {vdd}
ven en 0 {vdd}
vin vin 0 {vin0} ac 1

* bias current as the reference delivered it in the ldo bench run
ibias vdd ibias_ldo {ibias}
xldo vin vreg en ibias_ldo vdd 0 ldo

* running ring: its mean supply current at vring, with its small-signal conductance about that point
gring vreg 0 vreg 0 {gring}
iring vreg 0 {iring - gring*vring}
cring vreg 0 {cring*cscale}

cw_vin vin 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}
cw_ildo ibias_ldo 0 {1f*wscale}

* no klu, because it breaks the pole-zero analysis. ac runs ahead of pz, because an ac after
* a pz stops ngspice with an internal error
.control
op
let vreg_op = v(vreg)
let vrep_op = v(xldo.vrep)
echo "vreg_op = $&vreg_op"
echo "vrep_op = $&vrep_op"
ac dec 20 1e6 1e12
set wr_singlescale
set wr_vecnames
wrdata ldo_ac.dat vr(vreg) vi(vreg)
pz vin 0 vreg 0 vol pz
print all
.endc
