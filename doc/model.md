# Loop model and model bench

## Loop model

`model/loop.py` writes the loop as the product of its blocks' transfer functions, with s = j2πf:

| Block | Transfer function |
|---|---|
| phase detector and pump | Icp / 2π, in amperes per radian, with Icp the weaker of the code's up and down currents at 0.40 V, because in lock the weaker current's pulse carries the phase error |
| filter | (R1 + 1/sC1) in parallel with 1/sC2 |
| regulator | g times the product of 1 / (1 + s/2πp) over its fitted poles p, with g and the poles interpolated at the lock point between the three measured inputs (0.30, 0.40 and 0.50 V) and held beyond them |
| ring | 2πK / s, with K the slope of the band's fitted tuning curve at the ring supply of the lock point |
| divider | 1/8 |
| sampling | exp(-sT/2), T the reference period |

The tuning curve of a band is a least-squares cubic through the points where the ring runs (a quadratic with four
points, none with fewer than three). The ring supply follows the control voltage through the regulator's DC map,
piecewise linear through its three measured points, so the lock point is the control voltage whose supply gives
eight times the reference. Pole time constants, not frequencies, are interpolated, so that a pole resolved at one
point and not at the next fades out towards it. The closed loop is output phase over reference phase, 8G/(1 + G). Its
bandwidth is the lowest frequency at which it falls 3 dB below its low-frequency gain, and the phase margin is taken
at the unity crossing of G.

`Loop.phase_step` and `Loop.settle` give the phase error, nearest feedback edge minus reference edge, at each
reference edge of a cycle-by-cycle run. The phase detector is tri-state with no dead zone and no reset width. Each pump pulse lasts
from the first of the two edges to the second, and the filter and regulator are propagated exactly for a constant
current between events, together with the integral of the ring supply. The feedback phase advances by the tuning
curve at the mean supply of each step, 32 steps a reference period, and each feedback edge is found by a bracketed
secant search on the exact propagation. `phase_step(step, cycles)` starts from lock with the reference edges moved earlier by the
step, so the first error is close to +step. `settle(error, cycles, vctrl, vmid)` starts from a stated phase error
and filter voltages, with the regulator settled at `vctrl`.

## Model bench

The model bench (`scripts/model_bench.py`, decks in `benches/model/`) characterises the blocks at the corner, writes
the parameter file into its run folder, and runs the loop model with the codes that the control logic chooses.
`scripts/characterise.py` holds the characterisation, so that the lock bench can import it.

| Deck | Blocks | Measured |
|---|---|---|
| `ring.sp` | ring and buffer from a fixed ring supply, clock outputs at 10 fF and the divider tap at the divider's clock gates | output frequency at `clkp` and ring supply current at 0.30, 0.34, 0.40, 0.46 and 0.50 V, every band |
| `pump.sp` | current reference, pump and filter, operating points | up and down current of every code at 0.40 V, the three preset taps and the source resistance of the middle one, and the source resistance of the calibration hold at `vmid` (`cal_ohm`) |
| `ldo.sp` | current reference, regulator and ring in band 3 | gain from control input to ring supply at eight tones from 40 MHz to 1 GHz, ring running, at inputs of 0.30, 0.40 and 0.50 V |
| `pump_mismatch/sample.sp` | current reference, pump and filter with a seeded threshold offset on every device of iref, cp and cp_amp, one DC sweep over the states | each sample's up and down current of every code and the control voltages at which the calibration hold settles with neither current, up alone and down alone |
| `edges.sp` | phase detector loaded by the pump, two divider stages | reset pulse and delay of the phase detector with aligned inputs, divider clock to output |

The ring run starts from a supply ramp with `uic`, with the buffer's input at its bias, and holds each supply point
in turn. The first window starts after 2 ns and each later one 0.5 ns after the step to the new supply. Every band
reads over 3 ns at 0.30 V and 1.5 ns at 0.34 V. From 0.40 V up band 7 reads over 1.5 ns and a faster band over a
window shortened by its period, in the ratio (5 + band) / 12, so that every window holds two or more periods. A point where the output does not swing rail
to rail, or shows fewer than two rising edges in its window, is written as 0 Hz. The
regulator's gain at each tone comes from a Hann-windowed transform over 25 ns that starts 8 ns into the run. Poles
are fitted to the complex gain one at a time, and a further pole is kept only when it halves the residual and lies
below 4 GHz; a pole that is not resolved is written 0.

