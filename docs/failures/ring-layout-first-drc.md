# qclk_ring layout: the first draw failed DRC, and a resize failed LVS

**Seen.** The first GDS from layout/qclk_ring.py passed LVS and the extraction but not DRC
(`signoff run signoff/qclk_ring.toml --only drc,lvs,pex`, 2026-12-22): KLayout's via.5a and
via2.5 and Magic's via.5a-via.4a, via2.4a-via2.4 and licon.9+psdm.5a, then, once those were
mended, KLayout's licon.3 and Magic's licon.1 on the guard rings' side contacts. A trial resize
on a copy of the schematic (loads of 4 fingers and l = 0.18, pair of 4 fingers a side, tail l = 0.5) then failed DRC and LVS.

**Cause.** Four slips of the script: (1) the met1 tracks ended 0.07 um past a via1 at their end
(0.085 is needed on two adjacent sides); (2) the input columns and the shield straps ended at the
band's top edge, 0.07 um past the via2 of the top shield (Magic wants 0.085 in one direction);
(3) the tail rows' dummy gate contacts stood 0.21 um from the p-tap ring (a poly contact needs
0.235 to P diffusion, which a p-tap is); (4) the rings' contacts were centred off the 5 nm grid,
so their edges snapped to 0.165 um squares. In the resize, the guard rings were sized from the
NMOS rows only (the wider load row ran into the n-tap ring, drawing a varactor), and only the
innermost gate bar of each side of the pair was wired to its input column.

**Fix.** Tracks reach 0.16 um past an end via; columns and straps end 0.05 um above the band;
the lower tail row moved up 0.03 um; every cut is centred on the grid; the rings are sized from
the widest row, loads included; a side's gate bars join in met1. The layout as built and the
resized trial both pass DRC, LVS and the extraction.
