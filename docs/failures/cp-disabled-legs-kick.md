# qclk_cp: code legs that were off still moved charge into the output

**Seen.** In the first version of the pump each code leg was switched off by a series NMOS
(and PMOS) at the rail, below its up (dnb) switch, and the source devices of every leg sat on
vbn and vbp. With qclk_pfd driving it in phase at tt, code 3, the mean pump current was
+326 nA (the equivalent of a 330 ps static phase offset at 10 uA), and it moved by about
300 nA for each 0.84 um of PMOS dummy width, far more than the four active units' dummies
could explain. Scratch PFD + pump bench (not kept), tt.

**Cause.** In an off leg the node between the switch and the source device floated, but the
source device and its cascode were still biased. The switch and the dummy, which toggle every
cycle in every leg, kicked that floating node, and the kick charge went through the biased
source device and cascode into `out`: twelve "off" units at code 3 were injecting charge.

**Fix.** The series enable devices are gone. A leg that is off now has its source devices'
gates tied to the rail (NMOS to vss, PMOS to vdd), so nothing in it conducts to `out` whatever
its internal nodes do; a leg that is on reaches vbn / vbp through an LVT NMOS pass device, with
a MIM on the gate node. The static offset at tt fell to a few picoseconds once the dummies were
resized, and it no longer depends on the code (codes 0, 3, 15 within 10 ps at tt).