The codes of the nominal die come from the control logic's closed-loop model, `build/rtl/pll_model`. Where it is
missing the bench fails. `scripts/codes.py` holds the same calibration rule in Python (`StandIn`): the three counts
at a code from the ring's curve through the regulator's DC map, the smaller step times the reference code, the
logic's integer boundaries, the candidate code and the one further step. `tests/test_codes.py` compares it with the
logic's model for every band at the three references on the three corner files, and lists each case where a count
differs by one at a boundary. The option `--stand-in` uses it for the nominal die too, for the script tests and
development; no configuration uses it.

The loop is judged for every band that reaches into 3.0 to 4.0 GHz over the control window, at 375, 437.5 and
500 MHz wherever the band reaches eight times the reference inside the window, at that control voltage, with the
code that the calibration chooses for that band and reference. The pump_mismatch bench judges the loop again for
each of its 25 mismatch samples of the pump, with the corner characterised as here, that sample's up and down
currents, and the code that the logic's rule (the stand-in) picks from the counts at that sample's own hold
voltages. It prints the worst of the samples as `samples_bw_min_mhz`, `samples_bw_max_mhz` and `samples_pm_min_deg`, with the
seed, band, code and reference of each, and the number of samples (`samples`). The rows `loop_bw_low`, `loop_bw_high` and
`loop_phase_margin` still judge the nominal die: over the samples the bandwidth leaves 8 to 20 MHz at typical and
at the fast corner, so the sample figures are an open item in `signoff/pending`. The noise sources are measured
once, at the nominal die's least-bandwidth row.

## Parameter file

One file a corner, `tests/cases/model_params_<corner>.txt`, is written by `make model-params`. Its first line names
the run. Each further line holds a key and a value in SI units, and readers ignore keys they do not know.

| Key | Meaning |
|---|---|
| `ring_volts_N` | ring supply of point N, 0.30, 0.34, 0.40, 0.46 and 0.50 V |
| `ring_hz_B_N` | output frequency of band B at point N, 0 where the ring does not run |
| `ring_amps_N` | ring supply current at point N, band 3 |
| `pump_amps_T` | pump up current of code T at a control voltage of 0.40 V |
| `pump_mismatch` | largest difference of up and down current over the codes, as a share of their mean |
| `r1_ohm`, `c1_farad`, `c2_farad` | filter with the corner's scale and wire loads |
| `preset_ohm`, `tap_volts_0..2` | source resistance of the middle tap, and the three taps |
| `cal_ohm` | source resistance of the calibration hold at `vmid` |
| `ldo_bw_hz`, `ldo_pole_1_hz` to `ldo_pole_3_hz` | regulator closed-loop bandwidth with the ring running, and its fitted poles, at 0.40 V |
| `ldo_vin_volts_N`, `ldo_vreg_volts_N`, `ldo_gain_N`, `ldo_bw_hz_N`, `ldo_pole_K_hz_N` | regulator input, mean output, low-frequency gain, bandwidth and poles at input point N (0.30, 0.40, 0.50 V) |
| `pfd_reset_s`, `pfd_delay_s` | phase detector output pulse with aligned inputs, and reference edge to `up` |
| `div_delay_s` | divider clock to output, both output edges |
| `vdd_volts`, `temp_c` | the corner |

## Agreement with the transistors

The lock bench compares the model with its transistor run (`scripts/agreement.py`). At the reference edge after the
aligned one the reference steps 20 ps later, so the error (feedback minus reference) drops by the step there. The
step stays inside the lock criterion's 25 ps, so the same ten cycles are judged for lock.

The run started in lock is not at equilibrium: filter charge, regulator offset, buffer bias and static error still
settle, and the error drifts by 2 to 4 ps over the judged cycles without any step. The bench therefore runs the
judged deck twice from the same start, once with the step and once without, and takes the difference of the two
runs' errors at each reference edge as the loop's response. It fails if the two runs differ by more than 0.05 ps
before the step, or if their judged reference edges are not exactly one step apart. The model's response is
`Loop.settle` from its own lock point with the reference moved by the step from its next edge on.

