# Control logic

`pll_ctrl` (`rtl/pll_ctrl.sv`) runs on the reference clock. At a cold start it enables the current reference and the
regulator, holds `vctrl` at a preset tap, picks the ring band by counting the divided output against the reference,
measures the loop gain with the pump's own currents to choose the pump code, releases the loop and reports lock. A
free-running count of `cnt_clk` (`rtl/pll_counter.sv`) is read in the reference domain (`rtl/pll_window.sv`), and a
detector in the `cnt_clk` domain watches for the reference (`rtl/pll_presence.sv`). Every flip-flop has an
asynchronous reset. The release of `rst_n` reaches the sequencer through two flip-flops on `ref_clk`, and every other
flip-flop is released directly. That is safe because none of them changes state after the release until the
sequencer starts it, except the free count, the reference divider of the detector and the first stages of the
synchronisers, where a late release moves a count by one edge or delays a value by one cycle.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| `ref_clk` | in | 1 | reference clock, 375 to 500 MHz |
| `rst_n` | in | 1 | asynchronous reset, active low, synchronised release |
| `cnt_clk` | in | 1 | output frequency over 32, counted in its own domain |
| `warm` | in | 1 | sampled at the reset release: start in the lock monitor from the strap codes |
| `reg_we`, `reg_addr`, `reg_wdata` | in | 1, 3, 8 | register write port, sampled on the rising edge of `ref_clk` |
| `reg_rdata` | out | 8 | register read port, combinational from `reg_addr` |
| `band_reset`, `trim_reset` | in | 3 each | straps: band and trim while `rst_n` is low and until the release is synchronised |
| `band` | out | 3 | ring band, 0 fastest |
| `trim` | out | 3 | pump current code, 0 smallest |
| `preset`, `sel` | out | 1, 2 | hold `vctrl` at a tap, and which tap (0: 0.34 V, 1: 0.40 V, 2: 0.46 V) |
| `ldo_en` | out | 1 | enables the current reference and the regulator |
| `cal` | out | 1 | pump hold mode of the calibration: `vmid` held at the middle tap, `vctrl` free on R1 |
| `hold_ref`, `hold_fb` | out | 1 each | hold the phase detector's reference or feedback input low, changed on the falling edge of `ref_clk` |
| `lock`, `lol`, `search_fail` | out | 1 each | status |

In reset `band` and `trim` equal the straps, `sel` is at the middle tap, and `cal`, `hold_ref`, `hold_fb`, `lock`,
`lol` and `search_fail` are low. `cal` and the holds are high only during the calibration, so they stay low through
a warm start and in lock. With `warm` low, `preset` is high and `ldo_en` low. With `warm` high, `preset` is low and `ldo_en` high, so
that a reset of the logic alone leaves a running loop closed on its regulator; `warm` is a strap like the codes.

## Registers

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0 | status | read, bit 1 write 1 to clear | 0 | bit 0 `lock`, 1 `lol`, 2 `search_fail`, 3 `ldo_en`, 4 `preset` |
| 1 | control | read and write | 0 | bit 0 force band, bit 1 force trim, bit 2 restart (write only, reads 0) |
| 2 | band | read and write | 0 | read: `band`. write: the forced band |
| 3 | trim | read and write | 0 | read: `trim`. write: the forced trim |
| 4 | reference | read and write | 175 | reference frequency in steps of 2.5 MHz (175 is 437.5 MHz) |
| 5 | window | read and write | 2 | search and lock window of 32, 64 or 128 reference cycles for 0, 1, 2 (3 is taken as 2) |
| 6 | lock timeout | read and write | 32 | windows of lock wait after which a missed window sets `search_fail` (0 means 256) |
| 7 | count | read | 0 | last count, 255 when it is larger |

A forced band or trim drives the output at once and stays until the force bit is cleared. With the band forced the
band search is skipped and the calibration runs in the forced band. With the trim forced the calibration is skipped.
A band or trim forced while the calibration runs, either by setting its force bit or by writing a new value with the
bit set, starts the calibration again in the forced band, so that no decision mixes counts of two bands or codes;
with the trim forced it is then skipped. Restart begins a cold start from the preset at the middle tap, and clears
`lock`, `search_fail` and the memory of a loss of lock.
Software must write the reference register whenever the reference frequency differs from 437.5 MHz, because the
calibration scales by it. The window and reference registers are latched when a sequence starts (a cold start, a
restart, the search after a loss of lock, and the release with `warm` high), so a write takes effect at the next
sequence and never splits a calibration or a lock window. Their read value is the written one.

