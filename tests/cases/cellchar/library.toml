name = "caselib"
slews = [0.05, 0.2]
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
name = "VDD"
voltage = "vdd"

[[supply]]
name = "VDDH"
voltage = "vddh"

[[supply]]
name = "VSS"
voltage = "0"
ground = true

[models]
lines = [
  ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
  ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
]
osdi = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
diode = {tt = "dio_tt", ss = "dio_ss"}
