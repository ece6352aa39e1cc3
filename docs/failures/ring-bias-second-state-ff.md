# qclk_bias and qclk_ring: a "second steady state" at ff that was a model-bin edge

**Seen.** At ff (1.89 V, -20 C), band 1, bench ring's supply run at vdd + 1 % (1.9089 V) with vctrl
0.8633 V below vdd (1.0456 V) settled at 517.3 MHz with vbn at 0.7097 V, where the sign-off's runs
of the same point settled at 495.3 MHz with vbn at 0.7069 V, as the -1 % run (495.3 MHz) and the
nominal sweep point (495.3 MHz) do; each held its frequency within 0.1 MHz over its last 40 ns, so
it looked like a second steady state chosen by the operating point. Runs: the clean-clone CI run of
20c2b3e (spec/ring/ff/vs_b1_2p, 495.25 MHz, supply sensitivity -0.0018 %/% at that point), bench
ring as changed on 2026-12-21 (`signoff sim signoff/qclk.toml ring --corner ff`, 495.3 MHz, -0.0006
%/%), and a scratch rerun of the bench before that change from the CI run's sweep with vctrl
rounded to 0.1 mV (517.3 MHz, 2.23 %/% at that point); schematic, 2026-12-21.

**Cause.** Not a second state: the scratch rerun ran ngspice without the sign-off's .spiceinit, so
in ngspice's default mode rather than with `ngbehavior=hsa` (its 517.3 MHz is what the deck gives
in that mode, 516.67 MHz below), and the bias's replica tail units (nfet_01v8 1/0.3) sat exactly on
the model bins' W = 1.0 um edge. A device on an edge that two bins share lands in the bin above it
under the sign-off's mode and in the bin below it in the default mode (ff: Vth 0.6943 V as at W =
1.001 um against 0.6985 V as at 0.999 um; pfet_01v8 W = 1.0, nfet_01v8 L = 0.5 and pfet_01v8 L = 8
the same way; scratch device runs with and without the sign-off's .spiceinit, 2026-12-22 18:55
UTC). In the default mode the replica's units took the bin below, whose higher threshold made the
amplifier raise vbn by 3 mV for the same replica current, and the ring's tails (2/0.3 fingers, in
one bin either way) ran 4.4 % faster on it; the 33 uV difference in vctrl played no part. The same
deck of the earlier ring and bias (bench ring's supply deck with the four converters, that point,
130 ns) gave 495.75 MHz with the sign-off's .spiceinit and 516.67 MHz without it, steady from 25 ns
on in both; with vbn held by a source and swept from 0 to 1.2 V, the bias's current into vbn
crossed zero once in each mode (at 0.706-0.707 V with the sign-off's .spiceinit, 0.709-0.710 V
without): one DC solution (scratch runs, 2026-12-22 19:35 UTC).

**Fix.** Every MOS of qclk_bias (and of qclk_ring) moved at least 2 % inside its bin of the kit's
tables, to the side of each edge that the sign-off's mode had used (qclk_bias's header, section Bin
edges). The repaired bias with the resized ring at that point: 550.12 MHz with the sign-off's
.spiceinit and 550.18 MHz in the default mode (0.010 % apart), and again one zero crossing of the
forced-vbn current, at 0.701-0.702 V in both modes (the same scratch runs). Every scratch ngspice
run uses the sign-off's .spiceinit, so that scratch and sign-off share one mode.
