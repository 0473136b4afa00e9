# Design failures

Each entry is a failure met while designing, with its cause and the fix that was taken.

## Behavioural loop locked half a reference period off

The first behavioural loop (XSPICE phase detector, B-source pump, phase-domain ring) settled with the feedback edge
half a reference period away from the reference edge. The XSPICE flip-flops had their default 1 ns output delay,
which is almost half a reference period, so the phase detector answered the previous edge. Every XSPICE gate now has
its delays set, and the loop settles to within 5 ps.

## Whole transistor loop too slow for CI

The whole loop on transistors (about 290 BSIM-CMG devices with the reference drivers) took 8 ms of CPU for each
1 ps time step at typical, so the 500 ns needed to settle from a phase error would take more than an hour a corner.
The lock bench uses the two runs that the specification allows: a settling run with the ring, buffer and dividers in
the phase domain, fitted at the corner, and ten reference cycles on transistors started in lock. The whole
transistor run is kept as `make lock-full`.

## Phase-domain ring load broke the operating point

The phase-domain ring first drew its fitted supply current as a fixed current from `vreg`. During the operating
point search the regulator could not supply it at low `vreg`, and the search failed. The load is now written as a
conductance fitted at the corner, so its current falls to zero with `vreg`.
