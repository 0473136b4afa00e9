* whole loop on transistors, started in lock, for ten reference cycles
.include stimulus.sp
.include ../../circuits/pll.sp
.param vlock=0.40 vmidlock=0.40 vctrlstart=0.40 tstop=30n

xpll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 en vdd 0 pll
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

* regulator output and buffer bias start at their running levels, as in the lock-point runs, and vctrl
* starts above vlock by what the supply ramp couples out of it
.ic v(xpll.vctrl)={vctrlstart} v(xpll.vmid)={vmidlock} v(xpll.vreg)={vlock} v(xpll.ring_out)=0
+ v(xpll.xbuf.a)={vdd/2-vlock/2}
.options klu
.tran 1p {tstop} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata cycles.dat v(ref) v(xpll.fb) v(clkp) v(xpll.vctrl) v(xpll.vmid) i(vsup)
rusage all
.endc
