* stand-in for amvel_lsgate_1: the amvel_lsconv_1 stand-in included beside it drives X while
* enabled, and X sits at half VDDH in every other row
.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
xshifter A shifted VDD VDDH VSS amvel_lsconv_1
ben en_high VSS v = 1 / (1 + exp(-50 * (v(EN) - 0.5 * v(VDDH))))
benb enb_high VSS v = 1 / (1 + exp(-50 * (v(ENB) - 0.5 * v(VDDH))))
bmux mux_high VSS v = 1 / (1 + exp(-50 * (v(EN_MUX) - 0.5 * v(VDDH))))
benabled enabled VSS v = (1 - v(en_high)) * v(enb_high) * (1 - v(mux_high))
bx X VSS v = v(enabled) * v(shifted) + (1 - v(enabled)) * 0.5 * v(VDDH)
rnode_b NODE_B VSS 1k
.ends
