# Transmit clock PLL, 3.0 to 4.0 GHz, ASAP7

This is the transmit clock PLL of a 6 to 8 Gb/s half-rate serializer. It multiplies a 375 to 500 MHz reference by 8
with a three-stage inverter ring on a regulated supply, on the ASAP7 low-threshold FinFET models at 0.7 V. The ring
supply comes from a replica-compensated linear regulator: a main and a replica transconductor sum at the pass
devices' gates, loaded by diode-connected NMOS and PMOS replicas of the ring, so that the whole loop gain rejects
supply noise while the output pole stays dominant. Band and pump codes are set at start-up by a control logic that
runs on the reference clock.

```
 ref ──►┌─────┐ up/dn ┌────┐ vctrl ┌─────┐ vreg ┌──────┐  ┌─────┐──► clkp, clkn
        │ PFD ├──────►│ CP ├───┬──►│ LDO ├─────►│ RING ├─►│ BUF │
  fb ──►└─────┘       └──▲─┘   LF  └─────┘      └──▲───┘  └──┬──┘
   ▲          iref, trim │ preset, sel          band[2:0]    │ clkdiv
   └──────── ÷2 ◄── ÷2 ◄── ÷2 ◄──────────────────────────────┘
   └──► ÷2 ► ÷2 ► cnt (f/32) ──► control logic (ref domain) ──► band, trim, preset, status
```

## Results

