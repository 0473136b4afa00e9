* ring, buffer and dividers from a fixed ring supply, for the phase-domain loop
.param band=3 vring=0.40 tramp=1n tstop=6n

* both supplies ramp from zero, because the dividers' dynamic nodes have no operating point
vring vreg 0 pwl(0 0 {tramp} {vring})
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf
xdiv1 clkdiv d2 d2b vdd 0 div2
xdiv2 d2 d4 d4b vdd 0 div2
xdiv3 d4 fb fbb vdd 0 div2
xdiv4 fb c2 c2b vdd 0 div2
xdiv5 c2 cnt cntb vdd 0 div2
cring ring_out 0 {1f*wscale}
cdiv clkdiv 0 {1f*wscale}
cd2 d2 0 {1f*wscale}
cd4 d4 0 {1f*wscale}
cfb fb 0 {1f*wscale}
cc2 c2 0 {1f*wscale}
ccnt cnt 0 {1f*wscale}
cclkp clkp 0 10f
cclkn clkn 0 10f

* the buffer's coupling capacitor starts charged to its running level (input at half the
* ring supply, slicer at half vdd), because its 300 kOhm and 20 fF bias would drift for 20 ns
.ic v(ring_out)=0 v(xbuf.a)={vdd/2-vring/2}
.options klu
.tran 1p {tstop} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ringfit.dat v(clkp) i(vring)
rusage all
.endc
