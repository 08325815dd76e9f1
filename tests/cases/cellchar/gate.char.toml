# shaped like the gated translator: one data input and a group of three controls
cell = "case_gate"
legal = "(EN ^ ENB) & !(EN ^ EN_MUX)"
groups = [["EN", "ENB", "EN_MUX"]]
input_voltage_range = "VDD"
output_voltage_range = "VDDH"

[attributes]
is_level_shifter = true
level_shifter_type = "LH"

[[pin]]
name = "A"
direction = "input"
power = "VDD"
ground = "VSS"

[[pin]]
name = "EN"
direction = "input"
power = "VDDH"
ground = "VSS"

[[pin]]
name = "ENB"
direction = "input"
power = "VDDH"
ground = "VSS"

[[pin]]
name = "EN_MUX"
direction = "input"
power = "VDDH"
ground = "VSS"

[[pin]]
name = "X"
direction = "output"
power = "VDDH"
ground = "VSS"
function = "(A & !EN) | EN_MUX"
attributes = {output_signal_level = "VDDH"}
