* stand-in for amvel_lsgate_1 that draws a set current from VDDH in the gated row, a set charge
* on every edge of A, and the charge of a capacitor on A, which cancels over whole periods
.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
ben en_high VSS v = 1 / (1 + exp(-50 * (v(EN) - 0.5 * v(VDDH))))
benb enb_high VSS v = 1 / (1 + exp(-50 * (v(ENB) - 0.5 * v(VDDH))))
bmux mux_high VSS v = 1 / (1 + exp(-50 * (v(EN_MUX) - 0.5 * v(VDDH))))
bgated gated VSS v = v(en_high) * (1 - v(enb_high)) * v(mux_high)

bleak VDDH VSS i = {standin_iddh} * v(gated)
bedge VDDH VSS i = {standin_edge_charge} * v(gated) * abs(ddt(v(A))) / v(VDD)
bcouple couple VSS v = v(A) * v(gated)
ccouple VDDH couple {standin_couple}
bx X VSS v = v(VDDH) * v(gated)
.ends
