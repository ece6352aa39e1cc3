# qclk_ddet: a differential slicer against vdd/2, not adopted

**Tried.** To read the duty at vdd/2 whatever the ratio of PMOS to NMOS strength, a slicer ahead
of the old detector's drivers: the clock and a mid-supply reference (a divider whose two units
exchange their rails with the chop) exchanged by four transmission gates onto an NMOS pair, so
that the pair's offset and everything after it keep their sign while the signal inverts, then a
conversion to a single-ended clock for the drivers. Six variants in scratch runs of the
detector alone, tt, 700 MHz, 2026-12-23 (the clock from a sine behind 300 ohm into a copy of the
converter's output inverters, as bench det drives it): a PMOS-mirror load on the pair; resistor
loads with a mirror-load second stage; a source-degenerated pair with a tail each side; the clock
attenuated towards the reference (and towards a node of its own) by resistor dividers; a
resistor-loaded second stage; a nand as the last conversion.

**Seen.** The front end's error after the chop's mean, (reading at chop 1 - reading at chop 0)/2
- 50 % + duty, was -10.7, -27.6, -28.1, -23.5, -6.0 and -6.7 % (a detector that reads the duty
of a 52.4 % clock as about 60 % at chop 0 and 13-44 % at chop 1).

**Cause.** Only one input of the pair moves, rail to rail, while the other sits at vdd/2, so the
pair's source follows the clock's high half and is held at vdd/2 less a gate-source voltage in
its low half: about 0.1 V with this kit's NMOS at 80 uA, where the tail source leaves saturation.
The pair's two saturated states then carry different currents (the outputs dropped 1.48 V with
the clock high, 0.87 V with it low), so its output's crossings lag the input's by different times
on rising and falling edges. That is a distortion of the signal itself, not an offset of a
device, and the chop does not cancel it (the state at chop 1 is the exact mirror of chop 0). The
mirror loads fail for the same headroom: this kit's PMOS needs about 1.26 V of source-gate
voltage at 28 uA (2/0.3 um), which left the second stage's pair in triode. The earlier
AC-coupled pair (docs/failures/ddet-pair-front-end.md) met the common-mode part of this.

**Fix.** Not a slicer: the duty detector reads the clock's own low-pass (its mean) against the
chopped divider, with no gate on the clock (qclk_ddet's header). What that does not cancel, the
clock's area against its duty at vdd/2, is in the header and in signoff/pending.
