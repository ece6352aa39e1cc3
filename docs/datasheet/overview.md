## What it is

qclk is a quadrature clock generator for the PHY of a wide stacked-memory interface, on SKY130
at 1.8 V. From a 100 MHz reference it makes two clocks, I and Q, a quarter of a cycle apart, at
400, 500, 600 or 700 MHz (divide ratio N = 4 to 7). I and Q centre the data strobes on hundreds
of pins, so their duty cycle and their spacing are trimmed after lock by an output calibration
that reads on-chip detectors.

It is a charge-pump PLL whose oscillator is a ring of four differential stages with symmetric
loads (a source-coupled pair loaded by a diode-connected PMOS beside a PMOS biased at the
control voltage), fed by a self-biased replica-feedback bias with switched legs for eight bands
(J. G. Maneatis, *Precise Delay Generation Using Coupled Oscillators*, sections 3.3 and 4.2.1).
I is taken from stage 1 and Q from stage 3. The IP is two blocks that the integrator places
side by side and wires as the pin tables below say: the analog core `qclk_core` (SPICE, in
analog/; the ring drawn, the other blocks schematics) and the control logic `qclk_ctrl`
(SystemVerilog, in rtl/; placed and routed on the kit's standard cells).

```
 refin -> refbuf -> ref --+
                          PFD(rst = hold) -> up/dn -> CP(icp code, iref) -> vctrl -> LPF(hold)
              fb ---------+                                                 |
              ^                                                      BIAS(band, en) -> vbn, vbp
             DIV(ratio) <- D2S fb (no trims) <- stage 2                     |
                                     RING: stage1 stage2 stage3 stage4 (twist)
          I <- D2S I (xtrim) <- stage 1        stage 4 -> D2S dummy (input stage only)
          Q <- D2S Q (xtrim, dtrim) <- stage 3
          I, Q -> DDET x2 -> CMP x2 ;  I, Q -> QDET -> CMP   (enabled by det_en, chopped by chop;
                                                               comparators clocked by the logic)
          CTRL (qclk_ctrl, on the reference): sequencer, lock detect, registers, band search,
               calibration; reference monitor (on fb)
```

The loop: the pump's current is set per divide ratio by a register table (the pump table
below), the filter is a passive second-order network (8.0 kOhm res_high_po in series with
24.4 pF, 1.03 pF beside them, cap_mim_m3_1) returned to vdd, and the loop's bandwidth lies
between 1 and 5 MHz with at least 50 degrees of phase margin in every band and ratio (in the
loop model). After reset the logic presets the filter, searches the band, waits for lock and
calibrates the outputs (the sequences below); a register bus (APB subset) reads the status and
overrides every code.
