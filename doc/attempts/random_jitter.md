# Attempts on random jitter

The integrated random jitter (10 kHz to 1 GHz) is an estimate. The model bench builds it from `.noise` of the
pump, the filter and the regulator, the ring's impulse sensitivity and a bound for the buffer and dividers, shaped
by the loop model at every loop row, and prints the worst row (`rj_ps`) with the share of each source. The limit is
5 ps at every corner. The model bench at each corner on febc70f (regulator gain split k = 0.3, R1 2.6 kOhm, C1
40 pF, C2 1.33 pF, 2.83 uA at pump code 0 at typical), schematic, reads:

| Corner | Estimate | Resistor | Regulator | Ring | Pump | Buffer and dividers | Worst row (band, reference, code) |
|---|---|---|---|---|---|---|---|
| typical | 9.09 ps | 6.67 ps | 5.96 ps | 1.11 ps | 0.84 ps | 0.80 ps | 0, 375 MHz, 1 |
| slow | 8.02 ps | 5.42 ps | 5.48 ps | 1.49 ps | 0.84 ps | 1.37 ps | 0, 375 MHz, 3 |
| fast | 9.50 ps | 7.06 ps | 6.20 ps | 1.06 ps | 0.82 ps | 0.51 ps | 0, 375 MHz, 0 |

The shares add in power. The same runs give the loop rows below, and the ldo bench on a copy of febc70f gives the
regulator rows (schematic). Every attempt below is compared with these figures, which a copy of febc70f run the same
way as the attempts reproduced to the printed digit.

| Corner | Least / greatest bandwidth | Least margin | Regulator bandwidth | Peaking | Supply rejection | Regulator power at 0.40 V |
|---|---|---|---|---|---|---|
| typical | 9.77 / 15.28 MHz | 64.3 deg | 265 MHz | 0 dB | -29.1 dB | 250 uW |
| slow | 12.37 / 18.25 MHz | 60.1 deg | 182 MHz | 0.07 dB | -25.1 dB | 232 uW |
| fast | 9.49 / 13.62 MHz | 61.1 deg | 372 MHz | 0.12 dB | -30.7 dB | 290 uW |

## Why the filter resistor and the regulator dominate

Inside the loop bandwidth the output follows the phase detector, so a noise current into `vctrl` appears at the
output as a phase of 2 pi N i / Icp. Above the filter's zero, R1's thermal noise reaches `vctrl` as a current of
density 4kT / R1, so its in-band output phase density is

S = (4kT / R1) (2 pi N / Icp)^2 = 4kT R1 (2 pi N / (Icp R1))^2.

The bandwidth sets Icp R1 for a given ring gain, so at a fixed bandwidth the density falls with R1 and the
resistor's share with the square root of R1. C1 and C2 must grow as R1 falls to keep the zero and the pole in
place, and Icp as 1 / R1.

