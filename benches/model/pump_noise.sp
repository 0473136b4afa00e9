* pump and filter current noise into a held control node, both pump currents steered to it
.param control=0.40 trim=0

vsup vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vpreset preset 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset 0 sel0 sel1 vdd 0 cp
nload_amp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=2
nload_ldo ibias_ldo ibias_ldo 0 0 nmos_lvt l=40n nfin=2
cw_vctrl vctrl 0 {1f*wscale}
cw_vmid vmid 0 {1f*wscale}
cw_icp ibias_cp 0 {1f*wscale}

* the filter on its own hold at the same voltage, so pump and resistor noise come apart
xlf filter vmid 0 lf
cw_filter filter 0 {1f*wscale}

* holds and their noiseless current sense, 1 V per A
vpump vctrl 0 {control} ac 1
vfilter filter 0 {control} ac 1
hpump pump_sense 0 vpump 1
hfilter filter_sense 0 vfilter 1

.control
set wr_singlescale
set wr_vecnames
noise v(pump_sense) vpump dec 10 1e3 1e10 1
setplot noise1
wrdata pump_noise.dat all
noise v(filter_sense) vfilter dec 10 1e3 1e10 1
setplot noise3
wrdata filter_noise.dat all
.endc