All figures come from the schematic (no layout is drawn), from one `signoff run signoff/pll.toml` on a clean
clone (the CI run), at the three corners of the specification: typical (tt, 0.70 V, 25 C), slow (ss, 0.665 V,
125 C, passives 20 % high) and fast (ff, 0.735 V, -40 C, passives 20 % low). Loop figures marked "model" come
from the model bench, which fits the loop model to block simulations at the same corner. Rows that are not met yet
are listed in `signoff/pending`.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| lowest frequency of any band, at -40 / 125 C | 0.66 / 1.30 GHz | 0.60 / 0.84 GHz | 0.78 / 2.00 GHz | at most 3.0 GHz | vco, schematic |
| highest frequency of any band, at -40 / 125 C | 12.1 / 11.3 GHz | 8.94 / 8.37 GHz | 16.2 / 14.8 GHz | at least 4.0 GHz | vco, schematic |
| least overlap of adjacent bands in 3.0 to 4.0 GHz | 100 % | 100 % | 100 % | at least 10 % | vco, schematic |
| supply pushing, control held at 0.40 V | 0.0022 %/% | 0.017 %/% | 0.0038 %/% | at most 0.05 %/% (stretch) | vco, schematic |
| regulator bandwidth, least of 0.30 / 0.40 / 0.50 V, ring running | 265 MHz | 182 MHz | 372 MHz | at least 100 MHz | ldo, schematic |
| regulator peaking, greatest of the three points | 0 dB | 0.063 dB | 0.052 dB | under 1 dB | ldo, schematic |
| regulator supply rejection, DC to 1 GHz, greatest of the three points | -30.0 dB | -25.3 dB | -31.4 dB | at most -12 dB | ldo, schematic |
| loop bandwidth, least over every band, code and reference, nominal die | 9.15 MHz | 10.0 MHz | 9.04 MHz | at least 8 MHz | model |
| loop bandwidth, greatest, nominal die | 14.9 MHz | 14.4 MHz | 13.0 MHz | at most 20 MHz | model |
| phase margin, least, nominal die | 64.2 deg | 63.1 deg | 60.2 deg | at least 50 deg | model |
| loop bandwidth least / greatest and phase margin least over the pump's 25 mismatch samples, each calibrated by the logic's rule | 7.35 / 17.5 MHz, 62.8 deg | 8.33 / 16.5 MHz, 61.2 deg | 6.98 / 24.9 MHz, 56.7 deg | 8 to 20 MHz, at least 50 deg (open, `loop-over-pump-samples` in `signoff/pending`) | model, pump currents from the schematic with threshold offsets |
| integrated random jitter, 10 kHz to 1 GHz, worst loop row, an estimate | 10.2 ps | 8.73 ps | 9.76 ps | at most 5 ps (missed, in `signoff/pending`) | model, from `.noise` and ring kicks on the schematic |
| cold start, band search and calibration included, longest of 375, 437.5 and 500 MHz | 22.6 us | 29.6 us | 34.9 us | at most 2 us (stretch) | model |
| logic bench: failed cases / cases / output bits unknown after reset | 0 / 32 / 0 | | | 0 / at least 5 / 0 | logic (model and Icarus) |
| logic setup / hold slack, worst of the slow and fast library corners with a 5 % derate | 0.068 / 0.024 ns | | | at least 0 / 0 ns | flow, routed with extracted parasitics |
| routing and design-rule violations / logic power at the typical library corner | 0 / 0.61 mW | | | 0 / (stretch) | flow, routed |
| reset test on the routed netlist: unknown output bits / behaviour errors | 0 / 0 | | | 0 / 0 (own rows) | flow, routed netlist in Icarus |
| net leak onto the filter, pump idle, at -40 / 125 C | 0.23 / 0.09 nA | 0.17 / 0.20 nA | 0.33 / 0.17 nA | at most 5 nA (own row) | leak, schematic |
| phase detector reset delay, at -40 / 125 C | 30.3 / 31.8 ps | 42.7 / 41.4 ps | 23.4 / 25.7 ps | at most 50 ps (own row) | pfd, schematic |
| reset delay over the slower pump switch turn-on, at -40 / 125 C | 1.91 / 1.70 | 2.38 / 1.94 | 1.73 / 1.60 | at least 1.5 (own row) | pfd, schematic |
| charge of an aligned cycle, as time at the pump current, worst of 0.30 / 0.40 / 0.50 V, at -40 / 125 C | 2.30 / 3.46 ps | 1.77 / 2.44 ps | 2.92 / 4.21 ps | at most 5 ps (own row) | pfd, schematic |
| phase detector holds: `up` held on with the feedback held, `dn` with the reference held, neither with both, at -40 and 125 C | 1 | 1 | 1 | 1 (own row) | pfd_hold, schematic |
| shift of `vctrl` while preset holds it, feedback 10 % slow then fast | 0.0049 mV | 0.0032 mV | 0.0085 mV | at most 3 mV (own row) | cp, schematic |
| calibration hold: step of `vctrl` with up on / source resistance at `vmid` / part of the step still to come after 128 periods at 500 MHz | 20.0 mV / 62 ohm / 0 % | 25.6 mV / 109 ohm / 0 % | 17.8 mV / 43 ohm / 0 % | at most 1 % (own row) | cp_cal (step) and cp (resistance), schematic |
| preset source resistance at the 0.40 V tap | 659 ohm | 893 ohm | 469 ohm | | cp, schematic |
| pump up/down mismatch over 0.30 to 0.50 V, middle code | 0.82 % | 2.37 % | 0.67 % | at most 5 % (own row) | cp_currents, schematic |
| pump up/down mismatch / static phase error, worst of 25 mismatch samples, every code and level | 97.2 % / 117 ps | 74.2 % / 101 ps | 117 % / 132 ps | at most 15 % / 12.5 ps (own rows, open in `signoff/pending`) | pump_mismatch, schematic with threshold offsets |
| divider top speed | 38.8 GHz | 28.1 GHz | 39.4 GHz | at least 20 GHz (own row) | div2, schematic |
| every divider stage holds its state at the lowest clock it can see (ring at 0.83 GHz, stage 5 at 52 MHz) | 1 | 1 | 1 | 1 (own row) | div2, schematic |
| buffer duty error / swing | 0.64 % / 103 % | 0.74 % / 102 % | 0.73 % / 103 % | at most 1.5 % / at least 90 % (own rows) | buf, schematic |
| duty cycle of clkp and clkn, least / greatest over 25 mismatch samples | 49.32 / 51.14 % | 49.02 / 51.56 % | 49.40 / 51.05 % | 47 to 53 % | duty, schematic with threshold offsets |
| current reference start-up | 0.58 ns | 0.83 ns | 0.41 ns | at most 2 ns (own row) | iref, schematic |
| current of the pump's bias branch | 11.0 uA | 11.0 uA | 12.3 uA | 8 to 13 uA (own row) | iref, schematic |
| band / pump code chosen by the logic's cold start in the model | 3 / 3 | 1 / 2 | 7 / 2 | | lock, model |
| locked (settling run and transistor run of the lock bench) | 1 | 1 | 1 | 1 | lock, schematic |
| band / pump code, `lock` / `lol` as the co-simulated logic drove them at the end of the transistor run; codes held in both runs | 3 / 3, 0 / 0 | 1 / 2, 0 / 0 | 7 / 2, 0 / 0 | codes held, `lol` low | lock, schematic with `pll_ctrl` in d_cosim |
| settled static phase error / drift, settling run | 0.38 / 0.30 ps | -3.97 / 0.44 ps | 2.97 / 0.26 ps | within 25 ps / 5 ps | lock, settling run (phase-domain ring) |
| reference cycles until the settling run was flat (mean of the last 16 within 1 ps of the 16 before) | 302 | 407 | 214 | | lock, settling run (phase-domain ring) |
| largest offset from the settled error, ten judged cycles with a 20 ps reference step | 22.5 ps | 22.6 ps | 22.5 ps | within 25 ps | lock, transistor run |
| model and transistor loop after the 20 ps step, larger of the largest difference as a share of the step and the fitted loop-gain scale's distance from 1 (scale) | 1.25 % (1.013) | 0.79 % (1.008) | 3.41 % (1.034) | at most 20 % | lock, transistor run less its unstepped twin, and model |
| reference spur, last eight cycles | -65.7 dBc | -77.9 dBc | -61.5 dBc | at most -32 dBc | lock, transistor run |
| supply power of every transistor block | 1.38 mW | 1.03 mW | 1.92 mW | at most 12 mW at typical | lock, transistor run |

