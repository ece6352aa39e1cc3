# Bench quad's decisions against balance points taken on another stimulus's edges

Every figure here is of the schematic (transistors with junction areas and estimated wire loads).

## What failed

Bench quad took each of the calibration's decisions in Python: the output path's duty (or
spacing) at vdd/2, from I's and Q's edges, against the balance point that bench det's
measurement had found on its own deck, where pulse sources behind 300 ohm drive copies of the
converters' output inverters. make det-check (studies/det_check.py) replays each search on the
output path with the IP's own detectors and comparators clocked at the logic's timing, each code
held for the logic's 8 clocks. On that bench's run at ss, 700 MHz without mismatch (checkout of
d092133; docs/tables/det_check.md, its last case) the IP's comparator flipped one code lower
than bench quad's search in 3 of the 6 searches (I's duty at chop 0 and chop 1, Q's duty at
chop 1), where the IP's settled output lay 3.4 to 5.4 mV from its threshold and bench quad's
quantity 0.11 to 0.19 % of duty from its balance point: beyond the clock-to-clock scatter. The
output path's own balance points lay 0.05 to 0.28 % of duty below bench det's (and the
quadrature detector's 0.03 and 0.22 deg above). The shift has the same sign at chop 0 and chop
1, so the chop's mean kept it: at tt, 700 MHz the duties after trim, 49.96 and 49.71 % in the
clean-clone .ci/run of 456cc1f, are 49.46 and 49.46 % with the IP's detectors' own readings (the
clean-clone .ci/run of a671599), 0.25 to 0.5 % lower.

## Cause

The duty detectors read a duty at their input gates' switching threshold, not at vdd/2, so
what they read of a given duty at vdd/2 depends on the edges' shape. The converters' own output
edges are slower than the stimulus's: at I, 156 ps rising and 147 ps falling (10-90 %) in the
output path at tt, 700 MHz (a scratch run of qclk_decks/outpath.py's deck in a checkout of c567d32, 2026-12-22 17:36 UTC, not kept: every trim at mid-code, det_en low), against 106 and 92 ps behind the pulse sources (bench det's measurement in bench quad's run under sample 2 at tt, 700 MHz, signoff sim in a checkout of d092133, 2026-12-22 14:49-14:53 UTC),
since the converters' output
inverters are driven from the crossing trim's current-starved stage, not from a 120 ps ramp. The
same threshold offset therefore moves the reading about half as much again in the output path as
on bench det's deck, and a balance point taken as a duty at vdd/2 on one deck does not carry to
the other.

## Fix

The balance points are taken where the stimulus's edges no longer matter: as the detectors'
own reading at their drivers' inputs (qclk_meas/detread.py: qclk_ddet's n1 and n2, qclk_qdet's
dpb and dnb; the share of a period that each driver's output is high, in % of duty or degrees).
Everything from there on (the drivers, the RC low-pass, the comparator) is the same circuit in
bench det's deck and in the output path, so a balance point as a reading is a property of those
alone; bench det measures it (qclk_decks/detdeck.py), and bench quad reads the same nodes in the output
path, where the IP's detectors read the converters' own edges, and decides against it. In the
same change bench det's stimulus became sine sources (no breakpoints) and its measurement four
comparator clocks (qclk_decks/detdeck.py's docstring).

Two findings on the way:
- The drivers' outputs (dp, dn) are not a usable place to read: their levels sag by the
  driver's on-resistance times the current into the low-pass, which right after det_en rises,
  with the low-pass at the rails, moved bench quad's first readings by 0.6 % of duty and the
  first search's end code by 3 (ss, 700 MHz: a scratch run of that version, not committed,
  2026-12-22 15:15 UTC, not kept). The drivers' inputs moved by under 0.1 % there.
- A reading taken as the inputs' mean over a cycle (1 less the mean over vdd) agreed with the
  crossings on a settled low-pass but moved by up to 0.7 % while the low-pass settled in the
  output path (the drivers' transitions act back on their inputs through their gate-to-drain
  capacitance; a scratch run of that version, not committed, 2026-12-22 15:55 UTC, not kept):
  the bench reads the inputs' crossings of vdd/2.

What is left is the simulator's own scatter of a reading from cycle to cycle (0.01 to 0.035 %
of duty over a hold in bench det's runs, and stretches of about 15 cycles where the time step's
pattern moved a detector's internal edges by about 1 ps, up to 0.09 %: scratch reads of bench
det's runs and of the output path's deck, not committed, 2026-12-22 15:20-15:48 UTC, not kept;
the output path's
readings also move by a few hundredths of a percent with the low-pass's charge, which in bench
quad's quick decisions has not settled), against which a decision whose reading lies within a
few hundredths of a percent of its balance point can go either way. make det-check on the new
bench (checkout of 3e9dfca; docs/tables/det_check.md): at tt and ss, 700 MHz without mismatch
and under the rows' first sample at tt, 13 of the 18 searches end on the IP's own end code and
the other 5 one code away, each where bench quad's own reading at the code between lay within
0.009 to 0.048 % of its balance point (0.3 to 1.8 mV of the detector's output), and the IP's
settled output 0.9 to 3.4 mV from its threshold. On the check's own settled readings bench
quad's rule and the IP's comparator agreed at 51 of the 54 codes; of the three others, two lay
0.03 and 2.1 mV from the threshold, and one did not: the quadrature detector at chop 0 under
the rows' first sample, 5.1 mV below its threshold where bench quad's rule read the code too
high. There the output path puts the detector's balance 0.21 deg of reading (about 4 mV) above
where bench det put it, and 0.09 deg at chop 1; the search's end code still fell on the IP's,
its own reading at the code having lain on the IP's side. Why the quadrature detector's back end
reads differently on the two decks under that draw was not found on those detectors. The
quadrature detector was rebuilt since (qclk_qdet's header); on the present detectors all six
searches under that draw end on the IP's code (make det-check, docs/tables/det_check.md).
