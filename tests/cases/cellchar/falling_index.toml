name = "caselib"
slews = [0.2, 0.05]
loads = [0.002, 0.02]
reference_slew = 0.05
reference_load = 0.002
settle = 0.01
window_ns = 20
quiet_ua = 0.1
energy_step_ps = 50
edge_share = 0.05
min_step_ps = 1
max_step_ps = 200
options = "trtol=1 chgtol=1e-17"

[[supply]]
name = "VSS"
voltage = "0"
ground = true

[models]
lines = [".lib x mos_{process}"]
osdi = ["psp103.osdi"]
diode = {tt = "dio_tt"}
