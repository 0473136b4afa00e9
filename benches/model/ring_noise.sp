* ring stage noise at the bias points of its cycle
* stage 1 with input and output held at each point; its output current, through the held output, is the noise
* output, read by a current-controlled source because that source adds no noise
.param vring=0.40 band=1

vring vreg 0 {vring}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

vin in 0 dc 0 ac 1
vout out 0 dc 0
x1 in out vreg band0 band1 band2 0 ring_stage
hsense sense 0 vout 1

* the bias points (points, in_<k>, out_<k>) come as a file in the run folder, written by the extraction,
* because a list of any length cannot pass through .param lines
.include ring_noise_points.sp
.control
set wr_singlescale
set wr_vecnames
let k = 0
while k < points
  let input = in_$&k
  let output = out_$&k
  alter vin dc = $&input
  alter vout dc = $&output
  * up to 100 GHz for the band switches, which are read at the carrier's harmonics
  noise v(sense) vin dec 10 1e3 1e11 1
  * every point's spectrum is noise1, because the plots of the last point are destroyed
  setplot noise1
  wrdata ring_noise_{$&k}.dat onoise_spectrum onoise_n.x1.nmn onoise_n.x1.nmp onoise_n.x1.nms0 onoise_n.x1.nms1
  + onoise_n.x1.nms2
  destroy all
  let k = k + 1
end
.endc