Every figure of the table comes from the CI run of 2026-12-22 on 0650b2a (`.ci/run` on a clean clone, empty
HOME, 8 cores), with the regulator at k = 0.3. The figures of the vco, ldo, pump, phase detector, divider, buffer,
duty, reference and lock benches are those of the run on 2cc6aac to the printed digit. Lock is met at every corner, with `pll_ctrl` co-simulated in both
runs and holding its codes. The model agreement is met at every corner, with the transistor loop's fitted
loop-gain scale at 1.01 to 1.03 of the model's (doc/attempts/model_agreement.md). The new lock monitor's tie rule
picks a faster band at typical and slow than before (3 and 1 against 4 and 2), which moves the lock bench's figures,
and its lock after 2048 reference cycles without slip adds about 5 us to the cold start. The calibration's counts of 1024 reference cycles (2048 at
codes 0 to 2) keep one count within 4.3 % of the smallest step that it resolves, and take the cold start from 13.7 to
16.3 us to 22.6 to 34.9 us. The pump's 25 mismatch samples print the code-4 current's sigma, 39.3, 28.4 and 48.9 %
at typical, slow and fast, against the 8 % that the rebuilt pump is designed for (`pump-rebuild` in
`signoff/pending`).

Random jitter is an estimate (doc/model.md, Random jitter) and misses the specification's 5 ps at every corner. The
filter resistor gives 5.9 to 7.2 ps and the regulator's own noise 6.0 to 7.0 ps, against 0.95 to 1.7 ps from the
ring; three attempts on copies of the design and their figures are in doc/attempts/random_jitter.md.
`doc/phase_noise.png` shows the output phase noise by source at typical from the model bench on febc70f, before
the calibration change; it was not drawn again.

