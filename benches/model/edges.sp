* phase detector reset pulse and delay, divider clock to output
.param fclk=1g fdiv=3.5g tedge=15p

* phase detector with aligned inputs through kit inverters, pump and filter as its load
vsup vdd 0 pwl(0 0 0.3n {vdd})
vdrv vdrv 0 {vdd}
vrs refs 0 pulse({vdd} 0 {1/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
xir 0 vdrv refs ref INVx2_ASAP7_75t_L
xif 0 vdrv refs fb INVx2_ASAP7_75t_L
ib vdd ibias 10u
xpfd ref fb 0 0 up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias 0 0 vdd 0 0 0 0 vdd 0 cp
xlf vctrl vmid 0 lf
cw_ref ref 0 {1f*wscale}
cw_fb fb 0 {1f*wscale}
cw_up up 0 {1f*wscale}
cw_upb upb 0 {1f*wscale}
cw_dn dn 0 {1f*wscale}
cw_dnb dnb 0 {1f*wscale}

* divider from kit inverters, the next stage as its load
vck ck0 0 pulse(0 {vdd} {1/fdiv} {tedge} {tedge} {0.5/fdiv-tedge} {1/fdiv})
xck1 0 vdrv ck0 ckb INVx2_ASAP7_75t_L
xck2 0 vdrv ckb ck INVx2_ASAP7_75t_L
xd1 ck d1 d1b vdd 0 div2
xd2 d1 d2 d2b vdd 0 div2
cw_ck ck 0 {1f*wscale}
cw_d1 d1 0 {1f*wscale}
cw_d2 d2 0 {1f*wscale}

.ic v(vctrl)=0.40 v(vmid)=0.40
.options klu
.tran 0.5p {2.2/fclk} 0 1p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata edges.dat v(ref) v(up) v(dn) v(ck) v(d1)
.endc
