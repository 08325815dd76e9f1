* thin_inverter has four ports, the instance gives three
.include thin_parts.spice

.subckt wrong_pin_count A X VDD VDDH VSS
Xinv A X VDD thin_inverter
.ends