## Sequence

| Step | `preset`, `sel` | Duration (reference cycles) |
|---|---|---|
| enable reference and regulator, settle at the middle tap | 1, 1 | 256 |
| band search: trial band, settle then count | 1, 1 | 16 + W for each window |
| loop-gain calibration, three counts at each measured code | 0, 1 with `cal` high | 128 + C for each count |
| return to the middle tap | 1, 1 | 192 |
| lock wait and lock monitor, back-to-back windows | 0 | W for each window, at least 2048 to lock |
| after a loss of lock: settle at the middle tap, then the band search | 1, 1 | 192 |

W is the window of register 5, 128 reference cycles after reset. C is the calibration's count, 2048 reference cycles
at codes 0 to 2 and 1024 at the others. The target count is W/4 (32), because `cnt_clk` runs at eight times the
reference over 32, so one count is 3.1 % of the output frequency. The band steps at the middle tap are 9 to 27 %
in the three model parameter files, largest between bands 0 and 1. A search window lasts 293 ns at 437.5 MHz.

Every wait after a change of the preset tap lasts at least five time constants of the tap on C1 at the slow corner
and 500 MHz. The taps drive C1 (about 560 pF) from 100 Ohm or less, 67 ns with C1 20 % high, so five time
constants take 168 cycles at 500 MHz. The first search window after a cold start follows 256 + 16 cycles of preset,
and after a loss of lock 192 + 16. The release after the calibration follows 192 cycles at the middle tap.

The band search is binary over the three bits, starting at band 4. A trial band whose count reaches the target is
fast enough, so its bit is kept and the search moves to slower bands. The result is the slowest band that still
reaches the target at the middle tap. Of the result and the next slower band, the search has counted both, except
when no trial band reached the target, and then band 0 is counted in one more window. The band whose count is
nearest the target is kept. Of two bands equally far from the target, one above and one below it, the faster is
kept, because its loop settles below the middle tap, where the regulator has more headroom. A band forced during
the search ends it at its next window, and the calibration runs in the forced band. A kept band other than 0 and 7 whose count is more than W/32 (12.5 %)
from the target sets `search_fail`. In the end bands 0 and 7 this test is not made, because the target may still be
reached away from the middle tap, and the lock timeout decides.

The loop-gain calibration measures pump current times R1 times ring gain with the pump's own currents. `preset` is
released and `cal` raised, so the pump holds only the C1 end of R1 at the middle tap through its source resistance
Rtap and `vctrl` settles on R1 at the tap plus the pump's output current times R1 + Rtap. Three counts of `cnt_clk`
are taken at the code under test, each after 128 reference cycles of settling:

| Count | `hold_ref`, `hold_fb` | Phase detector | `vctrl` settles at |
|---|---|---|---|
| up | 0, 1 | `up` on from the first reference edge | tap + Iup (R1 + Rtap) |
| down | 1, 0 | `dn` on from the second feedback edge at most | tap - Idn (R1 + Rtap) |
| zero | 1, 1 | neither | tap |

The phase detector's flip-flops keep their state while an input is held, so `dn` would stay on from the down count
through the zero count. The reference hold is therefore released for exactly one reference period, with the
feedback held, before the zero count. That reference edge resets the phase detector. The holds are launched on the
falling edge of `ref_clk`, so that releasing or asserting the reference hold never makes an edge of its own.