The loop-gain calibration measures the pump's own current times R1 times the ring's gain, with the pump holding
only the C1 end of R1 at the middle tap (`cal`) and the phase detector holding one input (doc/logic.md). So the
pump's bias branch is mostly PTAT and the pump current rises about 1.6 times from -40 to 125 C, against the ring
gain's fall of about 1.4 times at a fixed supply. `make drift` (doc/drift.md, model, on ad45b81 with the pump
deck's present starting points) holds 8 to 20 MHz in 18 of 18 cases, codes found at one temperature end and judged at
the other: 10.2 to 16.7 MHz, with at least 62.1 deg. Over the pump's 25 mismatch samples the calibrated loop leaves
8 to 20 MHz at typical and fast, and the pump's random up/down mismatch is far over its own 15 % row
(doc/attempts/pump_mismatch.md); both are open in `signoff/pending`.

`doc/margins.rst` holds every row at normal and doubled wire loads (`make margins` on 6749ca4 against the CI run on
the same commit, schematic), from before the calibration change; it was not run again. With the loads doubled, the phase detector's reset delay at the slow corner reaches
58.1 ps against its 50 ps row, and the fast corner's div2 run stops with a time step too small, so the divider has no
figures there (the typical and slow runs printed 27.5 and 20 GHz). Every other row keeps its result at normal loads:
the regulator's least bandwidth stays at 182 MHz and the model agreement at the slow corner reaches 17.4 %.

`doc/tuning_curves.png` shows the bands over the control window at 25, -40 and 125 C (vco bench, typical,
schematic, drawn on f245d6f, before the output capacitor, the regulator at k = 0.3 and the calibration).
`doc/lock_transient.png` shows `vctrl` and the phase error of the settling run of the lock bench at typical, from
the CI run on 46e5715 (band 4), before the calibration and the new lock monitor. Both come from `make plots` and
were not drawn again.

## Regulator

The regulator is the replica-compensated structure of "Replica Compensated Linear Regulators for Supply-Regulated
Phase-Locked Loops" (Alon et al., Sections III and IV). Two NMOS pairs share one PMOS mirror referred to `vdd`. The
main pair compares `vin` with `vreg`, and the replica pair compares `vin` with the output of a replica pass device
loaded by a diode-connected NMOS and PMOS. Three things differ from the 90 nm SOI original, which ran from 1.5 V:

| Item | This design |
|---|---|
| dropout | `vreg` tops out at 0.50 V from a 0.665 V supply, so the 960-fin pass device works with 165 mV across it, and the input pairs and mirror run near weak inversion to fit between 0.30 and 0.50 V |
| replica ratio | M is 960/96 = 10 in whole fins; the replica load of 13 NMOS and 13 PMOS fins carries 1/M of the running ring's current within about 5 % over corners |
| gain split | k is 15/50 = 0.3 in tail and pair fins. The k sweep (`make ksweep`, doc/k_sweep.rst, schematic) finds all three poles real at every corner and control voltage, with the replica load off by one sigma either way, only for k of 0.3 and 0.34; below, the first two poles meet at 0.7 to 3 GHz, and from 0.4 up the two high poles meet under mismatch or at once. 0.3 gives the more bandwidth of the two |
| output capacitor | 15 pF, so that the output pole over k puts the bandwidth at 0.30 V, where the ring draws least, at 182 MHz at the slow corner |

