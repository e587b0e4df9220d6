#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
if [ -z "${PDK_ROOT:-}" ]; then
    echo "PDK_ROOT is not set" >&2
    exit 2
fi
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
run=$(mktemp -d /tmp/kudice-benches.XXXXXX)
mkdir -p "$run/benches/cases" "$run/tests/cases/cells"

{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    echo "set sourcepath = ( $kit/models )"
    for osdi in "$kit"/osdi/*.osdi; do
        echo "osdi $osdi"
    done
} > "$run/benches/cases/.spiceinit"

failed=0
for deck in "$here"/*.sp; do
    name=$(basename "$deck" .sp)
    cp "$deck" "$run/benches/cases/"
    # the kit's devices are subcircuits, so the copy of the schematic calls them as such
    sed 's/^[Mm]/XM/' "$root/tests/cases/cells/$name.cdl" > "$run/tests/cases/cells/$name.cdl"
    (cd "$run/benches/cases" && OMP_NUM_THREADS=1 SPICE_USERINIT_DIR="$run/benches/cases" \
        ngspice -b "$name.sp" > "$name.log" 2>&1)
    status=$?
    log=$run/benches/cases/$name.log
    grep -E '^(PASS|FAIL) ' "$log"
    if [ $status -ne 0 ]; then
        echo "FAIL $name: ngspice exited with $status"
        failed=1
    elif grep -Eiq 'error|aborted|singular matrix|timestep too small' "$log"; then
        grep -Ei 'error|aborted|singular matrix|timestep too small' "$log" | sed "s/^/FAIL $name: /"
        failed=1
    elif grep -q '^FAIL ' "$log" || ! grep -q '^PASS ' "$log"; then
        failed=1
    fi
done

if [ $failed -ne 0 ]; then
    echo "decks and logs are in $run"
    exit 1
fi
rm -rf "$run"
