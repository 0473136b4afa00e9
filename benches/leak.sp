leak: dc current onto vctrl and vmid with the pump idle and preset low, by contributor
vdd vdd 0 {vdd}

* idle switch inputs through kit inverters; the phase detector's reset loop has a metastable
* operating point that no nodeset avoids, so it is left out of this dc bench
vhi hi 0 {vdd}
vlo lo 0 0
xiu 0 vdd hi up INVx2_ASAP7_75t_L
xiub 0 vdd lo upb INVx2_ASAP7_75t_L
xid 0 vdd hi dn INVx2_ASAP7_75t_L
xidb 0 vdd lo dnb INVx2_ASAP7_75t_L

* preset low, sel at the middle tap, pump code 3 as in the loop runs
vps pres 0 {vdd}
xip 0 vdd pres preset INVx2_ASAP7_75t_L
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 0
vs0 sel0 0 {vdd}
vs1 sel1 0 0
ven en 0 {vdd}
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vb2 band2 0 0

xiref ibias_cp ibias_amp ibias_ldo en vdd 0 iref
xcp up upb dn dnb vctrl vmid ibias_cp trim0 trim1 trim2 preset 0 sel0 sel1 vdd 0 cp
xlf vctrl vmid 0 lf
xldo vctrl vreg en ibias_ldo vdd 0 ldo
xring vreg band0 band1 band2 ring_out 0 ring
nmamp ibias_amp ibias_amp 0 0 nmos_lvt l=40n nfin=4

* both ends of r1 held at the same voltage, so the sources read the net current of every contributor
vfc vctrl 0 0.40
vfm vmid 0 0.40

cw3 up 0 {1f*wscale}
cw4 upb 0 {1f*wscale}
cw5 dn 0 {1f*wscale}
cw6 dnb 0 {1f*wscale}
cw7 preset 0 {1f*wscale}
cw8 vreg 0 {1f*wscale}
cw9 ring_out 0 {1f*wscale}

.control
* currents are positive when they charge the node
foreach v 0.30 0.40 0.50
  alter vfc dc=$v
  alter vfm dc=$v
  op
  let tag = floor($v*100 + 0.5)
  set tag = "$&tag"
  let vctrl_na = i(vfc)*1e9
  let vmid_na = i(vfm)*1e9
  let net_na = vctrl_na + vmid_na
  let preset_gates_na = -(@n.xcp.nmpv[iseff] + @n.xcp.nmnv[iseff] + @n.xcp.nmpm[iseff] + @n.xcp.nmnm[iseff])*1e9
  let output_switches_na = -(@n.xcp.nmpo[iseff] + @n.xcp.nmno[iseff])*1e9
  let amplifier_inputs_na = -(@n.xcp.xamp.nm1[igtot] + @n.xcp.nmn1[igtot])*1e9
  let regulator_inputs_na = -(@n.xldo.nmm_in[igtot] + @n.xldo.nmr_in[igtot])*1e9
  let other_na = net_na - preset_gates_na - output_switches_na - amplifier_inputs_na - regulator_inputs_na
  let vp_mv = v(xcp.vp)*1e3
  echo "at vctrl = $v V"
  print vctrl_na vmid_na net_na vp_mv
  print preset_gates_na output_switches_na amplifier_inputs_na regulator_inputs_na other_na
  set vctrl_$tag = "$&vctrl_na"
  set vmid_$tag = "$&vmid_na"
  set net_$tag = "$&net_na"
end

let vctrl_leak_na = max(max(abs($vctrl_30), abs($vctrl_40)), abs($vctrl_50))
let vmid_leak_na = max(max(abs($vmid_30), abs($vmid_40)), abs($vmid_50))
let net_leak_na = max(max(abs($net_30), abs($net_40)), abs($net_50))
print vctrl_leak_na vmid_leak_na net_leak_na
.endc
.end
