# Attempts on the pump's random mismatch

The pump's own rows `pump_updown_random` (largest up/down mismatch, worst of 25 samples, 15 % at most) and
`pump_static_error` (12.5 ps at most) come from the pump_mismatch bench: 25 fixed seeds at every corner, a
threshold offset of 20 mV over the root of the fin count on every device of cp, cp_amp and iref, drawn as the
duty bench draws its sample (schematic). The static error of a sample is its up/down mismatch over the weaker
current times the time both currents are on (46, 60 and 80 ps at fast, typical and slow, pulse deck of the same
bench), plus its idle leak over a 375 MHz period and the aligned cycle's charge, as time.

In lock the weaker current carries the phase error, and the calibration measures it, so the mismatch costs static
phase error first. The loop's bandwidth over the same samples is an item of its own (doc/model.md, Model bench).

## Analysis

The up current is slaved to the down current by a replica branch: `mnrep` copies the down source `mndn`, the
replica amplifier sets `vbp` so that `mprep` carries the same current, and `mpup` copies `mprep`. At the drawn
sizes (`mndn` 16 fins, `mnrep` 8, `mpup` 24, `mprep` 12, all in weak inversion) the two pairs give threshold
differences of 8.7 and 7.1 mV at one sigma, and at 1/(n UT), about 28 per volt, a current mismatch near 31 % at
one sigma. The worst of 25 samples then lies near 2.5 sigma. Meeting 15 % needs a sigma near 6 %, about five
times less, or some 25 times the fins in the four devices. The static error row is harder still: at the slow
corner 80 ps both on leaves 12.5 ps for a mismatch of 15 % with nothing for the leak and the aligned charge.

## Attempt 1: trim chain at sixteen times the fins (not kept)

Every mirror of the trim chain and the unit devices went to 16 times the fins at l=960n, with the ratios kept.
The spread of the code-4 current fell, but the iref core alone gives a sigma near 11 % (8 seeds at typical,
offsets on iref alone) and the pump's own devices 12 to 14 %. Worst over 25 samples (pump_mismatch bench, this
change, schematic): up/down 96.2 % at typical and 74.2 % at the slow corner, static error 115.3 and 101.6 ps,
code-4 current spread 49.0 and 37.9 %, all on seed 1.

The long chain was then taken out again. Its diodes of l=960n fed devices of l=60n, which do not copy in the
ratio of their sizes, and the aligned charge at the fast corner and 125 C rose to 5.06 ps. With the diode lengths
matched that was mended, but the chain's slow bias nodes made the pump deliver 0.16, 0.37, 0.71 and 0.91 of its
current times the extra error in the four cycles after a phase step (lock bench at typical, stepped run less its
unstepped twin), so the fitted loop-gain scale fell to 0.66 to 0.68 and `model_agreement` read 32 to 34 %. With
the chain at its drawn sizes and every other part of this change kept, the scale is 1.04 (lock bench, typical).

## Attempt 2: output devices and replicas at 16 and 32 times the fins

The up devices and their replica went to 384 fins and the down devices to 512, all at l=1920n, with the replica
at the output current and `mpdio` at l=120n so that it can still pull `vbp` down. The worst up/down mismatch fell
to 16.2, 16.9 and 20.0 % and the static error to 22.0, 33.1 and 21.3 ps (typical, slow, fast). The switched
nodes grew by the output devices' drain capacitance: `reset_margin` fell to 0.89 to 1.29 against 1.5, the aligned
charge rose to 12 to 20 ps and the slow corner's systematic mismatch to 5.15 %. Not kept.

## Attempt 3: eight times the fins, and longer devices at the drawn fins

At eight times the fins the worst up/down mismatch was 36.6 % and the static error 33.6 ps at typical. Longer
devices at the drawn fin counts made it worse (77.5 %), since the specification's offset does not fall with
length and the longer devices sit deeper in weak inversion at these currents.

## Attempt 4: trim chain at sixteen times the fins at the drawn length

With the chain's fins multiplied by 16 at l=60n (the unit diode `mnd` kept at 16 fins, so that the output mirrors
keep their ratio), the loop-gain scale of the lock bench at typical is 1.033 (`agree_pct` 3.28 %), so the slow
answer to a phase step of attempt 1 came from the chain's length, not its fins. The sample deck's DC sweeps with
this chain converged only after long gmin stepping at typical and not at all for seeds 2 and 4 at the fast corner
(in the calibration hold, "trouble with release-instance shold"), so its loop rows over the samples were not
obtained and the change is not taken. A smoother release of `vctrl` in the sample deck (a conductance scaled by the
state in place of the switch) converged for seed 4 at the fast corner but took 45 s for the one sample.

