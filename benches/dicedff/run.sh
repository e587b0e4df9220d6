#!/usr/bin/env bash
set -u

if [ $# -ne 2 ]; then
    echo "usage: $0 NETLIST CORNER, with CORNER tt or ss" >&2
    exit 2
fi
netlist=$1
corner=$2
here=$(cd "$(dirname "$0")" && pwd)
case $corner in
    tt) process=mos_tt; vdd=1.20; temp=25 ;;
    ss) process=mos_ss; vdd=1.08; temp=125 ;;
    *) echo "corner $corner: tt or ss" >&2; exit 2 ;;
esac
if [ ! -f "$netlist" ]; then
    echo "$netlist: no such file" >&2
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ]; then
    echo "PDK_ROOT is not set" >&2
    exit 2
fi
# the deck connects the cell by position
ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "ku_dicedff_x1" { $1 = ""; $2 = ""; print tolower($0); exit }' "$netlist" | xargs)
if [ "$ports" != "d clk q vdd vss" ]; then
    echo "$netlist: ku_dicedff_x1 has ports '$ports', the deck expects 'd clk q vdd vss'" >&2
    exit 2
fi
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
run=$(mktemp -d /tmp/kudice-dicedff.XXXXXX)

{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    for osdi in "$kit"/osdi/*.osdi; do
        echo "osdi $osdi"
    done
} > "$run/.spiceinit"

case $netlist in
    # the kit's devices are subcircuits, so the copy of a schematic calls them as such
    *.cdl) sed 's/^[Mm]/XM/' "$netlist" > "$run/cell.spice" ;;
    *) cp "$netlist" "$run/cell.spice" ;;
esac
{
    echo ".lib $kit/models/cornerMOSlv.lib $process"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include cell.spice"
} > "$run/header.spice"
cp "$here/ku_dicedff_x1.sp" "$run/"

echo "ku_dicedff_x1 at $corner ($vdd V, $temp C) from $netlist"
(cd "$run" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR="$run" ngspice -b ku_dicedff_x1.sp > ku_dicedff_x1.log 2>&1)
status=$?
log=$run/ku_dicedff_x1.log
grep -E '^(PASS|FAIL) |^clk_q_(rise|fall)_ps = ' "$log"
failed=0
faults='error|failed|aborted|singular matrix|timestep too small'
if [ $status -ne 0 ]; then
    echo "FAIL ku_dicedff_x1: ngspice exited with $status"
    failed=1
fi
if grep -Ev '^(PASS|FAIL) ' "$log" | grep -Eiq "$faults"; then
    grep -Ev '^(PASS|FAIL) ' "$log" | grep -Ei "$faults" | sed 's/^/FAIL ku_dicedff_x1: /'
    failed=1
fi
if grep -q '^FAIL ' "$log" || ! grep -q '^PASS ' "$log"; then
    failed=1
fi
for name in clk_q_rise_ps clk_q_fall_ps; do
    if ! grep -Eq "^$name = [-+0-9.eE]+\$" "$log"; then
        echo "FAIL ku_dicedff_x1: no value of $name"
        failed=1
    fi
done

if [ $failed -ne 0 ]; then
    echo "deck and log are in $run"
    exit 1
fi
rm -rf "$run"
