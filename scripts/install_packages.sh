#!/usr/bin/env bash
# packages that the build and the tests use, beyond the tools the machine carries
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq cmake g++ make libgtest-dev libtomlplusplus-dev tcl > /dev/null
python3 -m pip install -q --disable-pip-version-check pytest pytest-xdist liberty-parser docutils numpy scipy matplotlib
