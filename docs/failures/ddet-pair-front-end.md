# qclk_ddet: a differential pair against a reference, not adopted

**Tried.** To read the duty at a reference rather than at a gate's threshold (the part of the
residual that the chop does not cancel, docs/failures/ddet-chop-path-skew.md), a front end of an
NMOS pair: the clock AC-coupled onto node g (cap_mim_m3_1 3.2 x 3.2 um from clk, 4 x 4 um to vss,
a 150 um res_high_po to a bias vbias of about 1.2 V from a divider in qclk_detdec), a twin node h
coupled to vss, transmission gates exchanging g and h on the pair's two gates at chop 1 (so that
the pair's own offset cancels), resistor loads, a cross-coupled restoring stage and the chain of
the nand design after it. The threshold is then the clock's mean, 50 % at balance, whatever the
corner. Scratch runs of the front end alone, tt, 700 MHz, 2026-12-21.

**Seen.** The pair's outputs' low levels and edges differed with the half period (na fell to
0.90 V with a transient dip, nb to 1.19 V, 150 mV apart in one variant); the duty at the
restoring stage was 55 % against 50.3 % at the pair's input, and the residual of the chop's mean
came to -2.6 % and -4.3 % in two variants.

**Cause.** Only one gate of the pair moves, so the pair's common mode follows the clock: high in
one half period, low in the other. At chop 1 the same common-mode pattern goes with the opposite
sign of the pair's differential input, so whatever the common mode does (the tail node's
capacitance, about 30 fF with a 53 um tail device, charged through the conducting side; the tail
device leaving saturation at the low common mode) enters the two chop states differently, and
the chop cannot cancel it. A smaller coupling ratio shrinks the common-mode swing and the
differential signal together.

**Not adopted.** It would need a tail of high output impedance and small capacitance (a cascode,
for which 1.71 V at ss leaves no headroom) or a fully differential input (a complement of the
clock, whose own skew the chop would not cancel either), and the pair added 160 uA for the two
duty detectors. The nand front end with the paths matched stands.
