#!/usr/bin/env bash
# time each step of .ci/run, in a clean clone, on the cores this shell may use
set -euo pipefail
cd "$(dirname "$0")/.."

# wall seconds, then the processor seconds of the step and all it started
step() {
    local name=$1
    shift
    /usr/bin/time -f "%e %U %S" -o "build/time_ci.$name.time" "$@" > "build/time_ci.$name.log" 2>&1 ||
        { echo "$name failed, see build/time_ci.$name.log" >&2; exit 1; }
    read -r wall user system < "build/time_ci.$name.time"
    printf '%-10s %7.1f s wall %8.1f s cpu\n' "$name" "$wall" "$(echo "$user + $system" | bc)"
}

mkdir -p build
echo "cores: $(nproc)"
step install bash scripts/install_packages.sh
step tools make tools
step extract make cells extract
step block make block
step tests make test
step lib make lib
step verilog make verilog
step signoff signoff run signoff/amvel.toml
tail -n 1 build/time_ci.signoff.log