The smaller of the up step (up minus zero) and the down step (zero minus down) is kept, because in lock the weaker
current sets the loop's gain. It is multiplied by the reference register, which makes the product proportional to
Imin (R1 + Rtap) Kvco whatever the reference frequency. The target T is this product for an output step of 408 MHz
(157 uA GHz/V times 2.6 kOhm) over a 1024-cycle count, 408.2 MHz x 1024 / (32 x 2.5 MHz) = 5225. Only pump current
times R1 enters, so the pump at 14 times with R1 at a fourteenth (about 185 Ohm) has the same target, which changes
only with the count's length. (R1 + Rtap)/R1 is taken as 1.0, so the hold's source resistance must stay within 3 % of
R1 at every corner. The pump codes are geometric in steps of 1.25, so the boundaries lie at
T 1.25^(k - 6.5) for k = 0 to 13. `pll_ctrl` holds them as T times round(65536 x 1.25^(k - 6.5)) and compares the
product times 65536 with them, doubled for the 2048-cycle count of codes 0 to 2. The smaller step, the product and
the two counts of boundaries passed are registered one after the other, because together they take longer than a
reference cycle at 500 MHz, so the decision comes four cycles after the zero count. The three stages load only in
the decision step and hold still otherwise. Running free, they made the flow bench's power estimate of the routed
logic 0.85 mW on 2b8e376, and with the load enable it is 0.61 mW on 5dc38e7 (0.49 mW with the shorter counts on
a665311).

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| boundary, 1024 cycles | 1225.1 | 1531.4 | 1914.2 | 2392.8 | 2991.0 | 3738.7 | 4673.4 | 5841.7 | 7302.1 | 9127.7 | 11409.6 | 14262.0 | 17827.6 | 22284.4 |

The first code measured is 4. The candidate is code 4 plus the number of boundaries 0 to 6 that the product lies
below, minus the number of boundaries 7 to 13 that it lies above, clamped to 0 to 7. Where the candidate differs
from 4 it is measured in turn, and if its product still lies outside boundaries 6 and 7 (T/1.25^0.5 to T 1.25^0.5),
the next code towards the target is kept without another count. A smaller step under 2 counts sets `search_fail`
and the band found by the search is kept, with `trim` left at the code that was measured. Each count carries one
count of quantisation, so a step of one count can't tell a working pump and ring from a dead one. The calibration
then lowers `cal`, raises `preset` at the middle tap for 192 cycles and releases the loop.

The counts are long so that one count is a small part of the step that the calibration must resolve. At the target
the step is T over the reference code, 26.1 counts at 500 MHz and 34.8 at 375 MHz, and at the lower edge of the
window around it (T/1.25^0.5) 23.4 counts at 500 MHz, so one count is at most 4.3 % of the step, against plus or
minus 11.8 % for one code. Counts of 256 cycles gave 6.5 to 8.7 counts at the target, 11 to 15 % a count.

The free count has 14 bits and each window's count 12 bits, so that no count saturates even in a forced band at the
top of the ring's points (about 2770 counts for band 0 at 0.50 V at the fast corner over 2048 cycles at 375 MHz),
and the window timer has 11 bits for the 2048 cycles. Each count takes 128 + C cycles and about 4 more for the start
and the end of its window, and each decision 3 more for its registered stages.
In the model's cold starts and calibrations on the three committed parameter files (`build/rtl/pll_model`, cases
`coldstart` and `calibrate`, model runs on 2b8e376) `cal` was high for the cycles below.

| Measured codes | Cycles with `cal` high | At 375 MHz | At 500 MHz |
|---|---|---|---|
| code 4 alone | 3469 | 9.3 us | 6.9 us |
| code 4 and a code of 3 to 7 | 6938 | 18.5 us | 13.9 us |
| code 4 and a code of 0 to 2 (2048 cycles) | 10010 | 26.7 us | 20.0 us |

A cold start in the same runs took 17.1 to 34.9 us, the longest at 375 MHz on the fast corner's file, where codes 4
and 2 were measured. With counts of 256 cycles the same runs on a665311 took 10.4 to 16.3 us.

### Lock monitor

The lock monitor's windows run back to back on one grid of reference cycles, and each window's count is the
difference of two samples of the free count, so the counts of successive windows add up to the whole count and no
gap between windows hides a drift. The monitor adds each window's count minus the target to an accumulated slip.

| Quantity | Value |
|---|---|
| lock | slip 0 for 2048 reference cycles: 16 windows of 128, 32 of 64 or 64 of 32 |
| loss of lock | slip of 2 or more counts either way |
| least error that prevents lock | 0.2 %, one count of slip in 2048 cycles |
| lock timeout | register 6, in windows from the start of the lock wait |
| memory of a loss | 65536 reference cycles of lock-monitor windows, 512 windows of 128 |

