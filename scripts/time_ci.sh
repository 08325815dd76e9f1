#!/usr/bin/env bash
# time each step of .ci/run, in a clean clone, on the cores this shell may use
set -euo pipefail
cd "$(dirname "$0")/.."

# wall seconds, then the processor seconds of the step and all it started
timed() {
    local name=$1
    shift
    /usr/bin/time -f "%e %U %S" -o "build/time_ci.$name.time" "$@" > "build/time_ci.$name.log" 2>&1 ||
        { echo "$name failed, see build/time_ci.$name.log" >&2; return 1; }
}

report() {
    local name=$1 wall user system
    read -r wall user system < "build/time_ci.$name.time"
    printf '%-10s %7.1f s wall %8.1f s cpu\n' "$name" "$wall" "$(echo "$user + $system" | bc)"
}

step() {
    timed "$@" || exit 1
    report "$1"
}

mkdir -p build
echo "cores: $(nproc)"
step install bash scripts/install_packages.sh
step tools make tools
step extract make cells extract

# the block, the unit tests and characterisation run side by side, as in make check
start=$(date +%s.%N)
timed block make block & block=$!
timed tests make test TEST_JOBS=2 & tests=$!
timed lib make lib & lib=$!
failed=0
for job in $block $tests $lib; do wait "$job" || failed=1; done
[ "$failed" -eq 0 ] || exit 1
printf '%-10s %7.1f s wall\n' "side" "$(echo "$(date +%s.%N) - $start" | bc)"
for name in block tests lib; do report "$name"; done

step verilog make verilog
step signoff signoff run signoff/amvel.toml
tail -n 1 build/time_ci.signoff.log
