# Jitter estimate: 43-49 ps rms against the specification's 10 ps

**Seen.** The jitter estimate (qclk_decks/jitter.py, an estimate from `.noise` and simulated
impulse sensitivities through the loop model) gave 44.9 ps rms at tt, 700 MHz, 10 kHz-50 MHz
(42.6 ps at ss, 49.3 ps at ff), in scratch runs of estimate() outside signoff: the schematic's
devices, the loop's shaping from the example loop parameters of tests/cases (params_tt.json,
params_ss.json, params_ff.json) and the model's pump code 4 (qclk_model/pump_table.json). By
source at tt: the bias 40.5 ps, the ring's own devices 19.4 ps (the four tail transistors most:
-82.9 dBc/Hz at 1 MHz free-running, the ring alone before the loop shapes it: the estimate's
figure ring_free_xmt_1mhz_dbc, then named ring_xmt_1mhz_dbc), the filter resistor 2.0 ps, the
pump 0.7 ps, the reference buffer and the divider under 0.05 ps each. Every large term is
flicker noise: the free-running ring and bias reach -75 dBc/Hz at 1 MHz and fall as 1/f^3 up
to 10 MHz, so the loop (3.6 MHz in the model) leaves a peak of about -81 dBc/Hz near 1 MHz.
Repeated runs moved the ring's share by about +/- 2 dB (the ISF's mean from 10-12 kicks a
node); the bias's share does not depend on the kicks.

**Cause.** The ring's frequency follows its tail current, and that current is set by vbn.
- The bias's noise at vbn, referred to vctrl (`.noise` of qclk_bias with the ring at its
  operating point, tt, 0.1-10 MHz, per device): the replica's tail units (Xfrt, 8 x 1/0.3, and
  the band leg Xfrl0, 3 x 1/0.3) and the amplifier's NMOS mirror (Xand/Xano, 2 x 2/0.5) give most
  of it, nearly all flicker. The replica loop moves vbn to cancel the replica tail's own current
  noise, and vbn carries that to all four ring tails at once.
- In the ring each stage's tail (16/0.3 in weak-to-moderate inversion, qclk_ring's header)
  adds its own flicker current; the ISF's mean at the tail node turns it into phase noise (its
  phase shift per charge, -1.25e13 rad/C in the tt run above, against -1.23e13 rad/C from the
  frequency shift of a steady +/- 2 uA injected into that node in a scratch run at tt).
- The vbp buffer's own devices, which the figures above leave out: the estimate counts them
  since 2026-12-21 (`.noise` at vbp, those devices' share, through the ring's simulated
  frequency gain to vbp with the bias loop closed, +0.88 GHz/V at tt). Bench model at tt
  (`signoff sim signoff/qclk.toml model --corner tt`, 2026-12-21 01:22 UTC, its folder not
  kept, on the present sizes and filter): 43.3 ps rms in all, 42.7 ps from the run's other
  sources alone; by share of the variance the bias 75.4 % (37.6 ps), the ring's devices 21.1 %
  (19.9 ps), the vbp buffer 3.1 % (7.7 ps; its tail Xbrt, 4 x 2/0.3, gives 95 % of it, flicker),
  the filter resistor 0.3 % (2.2 ps), the pump 0.03 % (0.8 ps). Still an estimate, and the row
  is still missed.

**Fix (not made yet).** Lower the flicker at vbn and in the tails: larger gate area in the
replica's tail units, the mirror and the vbp buffer's tail (at a given current a device's
flicker current noise falls with its gate area in weak inversion, and with its length squared in
strong inversion), the ring's tail and the replica tail longer where the headroom at the
crossing allows (qclk_ring's header: 0.6 um raised the supply sensitivity), or a wider loop
within the specification's 5 MHz. Bench model runs the estimate at each corner
(`signoff sim signoff/qclk.toml model --corner tt`), so any change is judged there.

**Fix (made).** Every tail's finger 3.3/0.9 (the kit's flicker at a given current falls with L,
not W: docs/tables/flicker_tt.md), the replica and the amplifier eight times wider, the
amplifier's mirror 16 x 2.2/1.2, the vbp buffer a whole ring stage, and the ring's tail drawn in
four rows (docs/attempts/jitter.md, attempt 4). Bench model: 8.82 ps rms at tt, 9.30 ps at ss,
9.13 ps at ff (estimates; signoff sim at each corner, 2026-12-23 10:29 UTC), from 32.3, 31.3 and
37.2 ps on the drawn ring before.