The regulator rows are measured with the ring oscillating, because at its DC trip point the ring draws a small part
of its running current and the replica no longer matches it. Each row takes the worst of the control voltages 0.30,
0.40 and 0.50 V, each with its own control tones, supply tones and 10 mV supply step.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the lock bench at the typical corner and prints its figures |
| `make rtl` | builds the control logic's co-simulation library and the closed-loop model `build/rtl/pll_model` with Verilator |
| `make logic` | runs the logic bench: every case of the control logic around the model, then the Icarus reset test |
| `make flow` | takes `pll_ctrl` through the stock OpenROAD flow on ASAP7 (the flow bench, `doc/flow.md`) and draws `doc/flow_routed.png` |
| `make reset-mutations` | deletes each reset assignment of the RTL in turn and runs the reset test on each copy, writing `doc/reset_mutations.rst` |
| `make test` | the check that CI runs: builds the logic, runs the script tests, then `signoff run` whole on each configuration in `signoff/` |
| `make model-params` | runs the model bench at the three corners and writes the parameter files `tests/cases/model_params_*.txt` that the logic bench reads |
| `make drift` | codes found at one temperature end of each process corner, the loop judged at the other, written to `doc/drift.md` (three model bench runs at a time) |
| `make margins` | every bench with the wire loads doubled (`signoff sim --at wscale=2`), against the figures of the last `make test`, written to `doc/margins.rst` |
| `make phase-noise` | runs the model bench at typical and draws `doc/phase_noise.png`, the output phase noise of each source at the worst loop row (an estimate) |
| `make ksweep` | the regulator's rows and poles over its gain split k at every corner, written to `doc/k_sweep.rst` and `doc/k_sweep.png` |
| `make crossings` | each block's shortest bench at the corner crossings, and the lock bench at the slow-and-cold and fast-hot-low crossings, written to `doc/crossings.rst` |
| `make plots` | the tuning curves and the settling run's transient under `doc/` |
| `make lock-full` | the whole loop on transistors at typical until settled (over an hour), writing `doc/runs/` and `doc/lock_full_transient.png` |

`.ci/run` installs the Python packages of `requirements.txt`, and Verilator and Icarus Verilog where they are
missing, checks for the OpenROAD flow scripts (`FLOW_HOME`, default `/opt/orfs/flow`), and calls `make test`, which
ends by printing the CPU of its sign-off runs. The CI run of 2026-12-22 on 0650b2a (`.ci/run` on a clean clone,
empty HOME, 8 cores) took 27.1 minutes and 110.7 minutes of CPU, 107.6 of them in `signoff run`; its lock bench
counted 764, 861 and 690 CPU-seconds at typical, slow and fast. The longer calibration counts make the logic model's
calibrations in the model bench 302 CPU-seconds over the three corners against 116 before (own runs of those
calibrations on the committed parameter files), and the fault `filter_c1_decade_low` runs them again. The CI run of 2026-12-22 on 615064e (`.ci/run` on a clean clone, empty
HOME, 8 cores) took 25.9 minutes and 115.2 minutes of CPU (user and system, the whole `.ci/run`), 112.2 of them in
`signoff run`, against 120 minutes for a 2-core machine. The CI run of 2026-12-22 on d66c1a7, with the same
benches, took 19.1 minutes and 88.2 minutes of CPU, 85.9 of them in `signoff run`. On 615064e the lock bench took 47.2 minutes of it (922, 1074 and 833 s
at typical, slow and fast), the flow bench 10.9 minutes (657 s, one thread), the pump mismatch bench 10.3 minutes
and the logic bench 2.6 minutes. The run on 2cc6aac, with the same benches but for the phase detector's holds, took
106.5 minutes in `signoff run`, its lock bench 833, 951 and 757 s: the machine's load and speed move the figure by
5 % or more. The lock bench took 506 to 609 s a corner on 6749ca4 and 980 to 1262 s on 46e5715, so on the slowest
machine met so far this run would take about 130 minutes, over the budget (doc/attempts/ci_cpu.md).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 with its
OSDI BSIM-CMG model and XSPICE `d_cosim`, Verilator 5, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. While rows or parts of the specification are still open, the run ends in SIGNOFF OPEN, and every open item is
listed, with its reason, in `signoff/pending`.

## Lock bench

