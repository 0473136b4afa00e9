* whole loop on transistors, started in lock, for ten reference cycles
.include stimulus.sp
.include ../../circuits/pll.sp
.param vlock=0.40 vmidlock=0.40 tstop=30n

xpll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 en vdd 0 pll
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

.ic v(xpll.vctrl)={vlock} v(xpll.vmid)={vmidlock} v(xpll.ring_out)=0
.options klu
.tran 1p {tstop} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycles.dat v(ref) v(xpll.fb) v(clkp) v(xpll.vctrl) v(xpll.vmid) i(vsup)
rusage all
.endc
