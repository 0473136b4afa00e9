* replica-compensated regulator for the ring supply
.subckt ldo vin vreg en ibias vdd vss

* enable
mi_p enb en vdd vdd pmos_lvt l=20n nfin=2
mi_n enb en vss vss nmos_lvt l=20n nfin=2
moff_g gate en vdd vdd pmos_lvt l=20n nfin=4     $ holds both pass gates at vdd while disabled
moff_b ibias enb vss vss nmos_lvt l=20n nfin=2   $ shuts the tails
moff_o vreg enb vss vss nmos_lvt l=20n nfin=8    $ empties the decap within about 30 ns

* bias
mbias ibias ibias vss vss nmos_lvt l=40n nfin=2  $ terminates the 10 uA from iref

* gain split, k = 15 / 50 in tail and pair fins
* below k = 0.3 two poles meet at 0.7 to 3 GHz, and from 0.5 up the two high poles meet at 8 to
* 24 GHz. at 0.4 the replica load one sigma weak already joins them at ff and 0.30 V, so k sits
* at 0.3, where all three stay real at every corner with the replica load off by a sigma either way
mtail_m tm ibias vss vss nmos_lvt l=40n nfin=35  $ about 175 uA
mtail_r tr ibias vss vss nmos_lvt l=40n nfin=15  $ about 75 uA

* main pair, vin against vreg
mm_in gate vin tm vss nmos_lvt l=40n nfin=70     $ near weak inversion for tail headroom, still only 40 to 70 mV at vin 0.30 V
mm_fb mir vreg tm vss nmos_lvt l=40n nfin=70

* replica pair, vin against vrep
mr_in gate vin tr vss nmos_lvt l=40n nfin=30     $ same density as the main pair, so gm splits as the fins
mr_fb mir vrep tr vss nmos_lvt l=40n nfin=30

* mirror load referred to vdd
mld_d mir mir vdd vdd pmos_lvt l=40n nfin=96     $ weak inversion keeps mir near 0.39 V at 0.665 V, so the feedback devices stay saturated at vin 0.50 V
mld_o gate mir vdd vdd pmos_lvt l=40n nfin=96

* pass devices, M = 960 / 96
* M = 10 keeps the replica branch near 150 uA, and the replica pole still sits above
* 40 GHz because its capacitance scales down with its conductance
mpass vreg gate vdd vdd pmos_lvt l=20n nfin=960  $ 2.8 mA at vreg 0.50 V and 165 mV dropout (ss, 125 C) with the gate near 0.35 V
mprep vrep gate vdd vdd pmos_lvt l=20n nfin=96

* replica load, 1/M of the ring
mrl_n vrep vrep vss vss nmos_lvt l=40n nfin=13   $ the running ring draws 124 to 137 times one nmos and one pmos fin over corners
mrl_p vss vss vrep vrep pmos_lvt l=40n nfin=13

* decap
cdec vreg vss {15p*cscale}                       $ sets the bandwidth at ss and 0.30 V, where the ring draws least

cw_enb enb vss {0.15f*wscale}
cw_gate gate vss {0.15f*wscale}
cw_mir mir vss {0.15f*wscale}
cw_tm tm vss {0.15f*wscale}
cw_tr tr vss {0.15f*wscale}
cw_vrep vrep vss {0.15f*wscale}
.ends
