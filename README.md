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
| lowest frequency of any band, at -40 / 125 C | 0.67 / 1.30 GHz | 0.47 / 0.84 GHz | 0.79 / 2.00 GHz | at most 3.0 GHz | vco, schematic |
| highest frequency of any band, at -40 / 125 C | 12.1 / 11.2 GHz | 8.93 / 8.36 GHz | 16.1 / 14.8 GHz | at least 4.0 GHz | vco, schematic |
| least overlap of adjacent bands in 3.0 to 4.0 GHz | 100 % | 100 % | 100 % | at least 10 % | vco, schematic |
| supply pushing, control held at 0.40 V | 0.0022 %/% | 0.018 %/% | 0.0038 %/% | at most 0.05 %/% (stretch) | vco, schematic |
| regulator bandwidth, least of 0.30 / 0.40 / 0.50 V, ring running | 193 MHz | 132 MHz | 280 MHz | at least 100 MHz | ldo, schematic |
| regulator peaking, greatest of the three points | 0 dB | 0 dB | 0.013 dB | under 1 dB | ldo, schematic |
| regulator supply rejection, DC to 1 GHz, greatest of the three points | -30.8 dB | -26.4 dB | -31.6 dB | at most -12 dB | ldo, schematic |
| loop bandwidth, least over every band, code and reference | 9.32 MHz | 12.4 MHz | 9.51 MHz | at least 8 MHz | model |
| loop bandwidth, greatest | 15.4 MHz | 18.8 MHz | 13.6 MHz | at most 20 MHz | model |
| phase margin, least | 64.0 deg | 59.4 deg | 61.0 deg | at least 50 deg | model |
| cold start, band search and calibration included, longest of 375, 437.5 and 500 MHz | 5.90 us | 5.90 us | 6.26 us | at most 2 us (stretch) | model |
| logic bench: failed cases / cases / output bits unknown after reset | 0 / 21 / 0 | | | 0 / at least 5 / 0 | logic (model and Icarus) |
| net leak onto the filter, pump idle, at -40 / 125 C | 0.20 / 0.13 nA | 0.15 / 0.22 nA | 0.29 / 0.13 nA | at most 5 nA (own row) | leak, schematic |
| phase detector reset delay, at -40 / 125 C | 30.2 / 31.7 ps | 42.6 / 41.2 ps | 23.3 / 25.6 ps | at most 50 ps (own row) | pfd, schematic |
| reset delay over the slower pump switch turn-on, at -40 / 125 C | 1.72 / 1.82 | 1.81 / 1.85 | 1.64 / 1.70 | at least 1.5 (own row) | pfd, schematic |
| shift of `vctrl` while preset holds it, feedback 10 % slow then fast | 0.006 mV | 0.004 mV | 0.009 mV | at most 3 mV (own row) | cp, schematic |
| preset source resistance at the 0.40 V tap | 683 ohm | 1011 ohm | 459 ohm | | cp, schematic |
| pump up/down mismatch over 0.30 to 0.50 V, middle code | 0.85 % | 1.78 % | 0.69 % | at most 5 % (own row) | cp_currents, schematic |
| pump current of the pump's bias branch | 10.1 uA | 8.29 uA | 12.9 uA | 8 to 13 uA (own row) | iref, schematic |
| locked (settling run and transistor run of the lock bench) | 0 | 0 | stops | 1 | lock, schematic |
| settled static phase error / drift, settling run | 24.0 ps / -1.5 ps | 17.0 ps / 0.25 ps | | within 25 ps / 5 ps | lock, settling run (phase-domain ring) |
| largest offset from the settled error, ten judged cycles | 198 ps | 126 ps | | within 25 ps | lock, transistor run |
| reference spur, last eight cycles | -47.3 dBc | -50.5 dBc | | at most -32 dBc | lock, transistor run |
| supply power of every transistor block | 1.61 mW | 1.28 mW | | at most 12 mW at typical | lock, transistor run |

The typical lock figures come from a run of the lock bench with the committed settling deck
(`signoff sim signoff/pll.toml lock --corner tt_0p70v_25c`), the slow ones from the CI run. Lock is open at every
corner (`signoff/pending`): at typical the settled error sits at the edge of the lock criterion, because the pump's
net charge in an aligned cycle is no longer offset by the leak that the tap node used to carry, and the transistor
run leaves lock at typical and slow. A trial run with the former 25 pF regulator capacitor held the typical
transistor run within 20 ps of its settled error.

