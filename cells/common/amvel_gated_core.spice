* amvel_gated_core: the gated, contention-reduced translator core of the reference paper on
* the gated level translator (section III, Fig. 2), up to NODE_B. Device names follow Fig. 2;
* T11 is this library's own. t5_w is the width of T5; amvel_lsgate_1 takes the default, and
* amvel_lsmux2_1 sets its own.

.subckt amvel_gated_core A NODE_B EN ENB EN_MUX VDD VDDH VSS t5_w=0.3u
* input inverter, core supply
XMI0 INV_OUT A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMI1 INV_OUT A VDD VDD sg13_lv_pmos w=1.6u l=0.13u

* T2 lifts NODE_A towards VDD less a threshold when A rises
XT2 VDD A NODE_A VSS sg13_hv_nmos w=0.3u l=0.45u

* NODE_A pull-down: T4 on INV_OUT over the footer T10
XT4 NODE_A INV_OUT NA VSS sg13_hv_nmos w=5u l=0.45u
XT10 NA ENB VSS VSS sg13_hv_nmos w=2.2u l=0.45u

* NODE_B pull-down: T7 on A over the footer T8
XT7 NODE_B A NB VSS sg13_hv_nmos w=8.1u l=0.45u
XT8 NB ENB VSS VSS sg13_hv_nmos w=2.7u l=0.45u

* weak T3 under the header T1, stronger T5
XT1 PA EN VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u
XT3 NODE_A NODE_B PA VDDH sg13_hv_pmos w=0.3u l=0.8u
XT5 NODE_B NODE_A VDDH VDDH sg13_hv_pmos w={t5_w} l=0.4u

* gated state: T6 parks NODE_A at VDDH, T9 pulls NODE_B down
XT6 NODE_A ENB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u
XT9 NODE_B EN_MUX VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* T11 holds NB at VSS while A is low. Without it the falling ENB couples NB below VSS on
* entering the high-impedance row, and T7 then holds more than VDDH across it.
XT11 NB INV_OUT VSS VSS sg13_hv_nmos w=1u l=0.45u

* T12 holds NA at VDDH, level with the parked NODE_A, while ENB is low. Without it the falling
* ENB couples NA below VSS when A is high, and T4 then holds more than VDDH across it.
XT12 NA ENB VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u
.ends amvel_gated_core
