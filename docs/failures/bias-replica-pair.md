# qclk_bias: feedback replica's tail in triode made the ring follow the supply

**Seen.** Ring frequency moved -0.55 %/% of vdd in band 0 at vctrl = 0.5 V (tt), +0.19 %/% at
1.2 V; the replica held rep = vctrl, but the ring current fell 1.15 %/% as vdd rose.

**Cause.** The feedback replica's pair device was 2 um wide for up to 22 um of replica tail, so its
gate-source voltage was large and the replica tail sat near triode. Its current then followed its
drain voltage (vdd minus that gate-source voltage) much more than the ring's saturated tail does,
so the amplifier lowered vbn as vdd rose and the ring lost current.

**Fix.** The replica is built of units, each a pair device (lvt 0.42/0.3) on its own tail
(1/0.3), switched per band at the tail gate; the pair's current density, and the replica tail's
drain voltage, are then the same in every band. Worst sensitivity at tt became about 0.15 %/%.
