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

## Attempt 1: pump current rising with temperature, measured by the calibration

Once the calibration measured pump current times R1 times ring gain with the pump's own current, the slow corner's
greatest bandwidth no longer depended on the pump's temperature slope, so the pump's bias branch in the reference
was made mostly PTAT (12/16 of the core, with a small CTAT part). At typical the code-4 current is 6.34 uA at -40 C
and 9.92 uA at 125 C (1.57 times), and the ring gain of band 4 between 0.40 and 0.46 V falls from 33.1 to
23.6 GHz/V (1.40 times), so their product at a fixed voltage moves by only 1.11 (model bench parameter files of
`make drift` on dc75012). `make drift` still misses in 4 of 18 cases, all with codes found at 125 C and judged at
-40 C: 20.1 to 21.3 MHz (doc/drift.md). The rest comes from the lock point: at -40 C the ring runs slower at a
given supply (band 4 gives 3.00 GHz at 0.40 V against 3.83 GHz at 125 C), so a band found at 125 C locks 40 to
60 mV higher at -40 C, where its gain is larger.

## Attempt 2: a purely PTAT pump branch

With the CTAT part removed and the PTAT mirror at 116 fins, the code-4 current at typical rises 1.95 times from
-40 to 125 C (5.26 and 10.25 uA, cp_currents bench) and the pump branch reads 10.1, 11.3 and 10.1 uA at the three
corners (iref bench). `make drift` on that copy did not finish: the pump deck of the model bench found no operating
point at the slow process and -40 C ("trouble with node ibias_cp"), in three runs with more Newton iterations and
the reference's core steered, so the drift rows of this attempt are not known. Not taken.

## Attempt 3

Not made in this session. Two ways remain: a steeper pump slope whose decks converge at every crossing, or a
recalibration of the code while running, which the logic cannot do without leaving lock. The item stays in
`signoff/pending`.
