#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh : packages and tools that the build needs
# ----------------------------------------------------------------------------
set -euo pipefail

packages=(cmake g++ make python3 libfftw3-dev)
tools=(ngspice verilator iverilog signoff)

# Debian packages
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "ok installed" \
    || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  if [ "$(id -u)" -ne 0 ]; then
    echo "setup: missing packages ${missing[*]}; install them as root" >&2
    exit 1
  fi
  echo "setup: installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# Tools that come with the machine
for tool in "${tools[@]}"; do
  command -v "$tool" > /dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
done
test -d "${PDK_ROOT:-}/sky130A" || { echo "setup: no sky130A kit under PDK_ROOT" >&2; exit 1; }
# The loop bench runs ngspice as a library, which comes with the machine's ngspice
python3 -c 'import ctypes.util, sys; sys.exit(ctypes.util.find_library("ngspice") is None)' \
  || { echo "setup: libngspice (ngspice's shared library) is missing" >&2; exit 1; }
