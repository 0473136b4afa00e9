.subckt cp_amp inp out ibias vdd vss

* bias, 10 uA in lock and 40 uA while the calibration holds vmid
mb ibias ibias vss vss nmos_lvt l=60n nfin=40
mt tail ibias vss vss nmos_lvt l=60n nfin=40

* input pair, weak inversion so 0.30 V at the input still leaves the tail saturated
m1 mir inp tail vss nmos_lvt l=40n nfin=48
m2 out out tail vss nmos_lvt l=40n nfin=48

* mirror load
mp1 mir mir vdd vdd pmos_lvt l=60n nfin=32
mp2 out mir vdd vdd pmos_lvt l=60n nfin=32

cw1 tail vss {0.15f*wscale}
cw2 mir vss {0.15f*wscale}
cw3 out vss {0.15f*wscale}
.ends
