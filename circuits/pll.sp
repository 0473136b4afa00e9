* transmit clock pll, analog top
.subckt pll ref clkp clkn cnt band0 band1 band2 trim0 trim1 trim2 preset sel0 sel1 cal hold_ref hold_fb en vdd vss

* bias
xiref ibias_cp ibias_amp ibias_ldo en vdd vss iref

* phase detector, pump and filter
xpfd ref fb hold_ref hold_fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset cal sel0 sel1 vdd vss cp
xlf vctrl vmid vss lf

* regulated ring and output buffer
xldo vctrl vreg en ibias_ldo vdd vss ldo
xring vreg band0 band1 band2 ring_out vss ring
xbuf ring_out clkp clkn clkdiv vdd vss buf

* feedback divider, 8
xdiv1 clkdiv d2 d2b vdd vss div2
xdiv2 d2 d4 d4b vdd vss div2
xdiv3 d4 fb fbb vdd vss div2

* count divider, 4 more
xdiv4 fb c2 c2b vdd vss div2
xdiv5 c2 cnt cntb vdd vss div2

* wires between blocks
cw_ref ref vss {1f*wscale}
cw_up up vss {1f*wscale}
cw_upb upb vss {1f*wscale}
cw_dn dn vss {1f*wscale}
cw_dnb dnb vss {1f*wscale}
cw_vctrl vctrl vss {1f*wscale}
cw_vmid vmid vss {1f*wscale}
cw_vreg vreg vss {1f*wscale}
cw_ring ring_out vss {1f*wscale}
cw_clkdiv clkdiv vss {1f*wscale}
cw_d2 d2 vss {1f*wscale}
cw_d4 d4 vss {1f*wscale}
cw_fb fb vss {1f*wscale}
cw_c2 c2 vss {1f*wscale}
cw_cnt cnt vss {1f*wscale}
cw_icp ibias_cp vss {1f*wscale}
cw_iamp ibias_amp vss {1f*wscale}
cw_ildo ibias_ldo vss {1f*wscale}
.ends
