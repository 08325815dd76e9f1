kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
params = {vddh = 3.3}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
params = {vddh = 3.0}
