# Codes across temperature

The control logic calibrates band and pump code once, at start-up. `make drift` judges those codes at the other end
of the temperature range (`doc/drift.md`, model, from the model bench at each process corner and temperature end).
The run of 2026-12-21 on b8fb0fc misses the 20 MHz bandwidth limit in 4 of 18 cases, all with codes found at
125 C and judged at -40 C: 20.1 to 21.3 MHz.

## Analysis

The same codes were judged at both ends with the same parameter files (model):

| Codes found at | Bandwidth there | Bandwidth at the other end | Ring gain there / at the other end | Pump current at the other end |
|---|---|---|---|---|
| -40 C | 11.4 to 14.4 MHz | 0.73 to 0.77 times | 31 to 43 / 21 to 29 GHz/V | 1.12 to 1.13 times |
| 125 C | 13.5 to 16.3 MHz | 1.31 to 1.36 times | 18 to 25 / 27 to 37 GHz/V | 0.88 to 0.90 times |

The ring's gain at the lock point falls by a factor of about 1.46 from -40 to 125 C at every process corner, and
the pump current rises by about 1.12, so the product falls by about 1.3. The calibration at 125 C lands about 15 % higher
than at -40 C, because the logic counts the ring's gain but not the pump current, which is 12 % higher there for
the same code, and the trim step of 1.25 leaves each calibration up to 12 % from its target. The whole spread of the drift rows is 8.8 to 21.3 MHz, 2.42 to 1, against
the 2.5 to 1 of the bandwidth window, so moving the calibration's target cannot fit both ends with any margin.

A pump current that rises with temperature as the ring's gain falls would hold the product, but the sign-off
corners pair 125 C with the slow process and resistors 20 % high, so the slow corner's greatest bandwidth, 18.5 MHz,
would rise past its limit by as much as the drift falls (this is why the pump's bias branch was made nearly flat;
see the failure notes on the reference). What remains is a finer pump code, which narrows the calibration's error,
or a recalibration while running, which the logic cannot do without leaving lock.

No design change has been tried for this yet; the item stays in `signoff/pending`.
