* device noise and edges of the output buffer and the feedback dividers
.param part=0 ring_volts=0.40 tstop=6n

* path held at one level: the input and output of every stage on the edge path are forced, so each
* device's noise reaches the hold source of its own node alone
.subckt held_path vdd vss params: level=0
xbuf in clkp clkn clkdiv vdd vss buf
xdiv1 clkdiv q_1 qb_1 vdd vss div2
xdiv2 q_1 q_2 qb_2 vdd vss div2
xdiv3 q_2 q_3 qb_3 vdd vss div2
xdiv4 q_3 c2 c2b vdd vss div2
xpfd vss q_3 vss vss up upb dn dnb vdd vss pfd
clp clkp vss 10f
cln clkn vss 10f
cw_clkp clkp vss {1f*wscale}
cw_clkn clkn vss {1f*wscale}
cw_clkdiv clkdiv vss {1f*wscale}
cw_q_1 q_1 vss {1f*wscale}
cw_q_2 q_2 vss {1f*wscale}
cw_q_3 q_3 vss {1f*wscale}

* the ring node and the first slicer input are held without a drive, so the coupling capacitor counts
* as a grounded load on the slicer input
v_in in vss {level} ac 0
v_a xbuf.a vss {level} ac 1
v_o1 xbuf.o1 vss {level} ac 1
v_x xbuf.x vss {level} ac 1
v_p1 xbuf.p1 vss {level} ac 1
v_n1 xbuf.n1 vss {level} ac 1
v_p2 xbuf.p2 vss {level} ac 1
v_n2 xbuf.n2 vss {level} ac 1
v_clkp clkp vss {level} ac 1
v_clkdiv clkdiv vss {level} ac 1
v_s1_1 xdiv1.s1 vss {level} ac 0
v_s2_1 xdiv1.s2 vss {level} ac 1
v_m_1 xdiv1.m vss {level} ac 1
v_q_1 q_1 vss {level} ac 1
v_s1_2 xdiv2.s1 vss {level} ac 0
v_s2_2 xdiv2.s2 vss {level} ac 1
v_m_2 xdiv2.m vss {level} ac 1
v_q_2 q_2 vss {level} ac 1
v_s1_3 xdiv3.s1 vss {level} ac 0
v_s2_3 xdiv3.s2 vss {level} ac 1
v_m_3 xdiv3.m vss {level} ac 1
v_q_3 q_3 vss {level} ac 1
v_s1_4 xdiv4.s1 vss {level} ac 0
v_s2_4 xdiv4.s2 vss {level} ac 0
v_m_4 xdiv4.m vss {level} ac 0
v_q_4 c2 vss {level} ac 0

* noiseless sum of the path's hold currents, the slicer input left out because its resistor would cancel
h_sum total vss poly(17) v_o1 v_x v_p1 v_n1 v_p2 v_n2 v_clkp v_clkdiv v_s2_1 v_m_1 v_q_1 v_s2_2 v_m_2 v_q_2
+ v_s2_3 v_m_3 v_q_3 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
.ends

vsup vdd 0 {vdd}

* part 0 holds the path for the noise runs, part 1 runs it for the edges, because the running dividers
* have no operating point
.if (part == 0)
xlow vdd 0 held_path level=0
xmid vdd 0 held_path level={vdd/2}
xhigh vdd 0 held_path level={vdd}
.else
* running path: band 3 of the ring at 0.40 V, the buffer and the feedback dividers with their loads in the loop
vring vreg 0 {ring_volts}
xring vreg vdd vdd 0 ring_out 0 ring
xbuf ring_out clkp clkn clkdiv vdd 0 buf
xdiv1 clkdiv q_1 qb_1 vdd 0 div2
xdiv2 q_1 q_2 qb_2 vdd 0 div2
xdiv3 q_2 q_3 qb_3 vdd 0 div2
xdiv4 q_3 c2 c2b vdd 0 div2
xpfd 0 q_3 0 0 up upb dn dnb vdd 0 pfd
clp clkp 0 10f
cln clkn 0 10f
cw_ring ring_out 0 {1f*wscale}
cw_clkp clkp 0 {1f*wscale}
cw_clkn clkn 0 {1f*wscale}
cw_clkdiv clkdiv 0 {1f*wscale}
cw_q_1 q_1 0 {1f*wscale}
cw_q_2 q_2 0 {1f*wscale}
cw_q_3 q_3 0 {1f*wscale}

* ring started off balance and the slicer input near its settled bias, as in the buffer bench
.ic v(ring_out)=0 v(xring.n2)={ring_volts} v(xring.n3)=0 v(xbuf.a)={vdd/2-0.19}
.endif

.csparam stop={tstop} running={part}
.control
set wr_singlescale
set wr_vecnames
if running = 0

* white level: 10 to 100 GHz, above the flicker corner of these small devices
noise v(xlow.total) v.xlow.v_o1 dec 5 1e10 1e11 1
setplot noise1
wrdata edge_low.dat all
noise v(xmid.total) v.xmid.v_o1 dec 5 1e10 1e11 1
setplot noise3
wrdata edge_mid.dat all
noise v(xhigh.total) v.xhigh.v_o1 dec 5 1e10 1e11 1
setplot noise5
wrdata edge_high.dat all

* node capacitance to ground with every path node driven alike
ac lin 1 1e9 1e9
wrdata edge_admittance.dat i(v.xmid.v_a) i(v.xmid.v_o1) i(v.xmid.v_x) i(v.xmid.v_p1) i(v.xmid.v_n1)
+ i(v.xmid.v_p2) i(v.xmid.v_n2) i(v.xmid.v_clkp) i(v.xmid.v_clkdiv) i(v.xmid.v_s2_1) i(v.xmid.v_m_1)
+ i(v.xmid.v_q_1) i(v.xmid.v_s2_2) i(v.xmid.v_m_2) i(v.xmid.v_q_2) i(v.xmid.v_s2_3) i(v.xmid.v_m_3)
+ i(v.xmid.v_q_3)
else
* 2 ps steps stopped on a time step too small at the fast corner
tran 0.5p $&stop 0 1p uic
wrdata edge_wave.dat v(xbuf.a) v(xbuf.o1) v(xbuf.x) v(xbuf.p1) v(xbuf.n1) v(xbuf.p2) v(xbuf.n2) v(clkp)
+ v(clkdiv) v(xdiv1.s2) v(xdiv1.m) v(q_1) v(xdiv2.s2) v(xdiv2.m) v(q_2) v(xdiv3.s2) v(xdiv3.m) v(q_3)
end
.endc
