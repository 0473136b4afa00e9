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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | runs the lock bench at the typical corner and prints its figures |
| `make test` | the check that CI runs: the script tests, then `signoff run` whole on each configuration in `signoff/` |
| `make lock-full` | the whole loop on transistors at typical until settled (over an hour), writing `doc/runs/` and the lock plot |

`.ci/run` installs the Python packages of `requirements.txt` and calls `make test`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45 with its
OSDI BSIM-CMG model and the ASAP7 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed
off. While rows or parts of the specification are still open, the run ends in SIGNOFF OPEN, and every open item is
listed, with its reason, in `signoff/pending`.

## Lock bench

The whole loop on transistors needs about 8 ms of CPU for each 1 ps step at typical, so settling from a phase error
would take well over an hour for each corner. The lock bench therefore makes the two runs that the specification
allows, and every figure that it prints carries the name of its run:

1. `ringfit`: the ring, buffer and dividers on transistors from a fixed ring supply, for each band at 0.40 V and
   for the chosen band at 0.34, 0.40 and 0.46 V. The band nearest 3.5 GHz at 0.40 V is chosen, as the band search
   would choose it, and its frequency and supply conductance are fitted.
2. `settle_*`: the phase detector, pump, filter, regulator and current reference on transistors, with the ring,
   buffer and dividers replaced by the phase-domain model fitted in the first step. It starts from the 0.40 V tap
   and a 100 ps reference phase error and runs for 320 reference cycles.
3. `cycles_*`: the whole loop on transistors for ten reference cycles, started at the settled control voltage with
   the reference 50 ps ahead of the first feedback edge.

`locked` is 1 only when both runs pass. The settling run must hold exactly one feedback edge in each of its last 32
reference periods, keep the phase error within 25 ps at every one of them, and move it by no more than 5 ps between
the first and last eight. The transistor run must count exactly 8 output edges in each of its ten reference periods
and give, in every cycle whose phase error exceeds 2 ps, a net pump charge of the sign that reduces that error. The
reference spur and the power come from the last eight cycles of the transistor run.

The pump code is held at its middle value until the gain calibration of the control logic exists.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the analog top `pll.sp` |
| `benches/` | the ngspice benches, with the three runs of the lock bench in `benches/lock/` |
| `scripts/` | the lock bench, the measurement library and the plot generators |
| `signoff/` | the sign-off configuration, the specification's locked limits and the pending list |
| `tests/` | tests of the measurement scripts on synthetic waveforms |
| `doc/` | design review, design failures, plots and recorded long runs |