The pump's bias branch adds a current that falls with temperature to the reference's PTAT current, so that pump
current times R1 stays within -5 and +11 % of typical over every corner and temperature end (iref and model
benches, schematic). The gain calibration then holds the loop bandwidth inside 8 to 20 MHz at every corner.

`doc/tuning_curves.png` shows the bands over the control window at 25, -40 and 125 C (vco bench, typical,
schematic). `doc/lock_transient.png` shows `vctrl` and the phase error of the settling run of the lock bench at
typical. Both come from `make plots`.

## Regulator

The regulator is the replica-compensated structure of "Replica Compensated Linear Regulators for Supply-Regulated
Phase-Locked Loops" (Alon et al., Sections III and IV). Two NMOS pairs share one PMOS mirror referred to `vdd`. The
main pair compares `vin` with `vreg`, and the replica pair compares `vin` with the output of a replica pass device
loaded by a diode-connected NMOS and PMOS. Three things differ from the 90 nm SOI original, which ran from 1.5 V:

| Item | This design |
|---|---|
| dropout | `vreg` tops out at 0.50 V from a 0.665 V supply, so the 960-fin pass device works with 165 mV across it, and the input pairs and mirror run near weak inversion to fit between 0.30 and 0.50 V |
| replica ratio | M is 960/96 = 10 in whole fins; the replica load of 13 NMOS and 13 PMOS fins carries 1/M of the running ring's current within about 5 % over corners |
| gain split | k is 20/50 = 0.4 in tail and pair fins, above the value that keeps all three poles real at every corner and across the control window, with margin for replica mismatch |
| output capacitor | 15 pF, so that the output pole over k puts the bandwidth at 0.30 V, where the ring draws least, above 130 MHz at the slow corner, while the poles stay real for k above about 0.27 |

The regulator rows are measured with the ring oscillating, because at its DC trip point the ring draws a small part
of its running current and the replica no longer matches it. Each row takes the worst of the control voltages 0.30,
0.40 and 0.50 V, each with its own control tones, supply tones and 10 mV supply step.

## Commands

| Command | What it does |
|---|---|
| `make` | runs the lock bench at the typical corner and prints its figures |
| `make rtl` | builds the control logic's co-simulation library and the closed-loop model `build/rtl/pll_model` with Verilator |
| `make logic-loop` | the co-simulated logic driving the whole loop on transistors for ten reference cycles at typical (bench `logic_loop`, not in CI) |
| `make logic` | runs the logic bench: every case of the control logic around the model, then the Icarus reset test |
| `make test` | the check that CI runs: builds the logic, runs the script tests, then `signoff run` whole on each configuration in `signoff/` |
| `make model-params` | runs the model bench at the three corners and writes the parameter files `tests/cases/model_params_*.txt` that the logic bench reads |
| `make drift` | codes found at one temperature end of each process corner, the loop judged at the other, written to `doc/drift.md` |
| `make crossings` | each block's shortest bench at the corner crossings, written to `doc/crossings.rst` |
| `make plots` | the tuning curves and the settling run's transient under `doc/` |
| `make lock-full` | the whole loop on transistors at typical until settled (over an hour), writing `doc/runs/` and `doc/lock_full_transient.png` |

`.ci/run` installs the Python packages of `requirements.txt`, and Verilator and Icarus Verilog where they are
missing, and calls `make test`. A whole `.ci/run` on a clean clone took 36 minutes on 8 cores and 98 minutes of
CPU, with the lock bench stopping early at typical and fast. A whole lock bench at typical adds about 25 minutes of
CPU, which puts one `signoff run` above the 120 minutes that a 2-core machine allows (`ci-cpu` in
`signoff/pending`).

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 with its
OSDI BSIM-CMG model and XSPICE `d_cosim`, Verilator 5, Icarus Verilog and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. While rows or parts of the specification are still open, the run ends in SIGNOFF OPEN, and every open item is
listed, with its reason, in `signoff/pending`.

## Lock bench

The whole loop on transistors needs about 8 ms of CPU for each 1 ps step at typical, so settling from a phase error
would take well over an hour for each corner. The lock bench (`scripts/lock_bench.py`, decks in `benches/lock/`)
therefore makes the two runs that the specification allows, with the short characterisation runs that they need,
and every figure that it prints carries the name of its run:

| Prefix | Run | Circuit |
|---|---|---|
| `ring_` | ring fit | ring, buffer and the five dividers on transistors from a fixed ring supply |
| `pump_` | pump current | current reference and pump, up held on into `vctrl` forced at 0.40 V |
| `settle_` | settling run | phase detector, pump, filter, regulator and current reference on transistors, ring, buffer and dividers in the phase domain |
| `lockpoint_` | lock point | current reference, regulator, ring, buffer and dividers on transistors at a fixed `vctrl`, the phase detector as load |
| `cycles_` | transistor run | the whole loop on transistors, started in lock |

