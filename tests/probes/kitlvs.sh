#!/usr/bin/env bash
# ============================================================================
# kitlvs.sh
# What the kit's LVS deck compares, on changed copies of the netlists
# ============================================================================
# A probe, outside CI and not a test: run from the repository root after
# `make primitives`. Each case runs the kit's run_lvs.py (deep mode) on a
# built GDS against a copy of the committed netlists/CELL.cdl changed by one
# sed expression, and prints the case, the outcome the case expects and the
# deck's summary outcome. doc/checks/kitlvs.md section 4 holds its lines.
set -uo pipefail
deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
python=${PYTHON_EXE:-/opt/eda/bin/python3}
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# case, cell, expected outcome (PASS or FAIL), sed expression, and "svs" to
# compare the changed netlist with itself instead of with the layout, or
# "flat" to compare it with a copy of the layout flattened by KLayout
probe() {
    local dir="$tmp/$1"
    sed -e "$4" "netlists/$2.cdl" >"$tmp/$1.cdl"
    case "${5:-}" in
        svs)  src=(--layout_netlist="$tmp/$1.cdl") ;;
        flat) "$python" -c 'import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); ly.top_cell().flatten(-1, True); ly.write(sys.argv[2])' \
                  "build/gds/$2.gds" "$tmp/$1.gds"
              src=(--layout="$tmp/$1.gds") ;;
        *)    src=(--layout="build/gds/$2.gds") ;;
    esac
    "$python" "$deck" "${src[@]}" --netlist="$tmp/$1.cdl" --topcell="$2" \
        --run_dir="$dir" --run_mode=deep >"$tmp/$1.out" 2>&1
    got=$(grep -ho 'Comparison mode: [A-Z]*' "$dir"/lvs_run_*.log 2>/dev/null | awk '{print $3}')
    printf '%-22s %-9s expected %-4s deck %s\n' "$1" "$2" "$3" "${got:-no outcome}"
}

probe rppd_s_no_dummies  rppd_s   PASS '/^RRD/d'
probe rppd_m_no_dummies  rppd_m   PASS '/^RRD/d'
probe rppd_l_no_dummies  rppd_l   PASS '/^RRD/d'
probe rppd_s_bar_short   rppd_s   FAIL '/^RRD/d; s/^\(RRB3 .*\) l=5u$/\1 l=4u/'
probe rppd_s_self        rppd_s   PASS '' svs
probe npn_s_self         npn_s    PASS '' svs
probe pair_m_ng_2        pair_m   FAIL 's/ng=4/ng=2/g'
probe pair_m_w_19        pair_m   FAIL 's/^\(MMB .*\) w=20u/\1 w=19u/'
probe mirror_s_w_6_05    mirror_s FAIL 's/^\(MMR .*\) w=6u/\1 w=6.05u/'
probe npn_s_nx_2         npn_s    FAIL 's/^\(QQ1 .*\) Nx=1$/\1 Nx=2/'
probe npn_s_le_1         npn_s    FAIL 's/^\(QQ1 .*\) le=0.9u/\1 le=1u/'
probe npn_s_q1_c_b       npn_s    FAIL 's/^QQ1 C1 B1 /QQ1 B1 C1 /'
probe npn_s_flat         npn_s    PASS '' flat
