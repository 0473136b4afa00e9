* whole loop on transistors, started in lock, for ten reference cycles. the lock bench adds the reference's start and
* the co-simulated control logic (logic.sp), which drives the codes
.include stimulus.sp
.include ../../circuits/pll.sp
.param vlock=0.40 vctrlstart=0.40 vmidstart=0.40 tstop=30n bufstart={vdd/2} bufhold=2n

xpll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 cal hold_ref hold_fb en vdd 0 pll
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

* regulator output and buffer bias start at their running levels, as in the last lock-point run, and the filter
* where the supply ramp leaves it at its lock point. the pump's dummy and replica nodes start at vctrl,
* because from zero the 500 fF dummy takes over 10 ns to charge, and every switching of the steering
* gates in that time would share its charge with vctrl. the phase detector's halves start idle, because
* from zero their keepers can power up set, and at the fast corner up then stayed on until the first
* feedback edge 3 ns later
.ic v(xpll.vctrl)={vctrlstart} v(xpll.vmid)={vmidstart} v(xpll.vreg)={vlock} v(xpll.ring_out)=0
+ v(xpll.xbuf.a)={bufstart} v(xpll.xcp.nr)={vlock} v(xpll.xcp.dummy)={vlock}
+ v(xpll.xpfd.xref.x)={vdd} v(xpll.xpfd.xref.y)={vdd} v(xpll.xpfd.xfb.x)={vdd} v(xpll.xpfd.xfb.y)={vdd}
* the ring starts on an edge, as in the lock-point runs
.ic v(xpll.xring.n2)={vlock}
* the buffer's input held at its settled mean through the start, as in the lock-point runs
bbufstart xpll.xbuf.a 0 i = {1/20k}*(v(xpll.xbuf.a)-bufstart)*max(0, min(1, (bufhold-time)/0.5n))
.options klu
* steps of up to 1.5 ps take a third fewer iterations than 1 ps and move the lock point's frequency by
* 20 ppm at the fast corner. at 2 ps most runs of the fast corner stopped with a time step too small on an
* edge of the first divider
.tran 1p {tstop} 0 1.5p uic
* no control section: the lock bench drives this deck through ngspice's pipe mode, pausing it past the aligned edge
* to judge its start, and then either ends it or runs it on as the judged run
