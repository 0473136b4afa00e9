* loop settling with the ring, buffer and dividers in the phase domain. the lock bench adds the co-simulated
* control logic (logic.sp), which drives the codes, with its count clock (cnt_model.sp)
.include stimulus.sp
vrefstart refstart 0 0
* steps of up to 60 ps between edges: at the three corners the runs ended after the same cycles as with 20 ps,
* with settled errors within 0.25 ps, for about 10 % fewer iterations
.param vstart=0.40 error0=100p tstop=700n tmax=60p
.param vfit=0.40 f0=3.5g f1=0 f2=0 g0=4m g1=0 g2=0
.param trelease={tref+error0-0.25/fref}

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xpfd ref fb hold_ref hold_fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset cal sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf
xldo vctrl vreg en ibias_ldo vdd 0 ldo

* phase-domain ring: supply conductance and frequency fitted at this corner
bring vreg 0 i=v(vreg)*(g0+g1*(v(vreg)-vfit)+g2*(v(vreg)-vfit)^2)

* feedback frequency in GHz, the reference until release and the fitted ring over 8 after it
vrelease released 0 pwl(0 0 {trelease} 0 {trelease+10p} 1)
bfreq fbfreq 0 v=(1-v(released))*fref/1g+v(released)*max(f0+f1*(v(vreg)-vfit)+f2*(v(vreg)-vfit)^2,0)/8g

* the oscillator is an event source, so the time step lands on each feedback edge. Under uic it starts
* on a rising edge with init_phase at 180 (at 0 it never starts), so tref+error0 must be a whole number of periods for
* the first feedback edge to come error0 after the first reference edge. It is gated off until a quarter
* period before that edge, so that the phase detector sees no feedback edge while the supply ramps.
afbosc fbheld fbrun fbosc
.model fbosc d_osc(cntl_array=[0.1 10] freq_array=[0.1g 10g] duty_cycle=0.5 init_phase=180
+ rise_delay=1p fall_delay=1p)
* the frequency is handed on through two holds, the first tracking while the oscillator is high and the
* second while it is low, because a control input that moves while an edge is due shifts the event by less
* than the smallest step and ngspice stops with a step too small. they track with 50 ps, so that trap stays
* accurate on them at the longest step
afbclock [fbrun] [fbphase] fbclockdac
.model fbclockdac dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=1p t_fall=1p)
bfbmaster 0 fbmaster i=2e10*v(fbphase)*(v(fbfreq)-v(fbmaster))
cfbmaster fbmaster 0 1
bfbheld 0 fbheld i=2e10*(1-v(fbphase))*(v(fbmaster)-v(fbheld))
cfbheld fbheld 0 1

aenable [released] [fbenable] enadc
.model enadc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
afbgate [fbrun fbenable] fbgated fbgate
.model fbgate d_and(rise_delay=1p fall_delay=1p)
afbdac [fbgated] [fbsrc] fbdac
.model fbdac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1p t_rise={tedge} t_fall={tedge})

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

* the phase detector's halves start idle, as in the transistor run, because through the supply ramp their latches
* can power up set and hold up on until the first feedback edge, moving vctrl from the tap
.ic v(vctrl)={vstart} v(vmid)={vstart} v(fbmaster)={fref/1g} v(fbheld)={fref/1g}
+ v(xpfd.xref.x)={vdd} v(xpfd.xref.y)={vdd} v(xpfd.xfb.x)={vdd} v(xpfd.xfb.y)={vdd}
* 0.01 fF on every node, because the kit inverters' extracted nodes have almost none and stop trap with a step
* too small at some reference edge when the steps between edges grow to 5 ps or more. the charge tolerance is lowered
* for the same reason, because the default stopped the run at typical at 76 ns
.options klu method=trap cshunt=1e-17 chgtol=1e-16
.tran 1p {tstop} 0 {tmax} uic
* no control section: the lock bench drives this deck through ngspice's pipe mode, pausing it every few reference
* cycles to judge whether it has settled, and ends it there