During the lock wait a window with any slip sets the slip and the run of windows back to 0. Lock is reported once the
slip has stayed at 0 for 2048 reference cycles, so an error of 0.2 % (one count in 512 counts) slips a count before
lock. In lock the slip carries over from window to window, and when it reaches 2 counts either way `lock` falls,
`lol` is set and the sequencer restarts from the band search with `preset` at the middle tap. The margin of one
count covers the sampling of the count, which can put one edge into the next window. An error e then sets `lol`
within about 10/e reference cycles plus one window (11.7 us at 0.2 % and 437.5 MHz). `lol` stays set until it is
cleared through the status register.

A loss of lock is remembered for 65536 reference cycles of lock-monitor windows, 512 windows of 128, and a second
loss while it is remembered sets `search_fail` instead of another search. The memory ages only in the windows of the
lock wait and the lock monitor, by the window's length, so it lasts as long at every window setting and does not run
out during the search and the calibration that follow a loss. A lasting error of 0.05 % slips 2 counts in about 125
windows of 128 after lock, so it loses lock a second time within the memory and ends in `search_fail`, where a
memory cleared at the next lock would let it lock and lose lock for ever. A trip of the presence detector is not a
loss of lock and leaves the memory as it is. The count of the window that spans the reference's absence passes the
same two synchroniser stages as the trip, so it is judged only after the trip is taken, in the cold start. A restart
and a reset clear the memory.

If the lock wait has lasted the lock timeout, the next window with any slip sets `search_fail`. A lock being
qualified when the timeout passes can still finish, so every timeout value allows lock, and a timeout written below
the windows already counted takes effect at the next window.

With `warm` high, `preset` stays low and `ldo_en` high through the reset and its release, and the sequencer goes
straight to the lock wait with the strap codes, so the transistor loop runs can start locked. The logic bench's
warm case counts every reference edge at which `preset` was high or `ldo_en` low (`warm_disturbed_cycles`, 0 to
pass).

## Count and clock crossings

The count of `cnt_clk` runs free in a 14-bit counter on `cnt_clk` and is never stopped. A register beside it holds
the count in Gray code, so exactly one bit changes on each `cnt_clk` edge. The reference domain samples the Gray
copy on the falling edge of `ref_clk` and again on the rising edge, and converts it to binary. A window starts and
ends on rising edges exactly W (or C) reference cycles apart, and its count is the difference of the two samples,
saturated at 4095. In lock the `cnt_clk` edges follow the rising reference edges by the divider delays, so the
falling edge samples half a reference period from them. Out of lock an edge can fall on the sample, and then the
Gray code resolves to the count before or after it, which moves one count between two windows and never loses it.
A window whose count is 0 is a stopped `cnt_clk`. During the band search and the calibration it sets `search_fail`
and keeps the best band measured so far, and in lock it is a slip of the whole target, so it sets `lol`.

| Crossing | Launched on | Sampled on |
|---|---|---|
| free count, Gray code | `cnt_clk` rising | `ref_clk` falling, then rising |
| reference toggle of the presence detector | `ref_clk` falling | `cnt_clk` rising, two more stages |
| reference missing | `cnt_clk` rising | `ref_clk` falling, then rising |
| missing taken (acknowledgement) | `ref_clk` rising | `cnt_clk` rising, then rising |
| `hold_ref`, `hold_fb` | `ref_clk` falling | phase detector |

## Reference presence

A flip-flop toggles on every eighth falling edge of `ref_clk`, and the `cnt_clk` domain samples it through two
flip-flops. In lock the toggle changes every two `cnt_clk` cycles, half a reference period from their edges, so the
two never alias. When the toggle has not changed for 16 `cnt_clk` cycles, `missing` is set. With the reference
stopped in lock, `missing` is set 18 to 20 `cnt_clk` cycles after its last falling edge, by the count of the
synchroniser stages and the toggle's spacing (19 in the bench's
`reference_loss` case at 437.5 MHz), and `lock` falls and `lol` rises in the same cycle. With `preset` at the middle
tap `cnt_clk` lies between the reference over 9.6 and 0.84 times the reference in the three model parameter files,
so the toggle changes every 7 `cnt_clk` cycles at most. At the top of the ring's points (band 0 at 0.50 V, 1.35
times the reference at 375 MHz) it would be every 11 cycles, still under the 16 that trip. A `cnt_clk` of exactly
the reference over 16, or over a multiple of 16, aliases with the toggle and would trip the detector. No band runs
that slowly at the middle tap or in lock, so only the first ramp of the regulator passes through it. In the bench's
nine cold starts `lol` stayed low.

