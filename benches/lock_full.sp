* whole loop on transistors from the middle tap with a reference phase error, run until settled
.include lock/stimulus.sp
.include lock/codes.sp
vrefstart refstart 0 0
.include ../circuits/pll.sp
.param tstop=520n

xpll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 cal hold_ref hold_fb en vdd 0 pll
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

.ic v(xpll.vctrl)=0.40 v(xpll.vmid)=0.40 v(xpll.ring_out)=0
.options klu
.tran 1p {tstop} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref) v(xpll.fb) v(clkp) v(xpll.vctrl) i(vsup)
rusage all
.endc
