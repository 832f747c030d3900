#!/usr/bin/env bash
# ============================================================================
# npn_ideality.sh
# dVBE of a plain 1:8 npn13G2 pair against VT ln 8
# ============================================================================
# A probe, outside CI and not a test: run from the repository root with
# `bash tests/probes/npn_ideality.sh`. Q1 is one npn13G2 (Nx = 1) and Q8
# eight in parallel, fed equal currents at 27 degC, hbt_typ, first with the
# kit's card and then with a copy edited to nf = 1.0 and tnf = 0. Each line
# gives the card, the bias, dVBE, VT ln 8 and the error in %.
set -euo pipefail

kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
models=$kit/models
temp_c=27

tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

fail() {
    echo "npn_ideality: $*" >&2
    exit 1
}

[ -f "$models/cornerHBT.lib" ] || fail "no $models/cornerHBT.lib"
[ -f "$models/sg13g2_hbt_mod.lib" ] || fail "no $models/sg13g2_hbt_mod.lib"

# ---- Run folders -----------------------------------------------------------

# ngspice 45 looks for the relative .include of cornerHBT.lib in the run
# folder first, then on the .spiceinit sourcepath (the kit's models), and
# only then beside cornerHBT.lib. The edited card therefore lies in its run
# folder, and every run checks the nf and tnf its npn13G2 shows.
mkdir "$tmp/kit" "$tmp/edited"
for dir in kit edited; do
    if [ -f "$kit/.spiceinit" ]; then
        cp "$kit/.spiceinit" "$tmp/$dir/"
    fi
done
cp "$models/cornerHBT.lib" "$tmp/edited/"
sed -e '/^\.subckt npn13G2 /,/^\.ends npn13G2$/{
            s/^+ nf = .*$/+ nf = 1.0/
            s/^+ tnf = .*$/+ tnf = 0/
        }' "$models/sg13g2_hbt_mod.lib" >"$tmp/edited/sg13g2_hbt_mod.lib"

# edit check
changes=$(diff "$models/sg13g2_hbt_mod.lib" "$tmp/edited/sg13g2_hbt_mod.lib" | grep '^[<>]' || true)
if [ "$(grep -c '^<' <<<"$changes")" -ne 2 ] ||
   [ "$(grep '^>' <<<"$changes")" != $'> + nf = 1.0\n> + tnf = 0' ] ||
   [ "$(grep '^<' <<<"$changes" | grep -c '^< + t\{0,1\}nf = ')" -ne 2 ]; then
    fail "edit of the npn13G2 card did not take as two lines (nf, tnf):
$changes"
fi

# ---- Decks -----------------------------------------------------------------

# Q8 is eight instances, as in the array's netlist. In the follower case a
# unity VCVS copies each collector onto its base, so VCB is 0 as in the
# diode case (the card has self-heating, selft = 1, so VCE must not change),
# while the base current comes from the VCVS and the collector carries
# ibias exactly.
deck() {
    local case=$1 ibias=$2 libdir=$3 base1=c1 base8=c8 unit
    echo "* npn_ideality $case $ibias"
    echo ".lib $libdir/cornerHBT.lib hbt_typ"
    echo ".temp $temp_c"
    echo "I1 0 c1 $ibias"
    echo "I8 0 c8 $ibias"
    if [ "$case" = follower ]; then
        base1=b1
        base8=b8
        echo "E1 b1 0 c1 0 1"
        echo "E8 b8 0 c8 0 1"
    fi
    echo "XQ1 c1 $base1 0 0 npn13G2 Nx=1"
    for unit in 1 2 3 4 5 6 7 8; do
        echo "XQ8_$unit c8 $base8 0 0 npn13G2 Nx=1"
    done
    cat <<EOF
.control
set num_threads=1
op
let dvbe = v($base1) - v($base8)
print dvbe
showmod q.xq1.qnpn13g2 : nf tnf
.endc
.end
EOF
}

# ---- Runs ------------------------------------------------------------------

# One figure from a log, as a number
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && NF == 3 && $2 == "=" { print $3 }' "$1")
    [ "$(wc -l <<<"$value")" -eq 1 ] && [ -n "$value" ] || fail "$2 missing or repeated in $1"
    [[ $value =~ ^[-+]?[0-9]+\.?[0-9]*([eE][-+]?[0-9]+)?$ ]] || fail "$2 = '$value' is no number in $1"
    echo "$value"
}

# card (kit or edited), case, bias
run() {
    local card=$1 case=$2 ibias=$3 libdir=$models nf=1.018 tnf=0.00015 name log shown dvbe
    if [ "$card" = edited ]; then
        libdir=$tmp/edited
        nf=1
        tnf=0
    fi
    name=${case}_$ibias
    log=$tmp/$card/$name.log
    deck "$case" "$ibias" "$libdir" >"$tmp/$card/$name.sp"

    # PDK is set for the .spiceinit because the machine's environment names
    # another kit there.
    if ! (cd "$tmp/$card" && PDK=ihp-sg13g2 ngspice -b "$name.sp" >"$log" 2>&1); then
        cat "$log" >&2
        fail "ngspice failed on $card $name"
    fi
    if grep -Eq '^[[:space:]]*(Error|ERROR|Fatal|Warning)|failed!|[Nn]o convergence' "$log"; then
        cat "$log" >&2
        fail "ngspice reported an error or warning on $card $name"
    fi

    # card check
    shown=$(awk '$1 == "nf" || $1 == "tnf" { printf "%s=%s ", $1, $2 }' "$log")
    [ "$shown" = "nf=$nf tnf=$tnf " ] ||
        fail "$card $name: npn13G2 card shows '$shown', not nf=$nf tnf=$tnf"

    dvbe=$(figure "$log" dvbe)
    awk -v card="$card" -v case="$case" -v ibias="$ibias" -v dvbe="$dvbe" -v temp="$temp_c" 'BEGIN {
        vtln8 = 8.617333262e-5 * (temp + 273.15) * log(8)
        printf "%-6s %-8s ibias %-4s dvbe %7.3f mV  vtln8 %7.3f mV  err %+6.3f %%\n",
            card, case, ibias, 1e3 * dvbe, 1e3 * vtln8, 100 * (dvbe / vtln8 - 1)
    }'
}

version=$(ngspice --version 2>&1) || fail "ngspice --version failed: $version"
grep -m1 'ngspice-' <<<"$version" || fail "no ngspice version line in: $version"
for card in kit edited; do
    for case in diode follower; do
        for ibias in 100n 1u 10u; do
            run "$card" "$case" "$ibias"
        done
    done
done