`missing` acts without `ref_clk`. It forces `preset` high at the middle tap so that the ring keeps running, masks
`lock` and sets `lol` at the outputs and in the status register. It stays set until the reference domain has seen
it through its own synchroniser and taken it. When the reference returns, the sequencer takes it from any state,
including failure, and makes a cold start as a restart does, with `lol` set and `search_fail` cleared. The cold start
then lets `missing` go. A reset clears the detector to present.

## Failure

`search_fail` is set by the one-step test in a middle band, by a calibration step under 2 counts, by a count of 0
during the search or the calibration, by a missed window after the lock timeout, or by a second loss of lock while
the first is remembered. The sequencer then releases `preset`, keeps the band nearest the target of those counted, and waits for a
restart or a reset.

## Model

The real-number models under `model/` close the loop around the same `pll_ctrl` with a fixed time step of 2 ps and
read the model parameter file of a corner. Each block is one module.

| Module | Equation |
|---|---|
| `reference_clock` | phase accumulator at the reference frequency, which stops low at its next falling edge while `run` is low |
| `phase_detector` | up and dn set by the rising edges after `pfd_delay_s`, both cleared `pfd_reset_s` after both are high. `hold_ref` and `hold_fb` gate their input low, and the flip-flops keep their state meanwhile |
| `charge_pump` | `pump_amps_T` up, `pump_dn_amps_T` down, or `(1 - pump_mismatch)` of the up current where that key is absent. Up fades to zero from 0.50 to 0.56 V and down from 0.10 to 0.04 V. With `preset` both ends of R1 go to `tap_volts_N` through `preset_ohm`. With `cal` (and `preset` low) `vmid` goes to `tap_volts_1` through `cal_ohm` and the currents reach `vctrl` as in normal operation |
| `loop_filter` | C2 dvctrl/dt = i - (vctrl - vmid)/R1, C1 dvmid/dt = (vctrl - vmid)/R1 |
| `regulator` | one pole towards the dc map, output to ground while `ldo_en` is low. With `ldo_vin_volts_N` and `ldo_vreg_volts_N` (N = 0, 1, 2) the map is linear through the three points and along the end segments, and with `ldo_bw_hz_N` the pole is interpolated at the input, held at the end points outside them. Without them the output follows the input with one pole at `ldo_bw_hz` |
| `ring_oscillator` | `ring_hz_B_N` interpolated linearly over `ring_volts_N`, along the end segments outside them |
| `clock_divider` | by 8 to the phase detector after 3 `div_delay_s`, by 4 more to `cnt_clk` after 2 `div_delay_s` and an optional uniform jitter |

In the `offset` case `cnt_clk` is taken over, at one of its rising edges, by a clock of the reference over 4 times
1 plus `--offset`, which stands in for a loop that runs off frequency while the phase detector sees it locked. In
the `drift` case `cnt_clk` is the feedback clock over 4 times 1 plus `--drift` from the start, through every search,
calibration and lock, so the loop locks on the reference while the count slips at that rate. It moves on the
feedback edges, because one more process on every step slowed every case of the model by about a quarter.

The parameter file must hold `cal_ohm` as well as the keys of the blocks above. `pump_dn_amps_T`, `ldo_gain_N` and
the regulator's points are optional, and `ldo_gain_N` is read but not used, because the map's slope is the gain.

Its assertions, each of which makes `build/rtl/pll_model` exit with 1: up and dn both high for longer than the reset
delay and two steps, `vctrl` outside 0.30 to 0.50 V in lock, `vreg` outside the fitted points of the ring while a
count runs at a tap, in the calibration or in lock, and, during a calibration count, `up` and `dn` other than the
holds demand (`calibration_hold_errors`). In lock it also counts the falling reference edges, on which the count is
sampled and the presence toggle launched, that fall within 50 ps of a rising edge of `cnt_clk`
(`capture_violations`), and it prints every rise of `lock` (`lock_rises`).

`make rtl` builds the model into `build/rtl/pll_model` and the co-simulation library into
`build/rtl/pll_ctrl_cosim.so`:

    build/rtl/pll_model --params tests/cases/model_params_tt_0p70v_25c.txt --fref 437.5e6 --case coldstart
    build/rtl/pll_model --params FILE --fref 375e6 --case calibrate --band 3