The ring fit runs each band at 0.40 V until a band falls below 3.5 GHz and chooses the band nearest 3.5 GHz, as the
band search would, then runs that band at 0.42 and 0.44 V and fits frequency and supply conductance with
quadratics. The points lie above the tap because at the fast corner the top band gives no clock at 0.37 V and below,
and every lock point lies within 10 mV of the tap. Its frequency is counted over whole periods from 2.5 to 5 ns. The buffer's coupling capacitor starts
charged to its running level (the slicer at half of `vdd`, the ring output at half of its supply), because its
self-bias of 300 kOhm and 20 fF would otherwise drift for about 20 ns and hold the frequency 0.2 % high in the first
4 ns.

The settling run starts from the 0.40 V tap with the reference about 100 ps ahead of the feedback (the run prints
the start error it got). Its feedback edge comes from an XSPICE controlled digital oscillator, whose frequency is
the fitted ring frequency over 8, through a `dac_bridge` with 30 ps edges and the same kit inverters as the
reference. Each edge is an event that the time step lands on, so the run takes steps of up to 5 ps, with a shunt
of 0.01 fF on every node that keeps trap from stopping in the kit inverters' extracted nodes. The frequency
reaches the oscillator through two holds that track in alternate halves of its period, so it is constant whenever
an edge is due and changes once a period, half a period to a period after `vreg` moves. Its length is
computed at each corner: six times the slowest time constant of the loop, from the fitted gain, the measured pump
current and the filter at the corner's spread, then the 32 judged cycles. Six time constants are needed because
the start from the tap is a frequency error that swings the phase by about 1 ns before it decays.

The lock point is the control voltage at which the transistor regulator, ring, buffer and dividers run at eight
times the reference. The settled control voltage of the settling run is run first, and the difference from the
fit's prediction at the settled `vreg` is printed as `lockpoint_fit_error_ppm`. Then the voltage is corrected by
the fitted gain (`lockpoint_correction_1_mv`, and a second correction if the first leaves more than 100 ppm). The
frequency is counted from 6 to 12 ns, after the regulator's start-up tail.

The transistor run starts at the lock point, with `vmid` offset from it as in the settling run and with `vreg` and
the buffer's coupling capacitor preset. Three runs of the whole loop place it in lock:

1. With the reference held low for 4.5 ns, the first feedback edge after 2 ns is found. The reference will start
   one period before it, so that its first edge clears the phase detector of the edges that the dividers send
   during the supply ramp.
2. The ramp couples charge out of `vctrl`, which then relaxes towards `vmid` through the filter resistor. `vctrl`
   starts higher by what would be left of that at the first reference edge (`cycles_start_raise_mv`), and a short
   run measures the phase error at the second reference edge. The reference is moved by its offset from the
   settled error (`cycles_start_align_ps`).
3. The judged run: two reference edges let the start-up die out and the next ten cycles are judged.

`locked` is 1 only when both runs pass. The settling run must hold exactly one feedback edge in each of its last 32
reference periods, keep the phase error within 25 ps at every one of them, and move it by no more than 5 ps between
the first and last eight. In the ten judged cycles of the transistor run, every feedback period must hold exactly 8
output edges with one feedback edge for each reference edge, every phase error must lie within 25 ps of the settled
error of the first run (`cycles_hold_max_ps`), and in every cycle whose error lies 10 ps or more from the settled
error the filter charge must have the sign that pulls it back. The reference spur and the power come from the last
eight judged cycles. The CPU seconds of every run are printed (`*_cpu_s`) with their sum (`cpu_s`).

The pump code is held at 3 until the gain calibration of the control logic exists. Every run starts from a supply
ramp with `uic`, because no operating point converges with the phase detector's latches and the TSPC dividers in
one deck, and at the fast corner not even for the ring, buffer and dividers alone.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the analog top `pll.sp` |
| `rtl/` | the control logic `pll_ctrl` and its co-simulation wrapper (described in `doc/logic.md`) |
| `model/` | real-number models of the blocks around `pll_ctrl`, and the loop's equations `loop.py` (described in `doc/model.md`) |
| `benches/` | the ngspice benches, with the runs of the lock bench in `benches/lock/` and of the model bench in `benches/model/` |
| `scripts/` | the lock, model and logic benches, the measurement library, the sweeps and the plot generators |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the scripts on synthetic waveforms, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, design failures, logic and model descriptions, crossings, plots and recorded long runs |
