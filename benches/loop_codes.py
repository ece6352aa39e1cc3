"""Codes and voltages that the loop bench starts from (the logic's register table holds the
same pump codes; the loop design note gives their reasons)."""

# Pump current code per divide ratio N (Icp = iref * (1 + code) / 4). The bandwidth goes as
# Icp * Kvco / N, and the ring's gain at N x 100 MHz grows about as N does, so one code serves
# every ratio (docs/loop-design.md, from the behavioural scaffold).
PUMP_CODE = {4: 3, 5: 3, 6: 3, 7: 3}

# The filter's hold preset (mid-range) and the usable control range, all below vdd.
HOLD_BELOW_VDD = 0.9
VCTRL_MIN = 0.5
VCTRL_BELOW_VDD_MAX = 0.6

# Nodes of qclk_lpf (inside qclk_core's instance Xlpf) preset to the control voltage.
LPF_NODES = ["vctrl", "xlpf.nc1"]