The `calibrate` case forces the band and prints the kept `trim`, `search_fail`, and for each measured code n its
`code_n`, `window_n`, `count_zero_n`, `count_up_n`, `count_down_n` and `product_n`. It also prints the logic's
`target_product` and, at the kept code from the parameters, `true_product` (Imin (R1 + Rtap) Kvco with Kvco over the
span of the two steps, in the product's units) and `step_product` (the smaller exact step), with
`calibration_cycles`. The `coldstart` case prints the same lines for the band it found. Other cases of the model
serve the bench (`hold`, `step`, `warm`, `reset`, `registers`, `count_stop`, `offset`, `drift`, `unreachable`,
`window_write`, `reference_loss`, `force_calibration`). `--window N` writes the window register before the sequence
starts, and `--start-band B` and `--start-trim T` force the band or the trim before it starts. `--trace 1` prints
every change of the sequencer state. A run stops after `--limit-us`, 80 us unless given.

Every case prints `calibration_starts` (entries to the calibration's first step), `calibration_decisions` and
`mixed_decisions`. A decision is the calibration leaving its decision step for another count, the return or a
failure, and it is mixed where its up, down and zero counts were not all taken at one band and trim, or where either
changed during one of them. The record of measured codes starts again at each entry to the calibration.


### Stand-in

`StandIn` in `scripts/codes.py` applies the calibration's rule in Python for the model bench's development runs and
the script tests. It takes the three counts at a code from the ring's points through the regulator's dc map, with
`vctrl` at `tap_volts_1` and at the tap plus and minus the code's up and down currents times `r1_ohm` + `cal_ohm`.
Each count is taken as the free counter makes it: the whole `cnt_clk` cycles at the end of the count less those at
its start, floor(p + f C / 32 fref) - floor(p), where p is the phase of `cnt_clk` at the start in cycles. The phase
is `start_phase`, one value for all three counts or one each for the zero, up and down counts, at least 0 and under
1. At 0 a count is rounded down, as before, and near 1 it is rounded up. A caller sweeps it by building one stand-in
for each phase, `StandIn(params, start_phase=p)` or `StandIn(params, start_phase=(p_zero, p_up, p_down))`, and
calibrating with each. The windows, target, boundaries, candidate, further step and failure are those of
`pll_ctrl`. A parameter set may carry the currents of one mismatch sample as `pump_amps_T` and `pump_dn_amps_T`.

`tests/test_codes.py` checks that the RTL's constants are the stand-in's, and calibrates every band on the three
committed parameter files with both, at 437.5 MHz on the typical file, 375 MHz on the slow one and 500 MHz on the
fast one. There the rule in Python applied to the logic's own counts gives the logic's trim exactly, each of the
logic's counts lies between the stand-in's counts at start phases 0 and 0.999, and a trim of the logic outside the
stand-in's trims over 27 start phases (0, 0.5 and 0.999 for each count) is listed as a warning. On 2b8e376 there
was none.

## Co-simulation

`pll_ctrl_cosim` puts the ports on one input and one output vector for `d_cosim`, because `vlnggen` reorders the
ports of a top.

| Bits | Input `din` | Bits | Output `dout` |
|---|---|---|---|
| 0 | `ref_clk` | 2:0 | `band` |
| 1 | `rst_n` | 5:3 | `trim` |
| 2 | `cnt_clk` | 6 | `preset` |
| 3 | `warm` | 8:7 | `sel` |
| 4 | `reg_we` | 9 | `ldo_en` |
| 7:5 | `reg_addr` | 10 | `lock` |
| 15:8 | `reg_wdata` | 11 | `lol` |
| 18:16 | `band_reset` | 12 | `search_fail` |
| 21:19 | `trim_reset` | 13 | `cal` |
| | | 14 | `hold_ref` |
| | | 15 | `hold_fb` |

The `d_cosim` shim maps the first node of each vector to its most significant bit, so a deck lists `din` from bit 21
down to bit 0. `tests/cases/cosim_warm.sp` is an example with every bridge delay set.

### In the loop decks

`benches/lock/logic.sp` places the co-simulated logic in a loop deck. It reads the nets `ref` and `cnt`, and drives
the code nets of the `pll` top through one kit inverter a bit, each with a wire load: `INVx2_ASAP7_75t_L` on
`preset`, which switches into about 200 fins of gate, and `INVx1_ASAP7_75t_L` on the others. The output bridge
swaps its levels so that the inverter restores the sense. The inverters run from the macro supply `vdd`, as the
logic does, so the codes follow the supply ramp. The status outputs come from a plain bridge and load nothing.

| Net | Direction | Meaning |
|---|---|---|
| `ref`, `cnt` | in | reference and count clock, read at `vdd/2` |
| `vdd` | in | macro supply of the drivers |
| `band0`..`band2`, `trim0`..`trim2`, `preset`, `sel0`, `sel1`, `en` | out | codes to the blocks (`en` is `ldo_en`) |
| `cal`, `hold_ref`, `hold_fb` | out | calibration holds of the pump and the phase detector, each through `INVx1_ASAP7_75t_L` |
| `lock`, `lol`, `search_fail` | out | status |

| Parameter | Default | Meaning |
|---|---|---|
| `band`, `trim` | none, the deck sets them | strap codes on `band_reset` and `trim_reset` |
| `trst` | 0.5 ns | release of `rst_n` |
| `vdd`, `wscale` | from the corner | logic level and wire loads |

`warm` is tied high, so `preset` is low and `ldo_en` high from the reset on, and the sequencer goes to the lock
monitor with the strap codes on the third rising edge of `ref` after the release. `rst_n` starts high and falls at
20 to 40 ps, because the flip-flops reset only on a falling `rst_n` or on a reference edge, and the release comes
before the first reference edge. Bridge delays are 1 ps into the logic, 10 ps out of `d_cosim` and 10 ps of ramp
out of the bridges.

The library is given as `$ROOT/build/rtl/pll_ctrl_cosim.so`. signoff puts the project root in place of `$ROOT` in
a deck bench and in the files that it includes. A script that writes its own deck must do the same, because ngspice
does not expand `$ROOT`. When the library can't be loaded, ngspice runs on with every logic output low and exits
with 0, and only the line `d_cosim failed to load simulation binary` in the log tells, so every script that runs
such a deck must fail on that line.

`benches/lock/cnt_model.sp` makes `cnt` for the settling run, where the ring and dividers are in the phase domain
and only `fb` exists. It divides `fb` by 4 in an XSPICE divider whose delay `cntdelay` (30 ps) stands for the two
`div2` stages.

When XSPICE devices are present, ngspice lowers `trtol` from 7 to 1 for the whole circuit. At a largest step of
1 ps this added 7 steps to the 24160 of the first whole-loop run with the logic. The settling run, whose steps reach
20 ps, keeps the lowered value: with `set xtrtol=7` or 3 it stopped on a time step too small at a kit inverter of
the reference at typical (doc/attempts/ci_cpu.md).

`tests/cases/logic_drive.sp` runs the include on stand-in inverters (`tests/test_logic_drive.py`). Both runs
of the lock bench include it (README, "Lock bench"): the settling run with `cnt_model.sp`, the transistor run on
the `pll` top, whose dividers make `cnt`. The bench writes the code and status nets with the run's data and prints
them as the logic drove them, 10 ns after the start and at the end of each run.

## Bench

The logic bench (`scripts/logic_bench.py`, bench `logic`, also `make logic`) builds the RTL, runs each case on
`build/rtl/pll_model` with the corner parameter files `tests/cases/model_params_<corner>.txt`, prints
`case NAME: pass` or `case NAME: FAIL` with the reason, and then runs the reset test in Icarus
(`benches/logic/pll_ctrl_reset.sv`). It fails when a parameter file is missing or can't be read.

| Case | Run | Passes when |
|---|---|---|
| `coldstart_<f>ghz_<corner>` | cold start at 3.0, 3.5 and 4.0 GHz (375, 437.5, 500 MHz) at each corner | locked, no `search_fail`, no `lol` |
| `unreachable_far`, `unreachable_near` | typical, ring slowed until 4.0 GHz lies 25 % and 2 % beyond band 0 at 0.56 V | `search_fail`, no lock, band 0 kept |
| `count_stop` | `cnt_clk` stopped 1 us after the start, during the band search | `search_fail` within 2 us of the stop |
| `offset_beyond_band` | typical, ring slowed until 4.0 GHz lies 0.5 % beyond band 0 at 0.56 V, run until `search_fail` | `search_fail`, band 0, `lock` never high |
| `end_band` | slow corner, target at band 0 and 0.47 V | lock in band 0 without `search_fail` |
| `reference_scale` | calibration in band 3 at 375 and 500 MHz | `true_product` of the two kept codes within one trim step of each other |
| `calibration_codes` | calibration at 437.5 MHz in band 0 at the fast corner (high gain) and band 7 at the slow corner (low gain) | a code under 4 and over 4, with `true_product` within one trim step of `target_product`, or beyond it at code 0 or 7 in the direction that code can't correct |
| `calibration_pump` | typical, band 3, the pump's up and down currents scaled by 1.6, 1 and 1/1.6 | the code falls as the current rises, each `true_product` in the window as above |
| `calibration_every_code` | typical, band 3, the pump's currents scaled eight times so that each code 0 to 7 in turn has its `true_product` at the target | that code kept, `true_product` in the window |
| `calibration_weak_down` | typical, band 3, every down current 30 % under its up current | a higher code than with the file's own currents, `true_product` of the down current in the window |
| `calibration_zero_step` | typical cold start at 437.5 MHz with no down current | `search_fail`, no lock, the band of the cold start with the file's own currents |
| `locked_jitter` | 500 MHz, `cnt_clk` edges delayed by a uniform 0 to 60 ps (seed 7) | 100 locked windows at the target, no capture violation, no `lol` |
| `offset_after_lock` | typical, 437.5 MHz, band nearest 3.5 GHz and trim 3 forced from the start (the lock monitor alone is judged), at each window setting lock and then `cnt_clk` 0.2, 1 and 3 % slow and fast | `lol` within (2.5 x 4/e + W) reference cycles of the offset e |
| `slow_drift_second_loss` | typical, 500 MHz, `cnt_clk` 0.05 % slow from the start (case `drift`), run until `search_fail` | two rises of `lock`, two losses, `search_fail` within 2 reference cycles of the second loss |
| `window_write_locked` | typical, window 128 at the start, 64 written two windows after lock | 40 more windows in lock, no `lol`, window still 128 |
| `reference_loss` | typical, reference stopped 125 cycles into the second window after lock for 2 us, so that the window spanning its absence ends as the trip is taken, then back | `lock` low and `lol` high within 20 `cnt_clk` cycles, `preset` high and `cnt_clk` at least half its locked rate while away, a cold start and lock again, no loss remembered |
| `band_forced_calibration` | typical, 437.5 MHz, calibration in forced band 6, band 0 written during its down count and band 3 during the zero count of the calibration that follows | three calibration starts, no mixed decision, lock in band 3 without `search_fail`, `true_product` of the kept code in the window |
| `trim_forced_calibration` | typical, calibration in forced band 3, trim 2 forced during the first up count | two calibration starts and no decision, lock at trim 2 without `search_fail` |
| `reference_step` | lock at 375 MHz, reference stepped to 500 MHz | `lol` and lock again |
| `warm_start` | straps at the band nearest 3.5 GHz and trim 3 | `preset` released, lock, codes unchanged |
| `registers` | writes, reads, forcing and restart | no register error, lock after the restart |
| `reset_search` | reset 1 us after the start, during the band search | outputs at their reset values, then lock |
| `target_sweep` | 8 targets drawn over 3.0 to 4.0 GHz (seed 11), trim 3 forced so that the search and the lock are swept without the calibration's counts | lock at every target |

The bench prints `failures`, `cases`, `reset_unknown_bits` (register and output bits left X or Z at any sample of
the reset test, over three resets: a cold start from power-up, a warm start and a cold start from lock, with every
register address read) and its CPU seconds. It fails when the reset test reports `reset_errors` above 0, a failed
check of the release sequence, the codes, `preset`, `ldo_en` or the lock of the warm start.

On 5dc38e7 (`signoff sim signoff/pll.toml logic`, model and Icarus) the bench printed failures 0, cases 32 and
`reset_unknown_bits` 0 in 234 CPU-seconds, against 28 cases in 134 CPU-seconds on a665311. Most of the growth is the
calibration's longer counts, 3.7 to 9.7 CPU-seconds a cold start in the model against about 1.7, and the four new
cases take about 50 s. The lock monitor's `offset_after_lock` and the `target_sweep` run with forced codes, which
skips the calibration's counts in 26 model runs (`target_sweep` took 37 s without and 13 s with the forced trim).
