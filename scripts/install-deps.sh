#!/usr/bin/env bash
# Install what nodelint needs beyond the EDA tools of the machine image
# (magic, netgen, ngspice, klayout, openroad, sta, yosys, iverilog and the
# sky130A PDK are expected on PATH / under PDK_ROOT; this checks them).
set -euo pipefail
missing=()
for t in magic netgen ngspice klayout tclsh make git; do
    command -v "$t" >/dev/null || missing+=("$t")
done
if ((${#missing[@]})); then
    echo "install-deps: not on PATH: ${missing[*]} (the chip machine image provides them)" >&2
    exit 1
fi
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "install-deps: ${PDK_ROOT:-/opt/pdk}/sky130A: missing PDK" >&2; exit 1; }
# tcllib: json reader/writer for the nodelint reports
# (tclsh reading a script from stdin exits 0 after an error: test with catch)
if ! echo 'if {[catch {package require json; package require json::write}]} {exit 1}' | tclsh >/dev/null 2>&1; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq tcllib >/dev/null
fi
# gnuplot: PNG plots of the domino measurements (make domino)
if ! command -v gnuplot >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; } || echo "install-deps: gnuplot not installed (only make domino plots need it)" >&2
fi
# verilator: tests/views.test.tcl lints lib/nodelint.v with verilator --lint-only
if ! command -v verilator >/dev/null; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq verilator >/dev/null
fi
echo "install-deps: ok"
