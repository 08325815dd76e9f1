* amvel_lsgate_1 with a core-supply device on EN, whose oxide the hand figure does not read
.subckt amvel_lsgate_1 A EN ENB EN_MUX X VDD VDDH VSS
XM1 X EN VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends amvel_lsgate_1