`agree_pct` is the larger of two figures. The step figure (`agree_step_pct`) is the largest difference of measured
and predicted response over the ten cycles, as a share of the step. The gain figure (`agree_gain_pct`) is the
distance from 1 of the loop-gain scale (`agree_scale`, the model's pump current times s) that best fits the ten
cycles in least squares, searched over 0.3 to 3, as a percentage. In the model's own response a loop with 0.6 or
1.6 times the gain reads over 20 % on the gain figure where the step figure alone can stay under it
(`tests/test_agreement.py`).

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an estimate.
The model bench measures each source at the corner, and `model/jitter.py` carries it to the output through the
loop's transfer functions from `model/loop.py` and integrates the single-sideband phase noise L(f) from 10 kHz to
1 GHz. The jitter is the root of the integral of 2L over the output frequency times 2 pi. Each segment between grid
points is integrated as a power law, and a bin that stands 10 dB above the median of its four neighbours is taken
as a discrete line and left out.

| Source | Measured by | Reaches the output as |
|---|---|---|
| ring | 30 charge kicks of 0.25 fC into stage 1's output of one ring beside an untouched copy (`ring_isf.sp`), and `.noise` of one stage held at the 30 bias points of its cycle (`ring_noise.sp`) | free-running L(f), high-passed by 1/(1 + G) |
| filter resistor R1 | `.noise` of the filter with `vctrl` held (`pump_noise.sp`) | its Norton current into `vctrl`, through Z_F H_reg 2πK/s / (1 + G) |
| pump, its amplifier and current reference | `.noise` with up and down steered to `vctrl` held at the lock point (`pump_noise.sp`) | the same, gated by the phase detector's reset pulse |
| regulator and its current reference | `.noise` at `vreg` with `vin` held, the running ring as a noiseless conductance of its mean current over `vreg` (`ldo_noise.sp`) | 2πK/s / (1 + G) on the ring supply |
| buffer and feedback dividers | device noise at each path node integrated over its whole transition at its largest held level (`edge_noise.sp`) | an upper bound, added in quadrature in full |

The ring's timing sensitivity h(t) is the shift of its later edges per kick charge. With S the one-sided current
noise of each device at the node, its white part taken between 100 MHz and 1 GHz, the free-running ring gives

    L(f) = 3 f0^2 / (2 f^2) * sum over devices of ( <h^2 S_white> + <h sqrt(S - S_white)>^2 )

where the mean is over one period and the factor 3 counts the three alike stages. Flicker enters through the mean
of h times each device's own amplitude, because it is slow against a period. The band switches reach the node
through their capacitors, so their noise is read at the carrier's harmonics. A kick of twice the charge at one
phase checks the linearity (within 1 % at every corner).

The pump's currents reach `vctrl` only for the reset pulse of each reference period, a share d of it: the white
part of their noise keeps d of its power and the flicker part d squared. Inside the loop bandwidth a current into
`vctrl` is referred to the reference phase by 2πN/Icp.

The sources are measured once, at the loop row of least bandwidth. Every loop row is then judged with them: the
ring keeps its timing noise, so its L scales with the square of the output frequency, the pump's noise scales with
its code's current, and the filter's and regulator's are taken as measured. The bench prints `rj_ps` for the worst
row, its band, code and reference, with each source's share at that row (`rj_worst_row_ring_ps` and the like).
Each source's own largest share over every loop row is printed apart, with its band, code and reference
(`rj_ring_ps`, `rj_resistor_ps`, `rj_regulator_ps`, `rj_pump_ps`, `rj_buffer_and_dividers_ps`), because each
source is budgeted at its own worst row. A test holds R1's share to the closed form 4π²kTN·Kv/Icp of a type-2 loop,
which it must exceed by 0 to 12 % with the sampling delay and the regulator's poles. The reference clock's own noise and the phase detector's timing noise
are not counted. The ring's small-signal conductance is 3 to 8 times its mean current over `vreg`, which moves the
regulator's output pole but not its noise below the regulator bandwidth, where its input-referred noise sets it.

On febc70f the model bench (schematic) gives:

| Corner | Worst row | Total | Ring | R1 | Regulator | Pump | Buffer and dividers (bound) |
|---|---|---|---|---|---|---|---|
| tt | band 0, code 1, 375 MHz | 9.09 ps | 1.11 ps | 6.67 ps | 5.96 ps | 0.84 ps | 0.80 ps |
| ss | band 0, code 3, 375 MHz | 8.02 ps | 1.49 ps | 5.42 ps | 5.48 ps | 0.84 ps | 1.37 ps |
| ff | band 0, code 0, 375 MHz | 9.50 ps | 1.06 ps | 7.06 ps | 6.20 ps | 0.82 ps | 0.51 ps |

The free-running ring reads -89.8, -88.5 and -91.0 dBc/Hz at 1 MHz (the least-bandwidth row at each corner), and
the noise runs take 27 to 41 s of CPU a corner, most of it in the buffer and divider bound. `doc/phase_noise.png`
shows the output phase noise by source at typical (`make phase-noise`). The estimate misses the specification's
5 ps at every corner; doc/attempts/random_jitter.md holds the analysis and the attempts.
