# LoopSim: the PFD ran on under hold

**Seen.** qclk_model.sim.LoopSim idled the pump under hold but let its PFD's up and dn follow
the edges: at the release the loop could start with up or dn already high from an edge that
came during hold. In the circuit the PFD is held reset while hold is high (qclk_core drives the
PFD's rst from hold), so at the release it starts from its reset. Tests
test_hold_keeps_pfd_reset_and_pump_idle and test_hold_drops_reset_under_way
(tests/test_model_sim.py) fail on the old model (run on a copy of the committed qclk_model,
2026-12-20).

**Cause.** The model's hold stood for the filter's preset only.

**Fix.** Under hold the model's PFD is held reset (up and dn low, edges ignored, a pending reset
dropped) and the pump idle; at the release the first edge to reach the PFD sets its side. Both
tests pass since.
