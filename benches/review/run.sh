#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh   Run one review deck in batch ngspice
# ----------------------------------------------------------------------------
set -euo pipefail

if [[ $# -lt 2 || $# -gt 3 ]]; then
    echo "usage: run.sh DECK RUN_DIR [CORNER]" >&2
    exit 2
fi

deck=$1
run_dir=$2
corner=${3:-tt}
: "${PDK_ROOT:?PDK_ROOT must be set}"

name=$(basename "$deck")
stem=${name%.sp}
mkdir -p "$run_dir"

# Deck copy with the kit path and corner filled in
sed -e "s|\$PDK_ROOT|$PDK_ROOT|g" \
    -e "/^\.lib .*sky130\.lib\.spice/s| tt\$| $corner|" \
    "$deck" > "$run_dir/$name"

cat > "$run_dir/.spiceinit" <<'INIT'
set ngbehavior=hsa
set ng_nomodcheck
INIT

# Simulation
cd "$run_dir"
status=0
ngspice -b "$name" > "$stem.log" 2>&1 || status=$?

# ngspice -b can exit 0 after a failed analysis, so the log is checked too.
if [[ $status -ne 0 ]] || grep -qiE '^(error|.*fatal)' "$stem.log"; then
    cat "$stem.log" >&2
    echo "run.sh: ngspice failed on $name" >&2
    exit 1
fi

# Results
if ! grep -E '^[A-Za-z][A-Za-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$stem.log"; then
    cat "$stem.log" >&2
    echo "run.sh: no results printed by $name" >&2
    exit 1
fi