## Where this leaves the rows

With the chain at its drawn sizes, as landed, the worst up/down mismatch over 25 samples is 97.2 % at typical and
116.9 % at the fast corner, and the static error 116.9 and 131.6 ps (pump_mismatch bench of each corner alone,
schematic). Seed 1 at the fast corner gives 2.65 uA up against 8.74 uA down at code 4: the replica loop that
slaves the up current to the down current does not hold under these offsets. Both rows stay in `signoff/pending`
with these figures. A mismatch this small needs output sources of several
hundred fins behind a stage that keeps their drain capacitance off the switched nodes, which the 165 mV of headroom
for the up source at 0.50 V does not leave room for as drawn.

## Attempt 5: the pump at fourteen times, stacked down path and equal up replica (not landed)

A rebuild of the pump along the lines of the noise-and-matching plan was drawn on a copy of the design and run
bench by bench at the three corners (schematic, `signoff sim` of single benches). It is not on main yet, because its
phase detector rows were not met again before the end of the work, and the lock bench was not run on it.

| Part | As drawn on the copy |
|---|---|
| filter | R1 185 Ohm, C1 560 pF, C2 18.6 pF |
| code reference | the 10 uA of the reference into columns of six-high stacks, 125 fins a device at code 0; `trim0` and `trim1` take columns away at their gates, `trim2` adds an output column of 1.25^4 - 1 |
| down source | one mirror of six-high stacks, 503 fins a device (725 for the `trim2` column), 43 uA at code 0 and 105 uA at code 4 (typical) |
| up source | 2400 fins at l=40n in weak inversion, with a replica of the same size; a replica loop holds both drains at `vctrl`, so the up current equals the replica of the down source |
| current reference | its core in six-high stacks |
| switches | transmission gates of 112 fins a side |
| holds | one amplifier sensed at `vmid` drives `vmid` in either hold and `vctrl` as well in preset: preset source 17.9, 25.5 and 11.6 Ohm, calibration hold 2.3, 5.6 and 1.4 Ohm (1.3, 2.5 and 0.9 % of R1) at typical, slow and fast |

Figures of those runs, typical / slow / fast:
- cp_currents: code 4 at 0.40 V 107 / 108 / 120 uA, code span 4.70 / 4.62 / 4.73, largest step 1.257 / 1.259 /
  1.257, systematic up/down 1.07 / 1.02 / 0.89 %.
- Model bench with the 14 times pump: loop bandwidth 9.38 to 14.5 / 10.4 to 16.7 / 9.31 to 13.4 MHz, phase margin
  64.4 / 61.5 / 60.4 deg, R1's share of the jitter estimate 1.88 / 1.59 / 1.89 ps against its 2.0 ps budget (an
  estimate, at the old counts).
- Pump mismatch bench (25 samples, before the phase detector joined the sample): worst up/down mismatch 5.0 to 8.0 %
  and static error 13.3 to 19.8 ps over the corner runs made, against 15 % and 12.5 ps.
- cp_cal step 20.1 / 26.4 / 16.6 mV with `cal_settle` 0 %, leak 2.03 / 1.51 / 2.90 nA, preset hold 0.03 to 0.04 mV.
- Phase detector with the 14 times switches, typical: reset margin 0.88, dead zone 34.6 %, skew 10.7 ps and aligned
  charge 7.3 ps, against 1.5, 20 %, 5 ps and 5 ps. The switches need the matched buffers of the plan between the
  phase detector and the pump before this pump can land.

The up/down mismatch of this attempt is within its row, so the replica of equal size in weak inversion answers the
mismatch of the landed pump. The static error is still over 12.5 ps: 6 % of a 60 ps both-on time is under 4 ps, so
most of it is the aligned cycle's charge of the larger switches, which the buffers are to bring down.

Two more points of those runs must be settled before it lands. The cp bench, which now also runs the settling onto
the middle tap from 0.60 V for 170 reference periods at 500 MHz, took 111 to 114 CPU-seconds a corner. The fault
`tap_node_floating`, redrawn on the new hold lines, read 45.7 nA at typical and 5.94 nA at fast (125 C) against
5 nA, but its faulted run at the slow corner and -40 C found no operating point, and a run that stops is a
failure to run, not a caught fault.
