# qclk_pfd: a reset taken straight from the NAND gave a non-linear gain near zero

**Seen.** With the reset taken from the NAND of the two flip-flop outputs with no added delay,
the minimum pulse (in phase) was 165 ps at tt, inside the 100-200 ps aimed at. But the mean
current of the pump that it drove changed by 1.56 nA per ps of phase offset within +/- 20 ps
of zero, against 0.98 nA/ps for large offsets (code 3, 10 uA): the detector's small-signal
gain near lock was about 1.6 times its large-signal gain. The up - dn width difference itself
changed 1.26 ps per ps of offset near zero. Scratch PFD + pump bench (not kept), tt.
Before that, with the NAND's two series inputs unswapped, the in-phase up and dn pulses
differed by 18 ps.

**Cause.** With so short a reset the later of the two pulses is cut while its output buffers
are still switching, so its width depends on how close the other edge was; and the pump's
switches and intermediate nodes have not settled within 165 ps. The NAND's two inputs were
at different places in the series stack, so one was faster than the other.

**Fix.** Two inverters (1.26/2.52) after the NAND lengthen the minimum pulse to about 210 ps
at tt (288 ps at ss, 172 ps at ff); the gain near zero is then 1.14 nA/ps at tt against
0.95 nA/ps large-signal (1.2 times), and 1.08 / 1.19 nA/ps at ss / ff. A 270 ps pulse gave
1.03 times, at the cost of more overlap. The NAND is two series stacks in parallel with the
inputs in swapped order; the in-phase widths now differ by 7-9 ps at every corner.
