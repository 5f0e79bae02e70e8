#!/usr/bin/env bash
# installs what the benches, tests and plots need and checks for the sign-off tool and the PDK
set -euo pipefail

need=()
command -v make >/dev/null || need+=(make)
command -v tclsh >/dev/null || need+=(tcl)
echo 'package require tcltest' | tclsh >/dev/null 2>&1 || need+=(tcl)
command -v ngspice >/dev/null || need+=(ngspice)
command -v git >/dev/null || need+=(git)
command -v python3 >/dev/null || need+=(python3)
command -v iverilog >/dev/null || need+=(iverilog)
command -v klayout >/dev/null || need+=(klayout)
command -v gnuplot >/dev/null || need+=(gnuplot-nox)
if [ ${#need[@]} -gt 0 ]; then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo=sudo
    $sudo apt-get update
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y "${need[@]}"
fi

command -v signoff >/dev/null || { echo "signoff is not installed; the project cannot be signed off without it"; exit 1; }
test -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the IHP SG13G2 PDK is not under PDK_ROOT=${PDK_ROOT:-/opt/pdk}"; exit 1; }
command -v openroad >/dev/null && command -v yosys >/dev/null || { echo "openroad and yosys are not on PATH; the flow bench cannot run"; exit 1; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "FLOW_HOME does not hold OpenROAD-flow-scripts; the flow bench cannot run"; exit 1; }
