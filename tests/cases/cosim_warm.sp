* pll_ctrl through d_cosim, warm start from the straps
* run from the project root after make rtl: ngspice -b tests/cases/cosim_warm.sp

.param vdd=0.7
.param tref={1/437.5e6}

vref ref 0 pulse(0 {vdd} 1n 20p 20p {tref/2-20p} {tref})
vcnt cnt 0 pulse(0 {vdd} 1.04n 20p 20p {2*tref-20p} {4*tref})
vrst rstn 0 pwl(0 0 10n 0 10.02n {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* din[21:0] enters msb first: trim_reset 2, band_reset 5, register port idle, warm high
abridge [low high low high low high low low low low low low low low low low low low high cnt rstn ref]
+ [d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] inbridge
.model inbridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

actrl [d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] control
.model control d_cosim simulation="build/rtl/pll_ctrl_cosim.so" delay=10p

aout [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [hold_fb hold_ref cal fail lol lock ldo_en sel1 sel0 preset trim2 trim1 trim0 band2 band1 band0] outbridge
.model outbridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
tran 10p 60n
let band_value = (4*v(band2) + 2*v(band1) + v(band0))/0.7
let trim_value = (4*v(trim2) + 2*v(trim1) + v(trim0))/0.7
let preset_value = v(preset)/0.7
let ldo_en_value = v(ldo_en)/0.7
let fail_value = v(fail)/0.7
let holds_value = (v(cal) + v(hold_ref) + v(hold_fb))/0.7
meas tran band_reset_code find band_value at=8n
meas tran trim_reset_code find trim_value at=8n
meas tran preset_reset find preset_value at=8n
meas tran ldo_en_reset find ldo_en_value at=8n
meas tran holds_reset find holds_value at=8n
meas tran band_code find band_value at=58n
meas tran trim_code find trim_value at=58n
meas tran preset_run find preset_value at=58n
meas tran ldo_en_run find ldo_en_value at=58n
meas tran fail_run find fail_value at=58n
meas tran holds_run max holds_value from=8n to=60n
echo cosim done
.endc
.end
