speed_lsgate1: amvel_lsgate_1 delay from A to X, enabled

.include speed.inc
ven en 0 0
venb enb 0 {vddh}
ven_mux en_mux 0 0
xdut a en enb en_mux x vdd vddh 0 amvel_lsgate_1
cload x 0 10f
.end
