* loop settling with the ring, buffer and dividers in the phase domain
.include stimulus.sp
.param vstart=0.40 error0=100p tstop=700n
.param vfit=0.40 f0=3.5g f1=0 f2=0 g0=4m g1=0 g2=0

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf
xldo vctrl vreg en ibias_ldo vdd 0 ldo

* phase-domain ring: supply conductance and frequency fitted at this corner, only the feedback edge emitted
bring vreg 0 i=v(vreg)*(g0+g1*(v(vreg)-vfit)+g2*(v(vreg)-vfit)^2)
* the phase is counted from the moment the feedback is released
bphase 0 phase i=time<tref-0.5/fref ? 0 : max(f0+f1*(v(vreg)-vfit)+f2*(v(vreg)-vfit)^2,0)-8*fref
cphase phase 0 1
* the feedback is held low until half a cycle before the first reference edge, as the supply comes up
bfb fbsrc 0 v=time<tref-0.5/fref ? 0 : vdd/2*(1+tanh(20*sin(6.283185307*(fref*(time-tref-error0)+v(phase)/8))))

* feedback through the same kit inverters as the reference
xfbdrv1 0 vdrv fbsrc fbb INVx1_ASAP7_75t_L
xfbdrv2 0 vdrv fbb fb INVx2_ASAP7_75t_L

cw_ref ref 0 {1f*wscale}
cw_fb fb 0 {1f*wscale}
cw_up up 0 {1f*wscale}
cw_upb upb 0 {1f*wscale}
cw_dn dn 0 {1f*wscale}
cw_dnb dnb 0 {1f*wscale}
cw_vctrl vctrl 0 {1f*wscale}
cw_vmid vmid 0 {1f*wscale}
cw_vreg vreg 0 {1f*wscale}

.ic v(vctrl)={vstart} v(vmid)={vstart} v(phase)=0
* steps above 2 ps stall ngspice at the phase detector's edges
.options klu
.tran 1p {tstop} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(ref) v(fb) v(vctrl) v(vmid) v(vreg) i(vsup)
rusage all
.endc
