* reference, supply and the warm-start straps shared by the loop runs. the codes come from the co-simulated
* control logic (logic.sp) in the lock bench's runs and from fixed sources (codes.sp) in the whole-loop run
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
