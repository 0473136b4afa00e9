* fixed band and pump codes, preset released, enabled: the whole-loop run of make lock-full, without the logic
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vtrim0 trim0 0 {vdd*(trim-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*floor(trim/4)}
vpreset preset 0 0
vcal cal 0 0
vhold_ref hold_ref 0 0
vhold_fb hold_fb 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
ven en 0 {vdd}
