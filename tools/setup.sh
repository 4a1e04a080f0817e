#!/usr/bin/env bash
# Packages that the build and tests need, from Debian when missing
set -euo pipefail

missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v make >/dev/null || missing+=(make)
command -v patch >/dev/null || missing+=(patch)
command -v gnuplot >/dev/null || missing+=(gnuplot-nox)
if ! echo 'package require tcltest 2.5' | tclsh >/dev/null 2>&1; then
    missing+=(tcl)
fi
if [ "${#missing[@]}" -gt 0 ]; then
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
fi

# the EDA tools and the sign-off command come with the machine
for tool in xschem ngspice iverilog vvp magic signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || { echo "missing: the klayout module in ${PYTHON_EXE:-python3}"; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit: ${PDK_ROOT:-/opt/pdk}/ihp-sg13g2"; exit 1; }

# parallel xschem runs need a .xschem folder, also under an empty HOME
home=${HOME:-/tmp/ormflux-home}
mkdir -p "$home/.xschem"
