# Bench ring: the start-up figure came from a control voltage that power-up never gives

**Seen.** Bench ring's bias_start figure (0.026-0.047 us over the corners in the clean-clone run
of 8f0976e) came from runs that held vctrl by a source at a fixed voltage (vdd - 0.6 V in band 0,
0.5 V in band 7) while en rose. At power-up the loop filter's capacitors, returned to vdd, leave
vctrl at vdd, and the logic raises en with hold high, so the filter's preset pulls vctrl down to
its mid-rail tap while the bias and ring start. The bias's amplifier has no tail and its current
follows vdd - vctrl, so near vdd it gives the ring almost no current. In the bench's start-up deck
with qclk_lpf in place of the source (hold high, vctrl and the C1 plate at vdd by .ic), the ring
draws more than a few uA only once the preset has pulled vctrl below about 1.23 V (tt, band 7),
and its swing reaches 90 % of its settled peak when vctrl is at 1.07-1.18 V: 0.136-0.346 us
after en rises over the bands and corners (slowest: band 6 at tt, 0.248 us; band 7 at ss,
0.346 us, and at ff, 0.157 us; schematic, 1 us runs, docs/tables/ring_start.md), three to
thirteen times the fixed-vctrl figure at the same corner, and inside the specification's 1 us.
With the filter before its preset was moved to C1's plate alone (a pass device to vctrl as well)
the same runs gave 0.113-0.223 us (band 6 at tt 0.190 us, band 7 at ss 0.223 us and at ff
0.154 us): from vdd the single pass device now pulls vctrl down more slowly, most at ss.

A second point came up in the same runs: near full amplitude the swing grows only slowly as vctrl
settles, so the start time follows the settled peak (the mean of the last 10 half-cycle peaks)
closely. At ss, band 0 (with the converter load before the present one), runs cut at 0.6, 0.8
and 1.0 us gave starts of 0.186, 0.198 and 0.204 us, their settled peaks still moving by 0.52 %,
0.075 % and 0.011 % over their last 50 ns: at ss the preset is still pulling vctrl at 0.6 us
(0.902 V against 0.880 V at 1 us).

**Cause.** The bench started the ring from a state that the circuit never has at power-up, and
the first runs from the filter's state (0.6 us) were too short for the swing to settle at ss:
the study's first pass with them gave 0.208 us at ss in band 7, 1 us runs 0.223 us (both with
the earlier filter).

**Fix.** Bench ring's start-up runs from the filter's power-up state (benches/ring.py, section 3
of its docstring): qclk_lpf with hold high, vctrl and the C1 plate at vdd, 1 us at a 20 ps
maximum step; a run whose settled peak moved by more than 0.1 % over its last 50 ns fails. It
runs in band 7, the slowest at ss and ff and the slowest of all in the start study (make
ring-start, docs/tables/ring_start.md: every band at tt, ss and ff); at tt band 6 is 2 % slower
than band 7 (0.248 against 0.244 us) and is left out for the bench's cost. The bias was not
changed: the start is set by the preset's pull on vctrl (the bias's start-up has vbn at its
threshold within about 10 ns of en), and every band at every corner starts inside the row.
