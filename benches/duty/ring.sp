* duty: the ring at one band drives the buffer, loaded as in the loop. the duty bench adds the band, the
* slicer's start and the run length, and gives every device its threshold offset in the netlist
.param band=3 vring=0.40 astart={vdd/2-0.486*vring} tstop=1.7n

* ring supply at the middle of the control window, as the regulator sets it. the run starts from uic with the
* supplies up, because a supply ramp drains the slicer's coupling capacitor through its bias resistor
vring vreg 0 {vring}
vsup vdd 0 {vdd}
vdiv vdl 0 {vdd}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf

* loads: the serializer's clock inputs, and the first divider's clock input as its 8 gate fins, because the
* divider's own edges would hold the steps down without reaching the outputs
clp clkp 0 10f
cln clkn 0 10f
nclkn 0 clkdiv 0 0 nmos_lvt l=20n nfin=4
nclkp vdl clkdiv vdl vdl pmos_lvt l=20n nfin=4

cw_ring ring_out 0 {1f*wscale}
cw_clkp clkp 0 {1f*wscale}
cw_clkn clkn 0 {1f*wscale}
cw_clkdiv clkdiv 0 {1f*wscale}

* one stage node away from the others, so the ring starts at once. the slicer's coupling capacitor starts
* charged to its settled difference, because its self-bias takes several ns to settle. by default that is
* half the supply less the ring's mean, which the settled runs put at 0.486 of the ring's supply
.ic v(ring_out)=0 v(xring.n2)={vring} v(xring.n3)=0 v(xbuf.a)={astart}
.options klu
.tran 1p {tstop} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata duty.dat v(clkp) v(clkn) v(ring_out) v(xbuf.a) v(xbuf.o1)
.endc
