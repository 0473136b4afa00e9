* control logic in the loop, co-simulated through d_cosim, warm start from the strap codes
.param trst=0.5n

* rst_n falls at 20 ps, because the flip-flops reset only on its falling edge or on a reference edge, and rises at
* trst, ahead of the first reference edge. warm high, register port idle
vlogic_rst logic_rstn 0 pwl(0 {vdd} 20p {vdd} 40p 0 {trst} 0 {trst+20p} {vdd})
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0

* straps from the codes of the cold start
vlogic_band0 logic_sb0 0 {vdd*(band-2*floor(band/2))}
vlogic_band1 logic_sb1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vlogic_band2 logic_sb2 0 {vdd*floor(band/4)}
vlogic_trim0 logic_st0 0 {vdd*(trim-2*floor(trim/2))}
vlogic_trim1 logic_st1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vlogic_trim2 logic_st2 0 {vdd*floor(trim/4)}

* din[21:0], most significant bit first
alogic_in [logic_st2 logic_st1 logic_st0 logic_sb2 logic_sb1 logic_sb0
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_high cnt logic_rstn ref]
+ [logic_d21 logic_d20 logic_d19 logic_d18 logic_d17 logic_d16 logic_d15 logic_d14 logic_d13 logic_d12 logic_d11
+ logic_d10 logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0] logic_adc
.model logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alogic [logic_d21 logic_d20 logic_d19 logic_d18 logic_d17 logic_d16 logic_d15 logic_d14 logic_d13 logic_d12 logic_d11
+ logic_d10 logic_d9 logic_d8 logic_d7 logic_d6 logic_d5 logic_d4 logic_d3 logic_d2 logic_d1 logic_d0]
+ [logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8 logic_q7 logic_q6 logic_q5 logic_q4
+ logic_q3 logic_q2 logic_q1 logic_q0] logic_cosim
.model logic_cosim d_cosim simulation="$ROOT/build/rtl/pll_ctrl_cosim.so" delay=10p

* codes to the analog blocks: the bridge swaps its levels and one kit inverter per bit restores the sense and
* drives the block. the inverters sit on the macro supply with the logic, so the codes rise with the supply ramp
* instead of reaching the blocks ahead of it
alogic_codes [logic_q15 logic_q14 logic_q13 logic_q9 logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2
+ logic_q1 logic_q0]
+ [logic_hold_fbb logic_hold_refb logic_calb logic_enb logic_sel1b logic_sel0b logic_presetb logic_trim2b logic_trim1b
+ logic_trim0b logic_band2b logic_band1b logic_band0b] logic_dac_inverted
.model logic_dac_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10p t_fall=10p

xlogic_band0 0 vdd logic_band0b band0 INVx1_ASAP7_75t_L
xlogic_band1 0 vdd logic_band1b band1 INVx1_ASAP7_75t_L
xlogic_band2 0 vdd logic_band2b band2 INVx1_ASAP7_75t_L
xlogic_trim0 0 vdd logic_trim0b trim0 INVx1_ASAP7_75t_L
xlogic_trim1 0 vdd logic_trim1b trim1 INVx1_ASAP7_75t_L
xlogic_trim2 0 vdd logic_trim2b trim2 INVx1_ASAP7_75t_L
* preset falls at the warm release into about 200 fins of gate
xlogic_preset 0 vdd logic_presetb preset INVx2_ASAP7_75t_L
xlogic_sel0 0 vdd logic_sel0b sel0 INVx1_ASAP7_75t_L
xlogic_sel1 0 vdd logic_sel1b sel1 INVx1_ASAP7_75t_L
xlogic_en 0 vdd logic_enb en INVx1_ASAP7_75t_L
xlogic_cal 0 vdd logic_calb cal INVx1_ASAP7_75t_L
xlogic_hold_ref 0 vdd logic_hold_refb hold_ref INVx1_ASAP7_75t_L
xlogic_hold_fb 0 vdd logic_hold_fbb hold_fb INVx1_ASAP7_75t_L

cw_logic_band0 band0 0 {1f*wscale}
cw_logic_band1 band1 0 {1f*wscale}
cw_logic_band2 band2 0 {1f*wscale}
cw_logic_trim0 trim0 0 {1f*wscale}
cw_logic_trim1 trim1 0 {1f*wscale}
cw_logic_trim2 trim2 0 {1f*wscale}
cw_logic_preset preset 0 {1f*wscale}
cw_logic_sel0 sel0 0 {1f*wscale}
cw_logic_sel1 sel1 0 {1f*wscale}
cw_logic_en en 0 {1f*wscale}
cw_logic_cal cal 0 {1f*wscale}
cw_logic_hold_ref hold_ref 0 {1f*wscale}
cw_logic_hold_fb hold_fb 0 {1f*wscale}

* status for the deck to write out, loading nothing
alogic_status [logic_q12 logic_q11 logic_q10] [search_fail lol lock] logic_dac
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
