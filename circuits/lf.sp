.subckt lf vctrl vmid vss
r1 vctrl vmid {2.6k*rscale}
c1 vmid vss {40p*cscale}
c2 vctrl vss {1.33p*cscale}

cw1 vctrl vss {0.15f*wscale}
cw2 vmid vss {0.15f*wscale}
.ends
