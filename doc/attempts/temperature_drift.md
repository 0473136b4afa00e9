# Codes across temperature

The control logic calibrates band and pump code once, at start-up. `make drift` judges those codes at the other end
of the temperature range (`doc/drift.md`, model, from the model bench at each process corner and temperature end).
The run of 2026-12-21 on b8fb0fc, with the pump's bias branch nearly flat over temperature, missed the 20 MHz
bandwidth limit in 4 of 18 cases, all with codes found at 125 C and judged at -40 C: 20.1 to 21.3 MHz. With the
mostly PTAT bias branch of attempt 1 every case holds (attempt 3).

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
`make drift` on dc75012). The 4 of 18 misses first given here for this branch (20.1 to 21.3 MHz) are the figures of
the b8fb0fc run with the flat branch, and they were not reproduced. The parameter files of attempt 3, from the same
circuits, judged with the control model built from dc75012, give 0 of 18 misses and 10.7 to 14.8 MHz, the same
table that was committed with this attempt.
At -40 C the ring runs slower at a given supply (band 4 gives 3.00 GHz at 0.40 V against 3.83 GHz at 125 C), so a
band found at 125 C locks higher at -40 C, where its gain is larger, but the pump current falls by more than that
gain rises.

## Attempt 2: a purely PTAT pump branch

With the CTAT part removed and the PTAT mirror at 116 fins, the code-4 current at typical rises 1.95 times from
-40 to 125 C (5.26 and 10.25 uA, cp_currents bench) and the pump branch reads 10.1, 11.3 and 10.1 uA at the three
corners (iref bench). `make drift` on that copy did not finish: the pump deck of the model bench found no operating
point at the slow process and -40 C ("trouble with node ibias_cp"), in three runs with more Newton iterations and
the reference's core steered, so the drift rows of this attempt are not known. Not taken.

## Attempt 3: the pump deck converging at every temperature end

The circuits are those of attempt 1. The pump deck of the model bench set only the reference's core (`vn`, `pb`) as
a nodeset, and at the slow process and -40 C the operating point of the first preset tap then failed through gmin
stepping, source stepping and the transient start, with the reference's gate-source branch (`vg`, `vg_d`) at nan. So
`make drift` stopped before its table. The nodeset now also holds `vg`, `vg_d`, `ctat` and the pump's bias input
near their running values, and the deck gives all 22 values at each process corner at -40, 25 and 125 C. Where the
old nodeset converged, the values agree within 0.1 %, the solver's relative tolerance. The model bench at the three
sign-off corners gives the same rows with either nodeset (least bandwidth 9.15, 10.0 and 9.44 MHz, greatest 16.4,
16.0 and 13.8 MHz, margin 64.2, 62.4 and 60.9 deg at typical, slow and fast, model), and of its other figures only
the pump offset at typical moves (-8.61 to -8.91 nA).

`make drift` on ad45b81 with that deck (model, parameter files from the schematic, 2026-12-22) misses in 0 of 18
cases. The bandwidth lies between 10.2 and 16.7 MHz and the phase margin is 62.1 deg or more. For each case the
same band and code were also judged at the end where they were found:

| Corner | Codes found at | Bandwidth there | Bandwidth at the other end | Ratio | Lock point moves | Ring gain at the lock point changes | Pump current changes |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | -40 C | 12.3 to 15.3 MHz | 13.2 to 16.7 MHz | 1.08 to 1.10 | -37 to -36 mV | 0.68 to 0.69 times | 1.56 to 1.57 times |
| tt_0p70v_25c | 125 C | 11.9 to 13.8 MHz | 10.9 to 12.6 MHz | 0.91 to 0.92 | +23 to +27 mV | 1.45 to 1.46 times | 0.64 times |
| ss_0p665v_125c | -40 C | 12.4 to 12.8 MHz | 13.3 to 13.9 MHz | 1.07 to 1.08 | -45 to -39 mV | 0.67 to 0.68 times | 1.56 to 1.58 times |
| ss_0p665v_125c | 125 C | 11.1 to 11.9 MHz | 10.2 to 10.8 MHz | 0.91 to 0.92 | +29 to +35 mV | 1.44 to 1.47 times | 0.63 to 0.64 times |
| ff_0p735v_m40c | -40 C | 10.7 to 11.3 MHz | 11.2 to 11.9 MHz | 1.05 | -40 to -26 mV | 0.67 to 0.68 times | 1.56 times |
| ff_0p735v_m40c | 125 C | 11.2 to 11.9 MHz | 10.7 to 11.3 MHz | 0.95 to 0.96 | +26 to +40 mV | 1.48 to 1.49 times | 0.64 times |

The ring's gain at the lock point falls by 1.44 to 1.49 times from -40 to 125 C, the lock point's move included,
and the pump current of a code rises by 1.55 to 1.58 times, so the bandwidth at the other end stays within 10 % of
the bandwidth where the codes were found. No change to the design was needed.

At -40 C the ring deck gave no whole period at 0.34 V in some bands that do run at 0.30 V (bands 5 and 7 at
typical, band 2 at slow). The calibration interpolates the ring's points linearly and takes that point as 0 Hz, so
at the slow process and -40 C band 2 at 375 MHz is calibrated to code 1 on a gain of 46 GHz/V between 0.34 and
0.40 V, and the model bench's own least bandwidth there reads 6.59 MHz. The search picks band 1 there. The cases of
the table calibrate only at the end where the codes are found, where none of their bands has such a point, and the
loop model fits its curve to the points that run, so the table is not affected.
