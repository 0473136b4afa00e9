* regulator noise at the ring supply, the running ring as its conductance and capacitance
.param control=0.40 ring_siemens=3.8m ring_farad=0.5p

vsup vdd 0 {vdd}
ven en 0 {vdd}
vin vin 0 {control} ac 1

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xldo vin vreg en ibias_ldo vdd 0 ldo
nload_cp ibias_cp ibias_cp 0 0 nmos_lvt l=40n nfin=2
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
cw_vin vin 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}
cw_ildo ibias_ldo 0 {1f*wscale}

* the running ring has no operating point, and its own noise is counted with the ring, so it is a
* noiseless conductance here
gring vreg 0 vreg 0 {ring_siemens}
cring vreg 0 {ring_farad}

.control
set wr_singlescale
set wr_vecnames
noise v(vreg) vin dec 10 1e3 1e10 1
setplot noise1
wrdata ldo_noise.dat all
.endc