The regulator follows `vctrl` with unity gain, so its own input-referred noise lands on the ring supply and moves
the ring's frequency with the ring's gain. At typical its output density is 5.5 nV/rtHz at 1 MHz, of which the
mirror loads `mld_o` and `mld_d` give 21 and 20 %, the main pair 16 % each and the replica pair 7 % each (`.noise`
of the model bench's regulator deck on febc70f, schematic). At a fixed current density the white noise of each of
these devices falls as 1 / gm, so doubling the currents of the error amplifier divides its share of the jitter by
up to the square root of 2. The pass device's replica and the replica load keep their currents and do not follow.

## Attempt 1: filter impedance halved

R1 1.3 kOhm, C1 80 pF and C2 2.66 pF. Every device of the pump's current path was drawn with twice its fins: the
unit `mpd` with its diode `mnd`, the up bias and its replica, the output sources, the steering gates and the preset
switches. Every code current doubles at the same current density, so the drain voltages and headroom stay where they
were. The trim chain, the dummy-node amplifier and the preset taps are unchanged. Runs of 2026-12-21: the model bench
at each corner on a copy of febc70f with these changes, schematic.

| Corner | Estimate | Resistor | Regulator | Ring | Pump | Buffer and dividers | Least / greatest bandwidth | Least margin |
|---|---|---|---|---|---|---|---|---|
| typical | 7.90 ps | 4.72 ps | 6.13 ps | 1.29 ps | 0.60 ps | 0.80 ps | 9.30 / 15.28 MHz | 64.3 deg |
| slow | 7.02 ps | 3.83 ps | 5.48 ps | 1.49 ps | 0.61 ps | 1.37 ps | 12.37 / 18.47 MHz | 60.2 deg |
| fast | 8.06 ps | 4.99 ps | 6.20 ps | 1.06 ps | 0.59 ps | 0.51 ps | 9.49 / 13.62 MHz | 61.1 deg |

The resistor's share fell by 0.707 at every corner and the pump's by 0.72. The code currents came out 2.000 times
those of febc70f (5.65 to 26.8 uA at typical). The cp_currents and leak benches on the same copy (schematic) still
meet their rows, with the mismatch a little higher:

| Corner | Mismatch, febc70f / attempt 1 | Code span | Largest step | Net leak, febc70f / attempt 1 |
|---|---|---|---|---|
| typical | 0.83 / 1.08 % | 4.75 | 1.257 | 0.20 / 0.23 nA |
| slow | 1.74 / 1.91 % | 4.57 | 1.262 | 0.22 / 0.17 nA |
| fast | 0.74 / 1.12 % | 4.79 | 1.257 | 0.29 / 0.33 nA |

The calibration chose a different code at 4 of the 24 loop rows at typical and 3 of the 19 at slow, and at none at
fast. At typical the least bandwidth moved to band 1 at 375 MHz, code 1 (9.30 MHz). With only R1, C1 and C2 of
febc70f's typical parameter file changed, the control logic's model (`build/rtl/pll_model --case calibrate`) chose
a different code at 2 of the 4 rows tried, so the gain count depends on the filter as well as on the ring. The
likely cause is the slower settling of the preset taps onto the larger C1 through the taps' 680 Ohm, but this was
not traced further. The noise sources are measured at the least-bandwidth row, which moved from 0.355 to 0.341 V,
and this is why the regulator's and the ring's shares at typical moved although neither block changed.

The added pump current at typical is 11 uA at code 0 and 53 uA at code 7 (supply current of the pump at `vctrl`
0.40 V with the pump idle, in a small operating-point deck on each copy's netlist, schematic), under 0.04 mW. The
filter capacitors grow from 41.3 to 82.7 pF. The estimate misses 5 ps at every corner.

## Attempt 2: regulator error amplifier at twice the current

The tails at 70 and 30 fins, the main pair at 140, the replica pair at 60 and the mirror loads at 192, so k stays
at 0.3 and every current density stays. The pass devices, the replica load and the output capacitor are unchanged.
Runs of 2026-12-21: the model bench and the ldo bench at each corner on a copy of febc70f with these changes,
schematic.

| Corner | Estimate | Resistor | Regulator | Ring | Pump | Buffer and dividers | Least / greatest bandwidth | Least margin |
|---|---|---|---|---|---|---|---|---|
| typical | 8.18 ps | 6.67 ps | 4.45 ps | 1.11 ps | 0.84 ps | 0.80 ps | 9.76 / 15.26 MHz | 64.4 deg |
| slow | 7.15 ps | 5.42 ps | 4.11 ps | 1.49 ps | 0.84 ps | 1.37 ps | 12.38 / 18.26 MHz | 60.1 deg |
| fast | 8.55 ps | 7.05 ps | 4.61 ps | 1.06 ps | 0.82 ps | 0.51 ps | 9.49 / 13.61 MHz | 61.1 deg |

| Corner | Regulator bandwidth | Peaking | Supply rejection | Regulator power at 0.40 V |
|---|---|---|---|---|
| typical | 260 MHz | 0 dB | -32.1 dB | 393 uW |
| slow | 179 MHz | 0.05 dB | -25.5 dB | 375 uW |
| fast | 363 MHz (run.log only) | 0.06 dB (run.log only) | -35.0 dB (run.log only) | 444 uW |

The regulator's share fell by 0.75 at every corner, not by 0.707, because the replica branch and the replica load
now carry a larger part of the noise (11 and 6 % at 1 MHz at typical). The regulator rows hold at typical and slow.
At fast the ldo bench did not measure its rows: its small-signal reference sweep, which is printed for reference
only, ends at 1 GHz and the doubled amplifier's small-signal bandwidth lies beyond it, so `ac_bw_hz` found nothing
and the run gave no value. The figures of the ring-running measurement in its run.log are those in the table. The
regulator draws 0.14 to 0.15 mW more. The estimate misses 5 ps at every corner.

## Attempt 3: filter at a quarter, pump at four times, regulator as in attempt 2

R1 0.65 kOhm, C1 160 pF and C2 5.32 pF, the pump's current path at four times its fins in the same way as in
attempt 1, and the regulator of attempt 2. Runs of 2026-12-21: the model bench and the ldo bench at each corner,
and the cp_currents and leak benches at each corner and the cp bench at slow, on a copy of febc70f with these
changes, schematic.

| Corner | Estimate | Resistor | Regulator | Ring | Pump | Buffer and dividers | Least / greatest bandwidth | Least margin |
|---|---|---|---|---|---|---|---|---|
| typical | 5.74 ps | 3.33 ps | 4.45 ps | 1.11 ps | 0.44 ps | 0.80 ps | 9.76 / 14.76 MHz | 64.4 deg |
| slow | 5.36 ps | 2.72 ps | 4.12 ps | 1.50 ps | 0.44 ps | 1.37 ps | 12.29 / 18.44 MHz | 60.2 deg |
| fast | 5.94 ps | 3.53 ps | 4.61 ps | 1.06 ps | 0.43 ps | 0.51 ps | 9.49 / 13.61 MHz | 61.1 deg |

The pump carries four times cleanly. The code currents came out 4.000 times (11.3 to 53.6 uA at typical), and the
code span and largest step lie within 0.1 % of febc70f's. The mismatch rose to 1.56, 2.21 and 1.85 % at typical,
slow and fast and the net leak to 0.30, 0.23 and 0.42 nA, inside their 5 % and 5 nA. The hold under preset at slow
is 0.0019 mV, against 3 mV. The regulator rows are those of attempt 2, because the ldo bench holds neither
pump nor filter, so the fast corner's regulator rows were again not measured. The added supply current at typical
is 33 to 158 uA in the pump (code 0 to 7) and 205 uA in the regulator, about 0.17 to 0.25 mW in all. The filter
capacitors grow to 165 pF, four times the 41.3 pF of febc70f. The calibration chose a different code at 1 of the 24
loop rows at typical (band 4 at 500 MHz, so the greatest bandwidth fell to 14.76 MHz) and at 2 of the 19 at slow.
The estimate misses 5 ps at every corner, by 0.36 to 0.94 ps.

## Outcome

No attempt reaches 5 ps at every corner. Attempt 3 comes nearest, at 5.74, 5.36 and 5.94 ps, for 124 pF more
filter capacitance and up to 0.25 mW more at typical, with the loop rows, the pump rows and the regulator rows at
typical and slow still met. Its largest share is now the regulator's (4.1 to 4.6 ps). With 4.6 ps from the
regulator at fast, every other source together may add no more than 1.9 ps in power, so a further step must cut the
regulator's own noise by more than doubling the amplifier does.

To adopt the filter and pump of attempt 3, the calibration's target (157 uA GHz/V) and the code currents it is
reckoned from (2.8 uA at code 0) would both scale by four in the logic's description and in the Python rule. Their
ratio, and so the logic's code boundaries, stays the same. The code changes above would have to be traced and the
taps' settling onto the larger C1 checked within the logic's tap wait. The ldo bench's reference sweep would have
to reach past the doubled amplifier's bandwidth, so that the fast corner's regulator rows are measured. The lock
bench would have to run at every corner, because neither its settling and transistor runs nor the model agreement
were run on any attempt.
