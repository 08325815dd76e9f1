flip_lsgate1: amvel_lsgate_1 lowest VDD that shifts both edges within 20 ns, enabled

.include flip.inc
ven en 0 0
venb enb 0 {vddh}
ven_mux en_mux 0 0
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1

* NODE_B starts high, as it is with A low, so the operating point starts from the latch state
.nodeset v(xdut.node_b)={vddh}
.end
