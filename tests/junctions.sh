#!/usr/bin/env bash
# Junction areas on every device (design review R-2): each device line of the project's netlists and bench
# decks (spice/*.sp, benches/**) carries asej, adej, psej and pdej, each its own nfin times the per-fin value
# of spice/junction.inc (sdj_a for the areas, sdj_p for the perimeters). A device line is a non-comment line
# whose model is nmos_lvt or pmos_lvt. Also checks itself on two cases written here: a line without the
# parameters and a line whose fin count disagrees must both be found.
# Usage: bash tests/junctions.sh   (from the project's root); exits non-zero on any miss.
set -euo pipefail
cd "$(dirname "$0")/.."

# bad_lines FILE...: prints FILE:LINE: text for every device line that lacks or misstates the parameters
bad_lines() {
    awk '
    /^[ \t]*\*/ { next }
    /(nmos|pmos)_lvt/ {
        if (!match($0, /nfin=[0-9]+/)) { print FILENAME ":" FNR ": no literal nfin: " $0; next }
        n = substr($0, RSTART + 5, RLENGTH - 5)
        ok = index($0, "asej={" n "*sdj_a}") && index($0, "adej={" n "*sdj_a}") &&
             index($0, "psej={" n "*sdj_p}") && index($0, "pdej={" n "*sdj_p}")
        if (!ok) print FILENAME ":" FNR ": " $0
    }' "$@"
}

passed=0
failed=0
[ -f spice/junction.inc ] && grep -q '^\.param sdj_a' spice/junction.inc && grep -q '^\.param sdj_p' spice/junction.inc \
    && passed=$((passed + 1)) || { echo "FAIL junction.inc: no sdj_a / sdj_p"; failed=$((failed + 1)); }

mapfile -t files < <(find spice benches -type f \( -name '*.sp' -o -name '*.sh' -o -name '*.cir' \) | sort)
[ "${#files[@]}" -gt 0 ] || { echo "FAIL: no netlists found"; exit 1; }
devices=$(cat "${files[@]}" | grep -v '^[[:space:]]*\*' | grep -c -E '(nmos|pmos)_lvt' || true)
bad=$(bad_lines "${files[@]}")
if [ -z "$bad" ] && [ "$devices" -gt 0 ]; then
    passed=$((passed + 1))
else
    echo "FAIL device lines without junction parameters:"; echo "$bad"; failed=$((failed + 1))
fi

# the check on its own cases: each must be reported
for c in tests/cases/junction-missing.sp tests/cases/junction-wrong-nfin.sp; do
    if [ -f "$c" ] && [ -n "$(bad_lines "$c")" ]; then passed=$((passed + 1)); else echo "FAIL $c not caught"; failed=$((failed + 1)); fi
done

echo "junctions: $devices device lines in ${#files[@]} files"
echo "$passed passed, $failed failed"
[ "$failed" = 0 ]
