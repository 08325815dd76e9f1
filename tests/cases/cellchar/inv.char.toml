# a plain inverter between VDD and VSS, small enough to characterise in a test
cell = "case_inv"

[[pin]]
name = "A"
direction = "input"
power = "VDD"
ground = "VSS"

[[pin]]
name = "Y"
direction = "output"
power = "VDD"
ground = "VSS"
function = "!A"
