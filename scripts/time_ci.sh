#!/usr/bin/env bash
# time each step of .ci/run, in a clean clone, on the cores this shell may use
set -euo pipefail
cd "$(dirname "$0")/.."

step() {
    local name=$1
    shift
    local start end
    start=$(date +%s.%N)
    "$@" > "build/time_ci.$name.log" 2>&1 || { echo "$name failed, see build/time_ci.$name.log" >&2; exit 1; }
    end=$(date +%s.%N)
    printf '%-10s %7.1f s\n' "$name" "$(echo "$end - $start" | bc)"
}

mkdir -p build
echo "cores: $(nproc)"
step install bash scripts/install_packages.sh
step tools make tools
step tests make test
step cells make cells
step signoff signoff run signoff/amvel.toml
tail -n 1 build/time_ci.signoff.log
