logic check: the whole loop on transistors driven by the co-simulated logic, ten reference cycles from a warm start
.include ../../circuits/pll.sp
.include logic.sp
.param fref=437.5meg tedge=30p tref=1n tramp=1n tstop=24n
.param band=3 trim=3

* reference through kit inverters, on a supply of its own
vrefsrc refsrc 0 pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vdrv vdrv 0 {vdd}
xdrv1 0 vdrv refsrc refb INVx1_ASAP7_75t_L
xdrv2 0 vdrv refb ref INVx2_ASAP7_75t_L

* macro supply ramped from zero, as in the loop runs
vsup vdd 0 pwl(0 0 {tramp} {vdd})

xpll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 en vdd 0 pll
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

.ic v(xpll.vctrl)=0.40 v(xpll.vmid)=0.40 v(xpll.ring_out)=0
.options klu
.tran 1p {tstop} 0 1p uic

* codes as the drivers hand them to the blocks, 10 ns after the start and at the end
.meas tran band_start find par('(4*v(band2)+2*v(band1)+v(band0))/vdd') at=10n
.meas tran trim_start find par('(4*v(trim2)+2*v(trim1)+v(trim0))/vdd') at=10n
.meas tran preset_start find par('v(preset)/vdd') at=10n
.meas tran ldo_en_start find par('v(en)/vdd') at=10n
.meas tran band_end find par('(4*v(band2)+2*v(band1)+v(band0))/vdd') at={tstop}
.meas tran trim_end find par('(4*v(trim2)+2*v(trim1)+v(trim0))/vdd') at={tstop}
.meas tran preset_end find par('v(preset)/vdd') at={tstop}
.meas tran ldo_en_end find par('v(en)/vdd') at={tstop}
.meas tran lock_end find par('v(lock)/vdd') at={tstop}
.meas tran lol_end find par('v(lol)/vdd') at={tstop}
.meas tran vreg_end find v(xpll.vreg) at={tstop}

.end
