* regulator, ring, buffer and dividers at a fixed control voltage, as they run in the loop
.param band=3 vlock=0.40 tramp=1n tstop=8n bufstart={vdd/2} bufhold=2n

vlock vctrl 0 {vlock}
vsup vdd 0 pwl(0 0 {tramp} {vdd})

* band code and enable through kit inverters on the macro supply, as the control logic drives them in the loop. the
* ring's switches bounce those lines by 20 to 40 mV, and with ideal sources instead the ring ran 0.13 % faster than in
* the loop at band 0, slow corner, -40 C
vband0b band0b 0 {vdd-vdd*(band-2*floor(band/2))}
vband1b band1b 0 {vdd-vdd*(floor(band/2)-2*floor(band/4))}
vband2b band2b 0 {vdd-vdd*floor(band/4)}
venb enb 0 0
xband0 0 vdd band0b band0 INVx1_ASAP7_75t_L
xband1 0 vdd band1b band1 INVx1_ASAP7_75t_L
xband2 0 vdd band2b band2 INVx1_ASAP7_75t_L
xen 0 vdd enb en INVx1_ASAP7_75t_L
cw_band0 band0 0 {1f*wscale}
cw_band1 band1 0 {1f*wscale}
cw_band2 band2 0 {1f*wscale}
cw_en en 0 {1f*wscale}

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xldo vctrl vreg en ibias_ldo vdd 0 ldo
xring vreg band0 band1 band2 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf
xdiv1 clkdiv d2 d2b vdd 0 div2
xdiv2 d2 d4 d4b vdd 0 div2
xdiv3 d4 fb fbb vdd 0 div2
xdiv4 fb c2 c2b vdd 0 div2
xdiv5 c2 cnt cntb vdd 0 div2

* phase detector as the feedback's load, reference held low
xpfd 0 fb 0 0 up upb dn dnb vdd 0 pfd

cw_vreg vreg 0 {1f*wscale}
cw_ring ring_out 0 {1f*wscale}
cw_clkdiv clkdiv 0 {1f*wscale}
cw_d2 d2 0 {1f*wscale}
cw_d4 d4 0 {1f*wscale}
cw_fb fb 0 {1f*wscale}
cw_c2 c2 0 {1f*wscale}
cw_cnt cnt 0 {1f*wscale}
cw_up up 0 {1f*wscale}
cw_upb upb 0 {1f*wscale}
cw_dn dn 0 {1f*wscale}
cw_dnb dnb 0 {1f*wscale}
cclkp clkp 0 10f
cclkn clkn 0 10f
ccnt cnt 0 1f

* the buffer's self-bias (300 kOhm, 20 fF) settles over several ns and moves the output edges while it does. a
* weak pull, 20 kOhm or about 0.5 ns with the coupling capacitor, holds its input's mean at bufstart through the
* supply ramp and the ring's start, and lets go over the 0.5 ns up to bufhold. it belongs to the bench, not the
* buffer: bufstart is the bench's estimate of where the self-bias settles
* the ring starts from n2 high and its other nodes low, an edge on its way. from every node at zero it rose to its
* balanced point and, at the slow corner at -40 C and at the fast corner, reached full swing only near 1.9 ns, as
* the pull let go, so the pull held the input with the ring stopped
.ic v(vreg)={vlock} v(ring_out)=0 v(xring.n2)={vlock} v(xbuf.a)={bufstart}
bbufstart xbuf.a 0 i = {1/20k}*(v(xbuf.a)-bufstart)*max(0, min(1, (bufhold-time)/0.5n))
.options klu
* steps of up to 1.5 ps take a third fewer iterations than 1 ps and move the lock point's frequency by
* 20 ppm at the fast corner. at 2 ps most runs of the fast corner stopped with a time step too small on an
* edge of the first divider
.tran 1p {tstop} 0 1.5p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata lockpoint.dat v(clkp) v(vreg) v(xbuf.a) v(xbuf.o1)
rusage all
.endc
