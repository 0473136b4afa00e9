# Attempts on the model agreement row

The row asks that the transistor loop and the loop model agree within 20 % over the cycles after a reference phase
step (Specification, loop rows). Every figure below comes from the lock bench on the schematic; the model side is
`model/loop.py` on the parameter file that the same run's characterisation wrote.

## Attempt 1: step after the first loop's judged cycles

The first version of the step ran the transistor loop with the co-simulated logic, from the first loop's start,
and compared its errors after the step with the model's from its own lock. It read 67.7 % at typical. The transistor
run itself was out of lock: its error moved by over 80 ps across the judged cycles before the step, so the
comparison measured the start-up drift and not the loop's response.

## Attempt 2: transistor run started in lock, model started from its departure

The transistor run now starts in lock (README, "Lock bench"), the reference steps 20 ps later at the edge after the
aligned one, and the model starts from the transistor loop's error, `vctrl` and `vmid` at the aligned edge, taken
as departures from the transistor loop's lock. Runs of 2026-12-21 (`signoff sim signoff/pll.toml lock --corner
NAME`, each corner alone):

| Corner | Band / code | Largest difference over ten cycles, share of the step |
|---|---|---|
| typical | 4 / 3 | 21.0 % |
| slow | 2 / 5 | 9.36 % |
| fast | 7 / 2 | 20.9 % |

At typical and fast the transistor loop pulls the error back faster than the model does.

## Attempt 3: buffer self-bias settled before the judged cycles

Reading the typical run of attempt 2 cycle by cycle showed the pump charge of every judged cycle within about 0.7 ps
of pump current times error, and a lock-point deck run by hand to 30 ns showed the output frequency falling by
420 ppm between 5 and 20 ns at a fixed `vctrl`, while the buffer's self-bias settled (doc/failures.md, "Buffer
self-bias still settling in the transistor run"). The transistor ring was slowing by itself through the judged
cycles. The lock-point runs and the transistor run now hold the buffer's input at the estimated settled point
through the supply ramp, and the lock point is measured with the buffer settled. Runs of 2026-12-21, each corner
alone (`signoff sim signoff/pll.toml lock --corner NAME`, schematic):

| Corner | Band / code | Largest difference over ten cycles, share of the step | Held within, of the settled error |
|---|---|---|---|
| typical | 4 / 3 | 15.4 % | 22.8 ps |
| slow | 2 / 5 | 24.1 % | 18.5 ps |
| fast | 7 / 2 | 3.57 % | 20.0 ps |

Typical and fast now agree within the row. The slow corner got worse: in attempt 2 the buffer's drift had hidden
a difference of the pump side. Read cycle by cycle in the slow run (filter charge from `vctrl` and `vmid` in the
middle of each cycle, capacitors at the corner's scale), each judged cycle moves 0.79 to 0.85 times the charge
that the pump's DC current at code 5 would move in the width of the error, so the transistor loop pulls back more
slowly than the model, whose phase detector gain is that DC current. The pump's switches at the slow corner and
125 C turn on in about 23 ps, a third of the pulses here, and the characterisation measures the current of long
pulses only.

What is left: characterise the gain of phase detector and pump together, as charge per second of phase error for
pulses of the judged width, at each code and corner, and use it in the model's phase detector in place of the DC
current. That changes the loop rows as well, and the parameter files of the logic bench with them. Not done in this
session.

## Attempt 4: logic in the loop, settling run ended once flat, transistor start resumed as the judged run

Nothing in the comparison changed. What changed is the state that both sides start from: the settling run now
ends once its mean error is flat within 1 ps over two windows of 16 cycles, so its settled error moved (typical
2.62 to 4.12 ps, slow -0.29 to 2.57 ps, fast 1.12 to 3.13 ps); the transistor run's start runs pause past the
aligned edge and the last of them is resumed as the judged run; and the co-simulated logic drives the codes
through kit inverters. Runs of 2026-12-21, each corner alone (`signoff sim signoff/pll.toml lock --corner NAME`;
typical from the transistor part of the bench run again on that run's settling and lock-point results,
schematic):

| Corner | Band / code | Largest difference over ten cycles, share of the step | Held within, of the settled error |
|---|---|---|---|
| typical | 4 / 3 | 11.0 % | 21.5 ps |
| slow | 2 / 5 | 15.3 % | 18.0 ps |
| fast | 7 / 2 | 9.87 % | 22.1 ps |

Every corner now lies within the row, and the row is no longer in `signoff/pending`. The slow corner's pump still
delivers less than its DC current in short pulses (attempt 3), and the figure moved by 9 points with the start
state alone, so the margin of the slow corner is not one to rely on; the pulse gain of attempt 3 is still the
better model.

## Attempt 5: a fitted loop-gain scale, and the response taken against an unstepped twin

The figure now also fits the loop-gain scale that best matches the ten cycles (doc/model.md, Agreement with the
transistors), because in ten cycles the loop corrects only 73 to 80 % of the step and the step figure alone passed
a model with 0.55 to 1.2 times the transistors' gain. Against the stepped run alone the scale read 0.80, 0.79 and
0.70 at typical, slow and fast (lock bench, schematic, with the regulator's gain and poles interpolated in the
model), and the row missed at the slow and fast corners.

The cause was the start, not the loop: run again from the same start without the step, the transistor loop drifts
by 2 to 4 ps over the judged cycles, and the fit read that drift as slow correction. Taken as stepped run less
unstepped twin, the pump's extra charge per cycle is 1.00 to 1.05 times its DC current times the extra error, the
filter replayed from the measured charges matches the run within 3 uV, and the fitted scale is 1.02 to 1.05. This
also removes the pulse-gain explanation of attempt 3: against its twin the slow corner's pump delivers its full
current. The ring's frequency had a share too at the slow corner and -40 C: the lock-point deck drove the band code
from ideal sources while the logic's kit inverters drive it in the loop, which left the loop's ring 0.13 % slow
there (doc/failures.md).

With the final pump of this change (trim chain at its drawn sizes), lock bench runs of each corner alone
(`signoff sim signoff/pll.toml lock --corner NAME`, schematic) read a scale of 1.040, 1.039 and 1.034 and an
`agree_pct` of 4.04, 3.86 and 3.41 % at typical, slow and fast. A trim chain at 16 times the fins and l=960n read
0.66 at typical and was taken out (doc/attempts/pump_mismatch.md).
