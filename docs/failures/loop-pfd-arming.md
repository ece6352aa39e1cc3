# Loop: at ss, 700 MHz the PFD set DN before the first edge, and the model missed by 51 %

Seen: the landing CI run of commit a69d055 (schematic) printed step_err_pct 50.9 at ss, 700 MHz
against the row's 20 %, where the clean-clone run of 02af84f had printed 9.5 at the same corner.
The transistor loop still locked (offset moving 0.05 ps in the window). `signoff sim` of bench
loop at ss, 700 MHz on a clone of a69d055 (2026-12-19 from 23:31 UTC) gave the same 50.9096 %.
Its lock_transient.csv: the transistor loop's error went from -1425 to -781 ps over the first
reference cycle, the model's from -1425 to -1315; the control voltage stood at 0.862 V at the
first reference edge, 47 mV above its preset of 0.815 V (the run of 02af84f: 0.8154 V there).

Cause: the PFD started with DN armed while fb was high. Each side of the PFD has its flop and an
arming latch (mau/mabu, mad/mabd) that arms while that side's input is low; an armed side whose
input is high sets its flop. The bench's `.ic` reset the two flops only (the fix of
loop-pfd-start-state.md). Without the comparators the deck's DC solution changed (it now needed
gmin stepping) and gave the divider a state with fb high and the DN side armed: a 12 ns slice of
the same deck showed qd set within 0.2 ns, DN held from 0.3 ns until the first reference edge at
9.8 ns, and vctrl rising at 6 mV/ns. The loop had been corrected by about 650 ps before the model,
which starts from the preset, saw its first edge.

Fix: the closed loop starts both sides disarmed as well as reset (benches/loop.py, PFD_STATE and
pfd_reset_ics, with a test): the reference starts low and arms its side at once; the feedback's
side arms when fb is first low. The same 12 ns slice with the fix kept vctrl at 0.815 V until
fb's first rising edge at about 8.4 ns, with mad armed from about 4 ns, when fb first went low.

Then: the PFD has a reset input, which the core drives from hold; bench loop holds hold high at
the operating point and lets it fall at the transient's start, so the closed loop starts the
PFD from its own reset, and PFD_STATE and pfd_reset_ics are gone
(docs/failures/loop-hold-release-kick.md).