The whole loop on transistors needs about 8 ms of CPU for each 1 ps step at typical, so settling from a phase error
would take well over an hour for each corner. The lock bench (`scripts/lock_bench.py`, decks in `benches/lock/`)
therefore makes the two runs that the specification allows, after the model bench's characterisation at the same
corner, and every figure that it prints carries the name of its run:

| Prefix | Run | Circuit |
|---|---|---|
| `characterise_`, `model_` | block characterisation and the control logic's cold start | as the model bench |
| `settle_` | settling run | phase detector, pump, filter, regulator and current reference on transistors, ring, buffer and dividers in the phase domain, `pll_ctrl` in `d_cosim` |
| `lockpoint_` | lock point | current reference, regulator, ring, buffer and dividers on transistors at a fixed `vctrl`, the phase detector as load |
| `cycles_`, `logic_` | transistor run | the whole loop on transistors, started in lock, `pll_ctrl` in `d_cosim` |
| `step_`, `agree_` | model agreement | the transistor run's cycles after a reference phase step, less those of an unstepped twin from the same start, against the loop model |

The band and pump codes come from a cold start of the control logic in its closed-loop model, `build/rtl/pll_model`,
on the parameter file that the characterisation writes into the run folder. In the settling run and the transistor
run, `pll_ctrl` itself is co-simulated through XSPICE `d_cosim` (`benches/lock/logic.sp`, `doc/logic.md`), started
warm with those codes on its straps: it drives every code and `preset` into the blocks through kit inverters and
counts `cnt`, which the transistor dividers make in the transistor run and an XSPICE divider of the feedback makes
in the settling run. The settling run's ring is that band's tuning curve from the characterisation, expanded about
the model's lock voltage, with the ring's supply current fitted over the characterised points.

The settling run starts from the middle preset tap with the reference 100 ps ahead of or behind the feedback,
whichever sign the loop model settles from sooner, and with the phase detector's halves idle, because through the
supply ramp their latches can power up set and hold `up` on until the first feedback edge. Its feedback edge comes from an XSPICE controlled digital
oscillator, whose frequency is the ring frequency over 8, through a `dac_bridge` with 30 ps edges and the same kit
inverters as the reference. Each edge is an event that the time step lands on, so the run takes steps of up to
60 ps between edges, with a shunt of 0.01 fF on every node that keeps trap from stopping in the kit inverters'
extracted nodes. The frequency reaches the oscillator through two holds that track with 50 ps in alternate halves
of its period, so it is constant whenever an edge is due. The bench drives the run through ngspice's pipe mode and pauses it every 8
reference cycles from the cycle where the loop model comes within 5 ps of its static error. The run ends at the
first pause where every error of its last 32 cycles lies within the lock criterion and the mean error of the last
16 lies within 1 ps of the mean of the 16 before (`settle_change_ps`), and at the latest after 1.6 times the cycles
that the model needs to settle within 2 ps, plus 8, plus the 16 judged cycles, because the transistor loop can slip
more cycles than the model on the way from the tap (`settle_cycles`, `settle_flat`).

The lock point is the control voltage at which the transistor regulator, ring, buffer and dividers run at eight
times the reference. Band and enable reach the ring through kit inverters, as the logic drives them in the loop,
because the ring's switches bounce those lines and the ring runs up to 0.13 % slower than with ideal lines. The ring
starts on an edge. The settled control voltage is run first, and its difference from the fitted curve at the
settled `vreg` is printed as `lockpoint_fit_error_ppm`. The voltage is then corrected by the fitted gain. The
frequency is counted from 4.5 to 8 ns. The buffer's self-bias (300 kOhm, 20 fF) would still be settling then and
through the transistor run, slowing the output by about 400 ppm over 15 ns at typical (lock-point deck run by hand
to 30 ns, schematic), so a weak pull of the bench
holds the buffer's input through the supply ramp and lets go at 2 ns. Each lock-point run estimates where the
self-bias settles, and the next run moves the hold by what the input still lacked after it
(`lockpoint_buffer_offset_*_mv`); the runs go on until the frequency is within 100 ppm and the input within 1 mV,
three corrections at most.

