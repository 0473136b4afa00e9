* reference, supply and warm-start codes shared by the loop runs
.param fref=437.5meg tedge=30p tref=1n tramp=1n
.param band=3 trim=3

* reference through kit inverters, on a supply of its own. each deck gives vrefstart, in series, which
* can add single pulses before the periodic edges from tref
vrefsrc refsrc refstart pulse(0 {vdd} {tref} {tedge} {tedge} {0.5/fref-tedge} {1/fref})
vdrv vdrv 0 {vdd}
xdrv1 0 vdrv refsrc refb INVx1_ASAP7_75t_L
xdrv2 0 vdrv refb ref INVx2_ASAP7_75t_L

* macro supply, ramped from zero because no operating point converges with the kit drivers and the
* latches of the phase detector
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* band and pump codes, preset released, enabled
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vpreset preset 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
ven en 0 {vdd}
