.param fref=437.5meg t1=6n t2=30n
.param ena=1 seq=1 tpre=2n pon=0 vic=0.30 rf=1e12 vf=0.40 idc=0
.param b0=0 b1=0 b2=1 s0=0 s1=1 cal=0
vdd vdd 0 {vdd}

* clocks: fb equal to ref, then 10 % slow from t1, then 10 % fast from t2
* fb starts 0.3 rad late so that no driver sits at its trip point when the transient starts
vrefp refp 0 pulse({vdd} 0 {1/fref-10p} 20p 20p {0.5/fref-20p} {1/fref})
bref refs 0 v = {ena}*v(refp) + (1-{ena})*({seq}*v(seqr) + (1-{seq})*{vdd})
bfb fbs 0 v = {ena}*{vdd}*(0.5 - 0.5*tanh(20*sin(-0.3+6.2831853*{fref}*(time < {t1} ? time : (time < {t2} ? {t1} + 0.9*(time-{t1}) : {t1} + 0.9*({t2}-{t1}) + 1.1*(time-{t2})))))) + (1-{ena})*({seq}*v(seqf) + (1-{seq})*{vdd})

* single edges for the current runs (inverted): both, then ref alone, then fb alone
vseqr seqr 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.5n 0 1.52n {vdd} 2.5n {vdd} 2.52n 0 6.5n 0 6.52n {vdd} 10.5n {vdd} 10.52n 0)
vseqf seqf 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 1.5n 0 1.52n {vdd} 5.5n {vdd} 5.52n 0 6.5n 0 6.52n {vdd} 7.5n {vdd} 7.52n 0)
xir 0 vdd refs ref INVx2_ASAP7_75t_L
xif 0 vdd fbs fb INVx2_ASAP7_75t_L

* control inputs
vpres pres 0 pwl(0 {vdd*(1-pon)} {tpre} {vdd*(1-pon)} {tpre+100p} 0)
xip 0 vdd pres preset INVx2_ASAP7_75t_L
vb0 trim0 0 {b0*vdd}
vb1 trim1 0 {b1*vdd}
vb2 trim2 0 {b2*vdd}
vs0 sel0 0 {s0*vdd}
vs1 sel1 0 {s1*vdd}
vcal cal 0 {cal*vdd}

* bias
xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4

xpfd ref fb 0 0 up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vmid ibias trim0 trim1 trim2 preset cal sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf

* vctrl forced only for the current runs; test current for the preset source resistance
rforce vctrl vfrc {rf}
vforce vfrc 0 {vf}
itst 0 vctrl {idc}

cw1 ref 0 {1f*wscale}
cw2 fb 0 {1f*wscale}
cw3 up 0 {1f*wscale}
cw4 upb 0 {1f*wscale}
cw5 dn 0 {1f*wscale}
cw6 dnb 0 {1f*wscale}
cw7 vctrl 0 {1f*wscale}
cw8 vmid 0 {1f*wscale}
cw9 ibias 0 {1f*wscale}
cw10 preset 0 {1f*wscale}

.ic v(vctrl)={vic} v(vmid)={vic}