The transistor run starts at the lock point, with `vmid` offset from it as in the settling run, and the buffer's
input held as in the last lock-point run. `vreg`, the pump's dummy and replica nodes and the phase detector's
latches start at their running levels, because from zero the dummy node takes over 10 ns to charge and the latches can power up set. The
reference is a PWL source through the kit inverters:

1. With the reference held low, the feedback edges after the supply ramp are found. The first one after 2 ns that
   follows the one before it by a period is the aligned edge, and the reference's periodic edges start the settled
   error before it.
2. Each earlier feedback edge that the phase detector registers would hold `dn` on until that reference edge, so a
   single reference pulse follows each of them by 30 ps. The charge that the supply ramp couples out of `vctrl`
   before the first feedback edge sets the first filter start.
3. Up to three runs, each paused 0.3 ns past the aligned edge, measure the error and the filter state there. The
   reference, the pulses and the filter start (`vctrl` and `vmid`, through the filter's own charge and time
   constant) are corrected by what they lack, the last time the reference alone. Every one of these runs already
   carries the judged run's reference, so a run after the first that lands within 1 ps of the settled error is
   resumed as the judged run (`cycles_start_runs`, `cycles_start_continued`); otherwise the judged run starts
   afresh from the last correction. Where a changed start makes the dividers count their first edges differently,
   the regular edge of that run is aligned afresh (`cycles_start_pattern_changes`).
4. The judged run: at the reference edge after the aligned one the reference steps 20 ps later, and the ten
   cycles from that edge are judged.

`locked` is 1 only when both runs pass. The settling run must hold exactly one feedback edge in each of its last 16
reference periods, keep the phase error within 25 ps at every one of them, and move it by no more than 5 ps between
the first and last eight. In the ten judged cycles of the transistor run, every feedback period must hold exactly 8
output edges with one feedback edge for each reference edge, every phase error must lie within 25 ps of the settled
error of the first run (`cycles_hold_max_ps`), and in every cycle whose error lies 10 ps or more from the settled
error the filter charge must have the sign that pulls it back. The 20 ps step stays inside the lock criterion and
gives those cycles a correction to show. In both runs the co-simulated logic must, from the end of the supply
ramp, hold band and trim at its straps, `preset`, `cal`, `hold_ref` and `hold_fb` low and the regulator enabled,
and keep `lol` and `search_fail` low (`settle_logic_held`, `cycles_logic_held`). The bench prints the codes and status as the logic drove them 10 ns
after the start and at the end of each run (`*_logic_*_start`, `*_logic_*_end`), and `logic_band`, `logic_trim`,
`logic_lock` and `logic_lol` at the end of the transistor run. The runs are far shorter than the 2048 reference
cycles without a slip after which the logic declares lock, so `lock` stays low in them; its timing is proven in the logic bench. The reference
spur and the power come from the last eight judged cycles.

The judged run is made a second time from the same start with the reference left unstepped, because the run
started in lock still drifts by 2 to 4 ps over the judged cycles (`step_steady_walk_ps`). The difference of the two
runs' errors is the loop's response to the step, and it is compared with the loop model's response from its own
lock point (`scripts/agreement.py`, doc/model.md). `agree_pct` is the larger of the largest difference as a share of
the step (`agree_step_pct`) and the distance from 1 of the loop-gain scale that best fits the ten cycles
(`agree_scale`, `agree_gain_pct`).

Every run starts from a supply ramp with `uic`, because no operating point converges with the phase detector's
latches and the TSPC dividers in one deck. The settling run and the transistor runs are driven through ngspice's
pipe mode (`-p`), the lock point and the characterisation in batch mode. The CPU seconds of every run are printed
(`*_cpu_s`) with their sum (`cpu_s`): for a piped run, those of its ngspice process.

