#!/usr/bin/env bash
# ============================================================================
# crossings.sh
# A bench's tt deck rerun at the corner crossings
# ============================================================================
# A probe, outside CI and not a test: run from the repository root after
# `signoff sim signoff/primitives.toml BENCH --corner tt` (or a full run),
# which leaves the deck and its extracted cells in DIR. Each crossing copies
# them, swaps the corner libraries, temperature and supply, runs ngspice and
# prints every "name = value" line of the log.
#   bash tests/probes/crossings.sh build/signoff/primitives.sim.ppair/spec/ppair/tt
set -uo pipefail
dir=${1:?usage: crossings.sh DIR, the tt run folder of a bench}
[ -f "$dir/run.sp" ] && [ -f "$dir/cells.spice" ] || { echo "crossings.sh: no run.sp and cells.spice in $dir" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "crossings.sh: no ngspice" >&2; exit 1; }
init=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice/.spiceinit
[ -f "$init" ] || { echo "crossings.sh: no kit .spiceinit at $init" >&2; exit 1; }
work=build/crossings/$(basename "$(dirname "$dir")")
rm -rf "$work"

# name, MOS, passives, temperature, supply
status=0
while read -r name mos pas temp vdd; do
    run=$work/$name
    mkdir -p "$run"
    cp "$dir/cells.spice" "$init" "$run/"
    sed -e "s/ mos_tt\$/ mos_$mos/" -e "s/ res_typ\$/ res_$pas/" -e "s/ cap_typ\$/ cap_$pas/" \
        -e "s/ hbt_typ\$/ hbt_$pas/" -e "s/^\.temp .*/.temp $temp/" \
        -e "s/^\.param vdd=.*/.param vdd=$vdd/" "$dir/run.sp" >"$run/run.sp"
    for want in "mos_$mos" "res_$pas" ".temp $temp" ".param vdd=$vdd"; do
        grep -q -F -- "$want" "$run/run.sp" || { echo "crossings.sh: $name: '$want' not set in the deck" >&2; status=1; }
    done
    if ! (cd "$run" && env -u SPICE_USERINIT_DIR PDK=ihp-sg13g2 ngspice -b run.sp >run.log 2>&1) || grep -q -i "error" "$run/run.log"; then
        echo "$name: ngspice failed, log in $run"
        status=1
        continue
    fi
    figures=$(grep -E '^[a-z_0-9]+ += ' "$run/run.log" | sed -e 's/ *= */=/' | tr '\n' ' ')
    echo "$name: $figures"
done <<'EOF'
ss_wcs_cold_3v0 ss wcs -40 3.0
ff_bcs_hot_3v0  ff bcs 125 3.0
ss_bcs_hot_3v6  ss bcs 125 3.6
ff_wcs_cold_3v0 ff wcs -40 3.0
EOF
exit $status
