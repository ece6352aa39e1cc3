# Scaffold swap bench: two failures of the bench itself (not of a block)

Bench benches/scaffold/swaps.py (behavioural remainder around transistor blocks), tt.

## The scaffold's PFD latches raced on a real reference edge

**Seen.** The all-behavioural loop, fed by a reference with 100 ps edges behind 100 ohm instead of
the scaffold's 16 ps tanh edges, never locked: up went high on the reference's falling edge.
With the master and slave enables split so that they never overlap, a latch lost its state
within a few ps after being set, and the loop slipped cycles.

**Cause.** The scaffold's master-slave latches are transparent in proportion to the clock, so on a
slow edge master and slave are both half open and the slave catches the master (a race). The
fast latches (5 ps) are stiff, and at ngspice's default tolerances trapezoidal integration rang
on them and flipped the held state.

**Fix.** The behavioural PFD of the swap bench sets each latch from a short pulse made at the
input's vdd/2 crossing by an ideal comparator (the comparator AND NOT its own RC-delayed copy,
about 100 ps), holds it by its own feedback (20 ps), and resets both through the scaffold's
300 ps RC; decks that hold it run at the scaffold's tolerances (reltol 1e-4, abstol 1e-12,
vntol 1e-7). The all-behavioural loop then settles in 1.20 us, as the sampled model predicts for
the measured oscillator gain (1.20 us), and its static offset is -0.5 ps.

## The divider's first edge differed between the open-loop and the closed-loop deck

**Seen.** The reference was placed 1 ns after the divider's first edge as found open loop, but the
first closed loop with the transistor oscillator started with the feedback 1.85 ns late, not 1 ns
early.

**Cause.** The divider has no reset: its state at t = 0 comes from each deck's own DC solution,
which differs between the open-loop deck (vctrl from a source) and the closed loop.

**Fix.** Each closed-loop deck with the transistor oscillator is first run for 25 ns with the
reference held back; its own first feedback edge sets the reference (1 ns later) for the full
run, which has the same DC solution. Every swap then starts with an offset of -1005 ps (ideal
PFD) or -1091 ps (transistor PFD, whose input is the reference buffer's output, 86 ps later).
