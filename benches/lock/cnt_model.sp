* count clock of the phase-domain loop: the feedback divided by 4, as the two TSPC stages after the feedback divider
.param cntdelay=30p

acnt_in [fb] [cnt_fb] cnt_adc
.model cnt_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* delay of the two div2 stages; the bridges add about 6 ps to the midpoint of the edge
acnt_div cnt_fb cnt_out cnt_divider
.model cnt_divider d_fdiv div_factor=4 high_cycles=2 i_count=0 rise_delay={cntdelay} fall_delay={cntdelay}

* it feeds only the logic's input bridge
acnt_out [cnt_out] [cnt] cnt_dac
.model cnt_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
