* pump current into a forced control voltage, up held on
.param vforce=0.40 trim=3 tramp=1n tstop=4n

vsup vdd 0 pwl(0 0 {tramp} {vdd})
vup up 0 pwl(0 0 {tramp} {vdd})
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 pwl(0 0 {tramp} {vdd})
vforce vctrl 0 {vforce}

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf
nmamp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=4
nmldo ibias_ldo ibias_ldo 0 0 nmos_lvt l=40n nfin=4
ven en 0 pwl(0 0 {tramp} {vdd})
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vpreset preset 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0

.ic v(vmid)={vforce}
.options klu
.tran 1p {tstop} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.dat i(vforce)
rusage all
.endc
