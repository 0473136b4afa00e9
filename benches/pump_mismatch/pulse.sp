* reset pulse and the net pump charge of an aligned cycle, lowest code, no mismatch
.param vic=0.4
vdd vdd 0 {vdd}

* both inputs aligned, through kit inverters
vfs fbs 0 pulse({vdd} 0 0.5n 15p 15p 0.5n 1n)
vrs refs 0 pulse({vdd} 0 0.5n 15p 15p 0.5n 1n)
xir 0 vdd refs ref INVx2_ASAP7_75t_L
xif 0 vdd fbs fb INVx2_ASAP7_75t_L
cwr ref 0 {1f*wscale}
cwf fb 0 {1f*wscale}
xpfd ref fb 0 0 up upb dn dnb vdd 0 pfd
cw1 up 0 {1f*wscale}
cw2 upb 0 {1f*wscale}
cw3 dn 0 {1f*wscale}
cw4 dnb 0 {1f*wscale}

* pump at code 0 on the filter, biased by the reference; vprobe reads its output current
xiref ibias iamp ildo vdd vdd 0 iref
nmamp iamp iamp 0 0 nmos_lvt l=40n nfin=4
nmldo ildo ildo 0 0 nmos_lvt l=40n nfin=4
xcp up upb dn dnb vcp vmid ibias 0 0 0 0 0 vdd 0 vdd 0 cp
vprobe vcp vctrl 0
xlf vctrl vmid 0 lf
cw5 vctrl 0 {1f*wscale}
cw6 vmid 0 {1f*wscale}
.ic v(vctrl)={vic} v(vmid)={vic}

.tran 1p 1.13n
.control
option maxstep=1p
foreach level 0.30 0.40 0.50
  alterparam vic=$level
  reset
  tran 1p 1.13n
  let hv = 0.5*v(vdd)[0]
  set hv = "$&hv"
  meas tran t_ur when v(up)=$hv rise=1 td=0.3n
  meas tran t_uf when v(up)=$hv fall=1 td=0.3n
  meas tran t_dr when v(dn)=$hv rise=1 td=0.3n
  meas tran t_df when v(dn)=$hv fall=1 td=0.3n
  meas tran charge integ i(vprobe) from=0.43n to=1.13n
  let both = 0.5*((t_uf - t_ur) + (t_df - t_dr))
  echo "both_on_$level = $&both"
  echo "aligned_charge_$level = $&charge"
end
.endc
