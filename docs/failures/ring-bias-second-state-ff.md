# qclk_bias and qclk_ring: a second steady state at ff, 4.4 % faster

**Seen.** At ff (1.89 V, -20 C), band 1, bench ring's supply run at vdd + 1 % (1.9089 V) with
vctrl 0.8633 V below vdd (1.0456 V) settled at 517.3 MHz with vbn at 0.7097 V, where the same
deck with vctrl 0.863333 V below vdd (33 uV apart) settled at 495.3 MHz with vbn at 0.7069 V, as
the -1 % run (495.3 MHz) and the nominal sweep point (495.3 MHz) do. Both runs start from their own
operating point with the same 0.6 V kick on s1p - s1n, and each held its frequency within 0.1 MHz
over its last 40 ns: two steady states. Runs: the clean-clone CI run of 20c2b3e
(spec/ring/ff/vs_b1_2p, 495.25 MHz, supply sensitivity -0.0018 %/% at that point), bench ring
as changed on 2026-12-21 (`signoff sim signoff/qclk.toml ring --corner ff`, 495.3 MHz, -0.0006
%/%), and a scratch rerun of the bench before that change from the CI run's sweep with vctrl
rounded to 0.1 mV (517.3 MHz, 2.23 %/% at that point); schematic, 2026-12-21.

**Cause.** Not found. The state is chosen by the operating point from which the transient
starts: the bias's loop (replica, amplifier, vbp buffer) seems to have more than one DC
solution there, or ngspice's operating-point search lands on a different one for a 33 uV change.

**Fix.** None yet. The sign-off's figure does not see it (both benches land on the 495 MHz state
at that point), but a supply run that lands on the other state gives a supply sensitivity ten
times the row's limit. To be looked at in the bias: its DC solutions at ff over vdd and vctrl,
and whether the loop can come to rest at the second one from a power-up.
