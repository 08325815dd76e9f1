#!/usr/bin/env bash
# eight ngspice runs of the lsconv_1 ramp at once, with and without a one-thread start-up file
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/thread_timing
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
rm -rf "$work"
mkdir -p "$work"

for mode in one default; do
    for k in 1 2 3 4 5 6 7 8; do
        folder=$work/$mode$k
        mkdir -p "$folder"
        {
            [ "$mode" = one ] && echo "set num_threads=1"
            grep osdi "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" | sed "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|"
        } > "$folder/.spiceinit"
        cat > "$folder/deck.sp" <<DECK
* lsconv_1 ramp, thread timing
.lib $models/cornerMOSlv.lib mos_tt
.lib $models/cornerMOShv.lib mos_tt
.include $root/cells/amvel_lsconv_1/amvel_lsconv_1.spice
vvdd vdd 0 1.2
vvddh vddh 0 3.3
va a 0 pwl(0 0 1u 0 3u 1.2 4u 1.2 6u 0 7u 0)
xdut a x vdd vddh 0 amvel_lsconv_1
.tran 1n 7u 0 2n
.control
run
meas tran a_rise find v(a) when v(x)=1.65 rise=1
.endc
.end
DECK
    done
    start=$(date +%s.%N)
    for k in 1 2 3 4 5 6 7 8; do
        (cd "$work/$mode$k" && /usr/bin/time -f "%e" ngspice -b deck.sp > run.log 2> time.txt) &
    done
    wait
    end=$(date +%s.%N)
    grep -q a_rise "$work/${mode}1/run.log" || { echo "$mode: ngspice gave no result" >&2; exit 1; }
    printf '%s: wall %.2f s, each run %s s\n' "$mode" "$(echo "$end - $start" | bc)" \
        "$(tail -qn1 "$work"/$mode?/time.txt | sort -n | sed -n '1p;$p' | paste -sd- -)"
done