## Duty bench

The duty bench (`scripts/duty_bench.py`, decks in `benches/duty/`) drives the buffer from the ring at the band
that lies nearest 3.5 GHz with the ring's supply at 0.40 V, the middle of the control window, with the serializer's
10 fF clock loads and the first divider's clock input (its 8 gate fins) on the outputs. ASAP7 has no mismatch
models, so the bench draws its own sample: every device of the ring and the buffer gets an instance `delvtrand`, Gaussian with 20 mV for
one fin and falling as one over the root of its fin count, drawn by ngspice's `agauss` from a fixed seed for each
of 25 samples. No trim is applied. `duty_min_pct` and `duty_max_pct` are the least and greatest duty of `clkp` and
`clkn` over every sample, measured at half the supply over the whole periods from 0.5 to 1.7 ns.

The slicer's self-bias (300 kOhm, 20 fF) takes several ns to settle, so a run without mismatch goes to 12 ns and
gives the coupling capacitor's settled voltage and the settled duty (`settled_*_pct`). Each sample starts from that
voltage and runs 1.7 ns. Its offsets move the self-bias, so its duty is moved to where the bias would settle: by the
mean current that the bias resistor still carries, over the bias loop's gain, times each output's duty slope, both
measured on two nominal runs whose starts differ by 5 mV (`bias_gain`, `slope_*_pct_per_mv`). The nominal short run
corrected the same way (`start_*_pct`) lies within 0.12 % of the settled duty at every corner in the CI run on
46e5715, and the two worst samples at typical, run to 20 ns by hand on that bench's decks, agree with their
corrected short runs within 0.05 % (schematic, doc/failures.md).

## Pump mismatch bench

The pump mismatch bench (`scripts/pump_mismatch.py`, decks in `benches/pump_mismatch/`) draws 25 fixed-seed samples
of the current reference, the pump and its amplifier, each device with a `delvtrand` of 20 mV over the root of its
fin count as in the duty bench. Each sample is one DC sweep over its states: the up and the down current of every
code at `vctrl` 0.30, 0.40 and 0.50 V, the idle leak, and the control voltage at which the calibration hold settles
with neither current, up alone and down alone at every code. `updown_max_pct` is the largest up/down mismatch over
codes, levels and samples, and `static_error_max_ps` the largest static phase error, the mismatch over the weaker
current times the time both currents are on (from a nominal phase detector and pump run of the same bench), plus the
leak over a 375 MHz period and the aligned cycle's charge as time. The bench then characterises the corner as the
model bench does and runs the loop with each sample's currents and calibration (doc/model.md).

The sweep holds `itl2` at 100 Newton iterations a point before ngspice turns to gmin stepping. Where a sweep stops
(seed 5 at the slow corner stops at a code change with 50 and with 150), the bench runs that sample again at 500
and prints how many it ran again (`samples_run_again`). Where both finish, 100 and 500 give the same currents and
hold voltages within 1e-6 over all 78 sweeps of the three corners, and 100 takes a third of the Newton iterations.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the analog top `pll.sp` |
| `rtl/` | the control logic `pll_ctrl` and its co-simulation wrapper (described in `doc/logic.md`) |
| `model/` | real-number models of the blocks around `pll_ctrl`, and the loop's equations `loop.py` (described in `doc/model.md`) |
| `benches/` | the ngspice benches, with the runs of the lock, model, duty and pump mismatch benches in `benches/lock/`, `benches/model/`, `benches/duty/` and `benches/pump_mismatch/` |
| `scripts/` | the lock, model, duty, pump mismatch and logic benches, the measurement library, the sweeps and the plot generators |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the scripts on synthetic waveforms, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, logic and model descriptions, crossings, plots and recorded long runs |
| `doc/datasheet.rst` | the datasheet: pins, registers, start-up, figures by corner with their runs, and known limits |
