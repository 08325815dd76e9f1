overlap_lsmux2_settle: amvel_lsmux2_1 X through one select overlap of the contention bench, at a 1 ps step

* the supplies, load, data and 166.67 ps select edges of contention_lsmux2, with one overlap of
* 2 ns from 5 ns on instead of eight from 20 ns on
*   run 1, its case 1: S rises, then SN falls (both high), A0 = 1, A1 = 0, X falls
*   run 2, its case 2: SN rises, then S falls (both high), A0 = 1, A1 = 0, X rises
.param edge=166.67p overlap=2n first=5n
.param s_from=0 s_at={first} sn_at={first+overlap}

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
va0 a0 0 {vdd}
va1 a1 0 0
vs s 0 pwl(0 {s_from*vddh} {s_at} {s_from*vddh} {s_at+edge} {(1-s_from)*vddh})
vsn sn 0 pwl(0 {(1-s_from)*vddh} {sn_at} {(1-s_from)*vddh} {sn_at+edge} {s_from*vddh})
xdut a0 a1 s sn x vdd vddh vss amvel_lsmux2_1
vvss vss 0 0
cload x 0 10f

.control
set wr_singlescale
set wr_vecnames

tran 1p 23n 0 1p
linearize v(s) v(sn) v(x)
wrdata settle_1.txt v(s) v(sn) v(x)
destroy all

alterparam s_from=1
alterparam s_at=7n
alterparam sn_at=5n
reset
tran 1p 23n 0 1p
linearize v(s) v(sn) v(x)
wrdata settle_2.txt v(s) v(sn) v(x)
.endc
.end
