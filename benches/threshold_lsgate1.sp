threshold_lsgate1: amvel_lsgate_1 input switching levels, enabled

.include threshold.inc
ven en 0 0
venb enb 0 {vddh}
ven_mux en_mux 0 0
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1
.end
