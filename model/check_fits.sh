#!/usr/bin/env bash
# check_fits.sh RUN: the committed fits of the loop model (model/fits/tt.txt, ss.txt, ff.txt, which
# the logic bench runs on) against the model bench's parameters of the same corners in a sign-off
# run (RUN/model/<corner>/model_params.txt, as `signoff run signoff/pll.toml` leaves them in
# build/signoff/pll/spec): every key and value must be the same, to the last digit (design review
# R-25: a circuit change must not leave the logic judged on stale fits). Comment lines (#) are not
# compared. Prints one line a difference, naming the corner and the key, and `fits: CORNER same`
# for each corner that matches; exits 1 on any difference or a missing file (a check that cannot
# run fails). After a change that moves a fit, `make model-fits` writes the files anew.
set -euo pipefail
[ $# = 1 ] || { echo "usage: model/check_fits.sh RUN" >&2; exit 2; }
run=$1
rc=0
for c in tt ss ff; do
    committed=model/fits/$c.txt
    measured=$run/model/$c/model_params.txt
    for f in "$committed" "$measured"; do
        [ -s "$f" ] || { echo "fits: $c: no file $f" >&2; rc=1; continue 2; }
    done
    # key = value lines of both, compared key by key (a key in one file only is a difference)
    if awk -v c="$c" '
        /^[[:space:]]*(#|$)/ { next }
        {
            line = $0
            k = line; sub(/[[:space:]]*=.*/, "", k)
            v = line; sub(/^[^=]*=[[:space:]]*/, "", v); sub(/[[:space:]]+$/, "", v)
            if (k == "" || index(line, "=") == 0) { printf "fits: %s: %s line %d is not key = value\n", c, FILENAME, FNR; bad = 1; next }
            if (FILENAME == ARGV[1]) { a[k] = v; ka[++na] = k } else { b[k] = v; kb[++nb] = k }
        }
        END {
            for (i = 1; i <= na; i++) {
                k = ka[i]
                if (!(k in b)) { printf "fits: %s: key %s is committed but not in the run\n", c, k; bad = 1 }
                else if (a[k] != b[k]) { printf "fits: %s: key %s differs: committed %s, run %s\n", c, k, a[k], b[k]; bad = 1 }
            }
            for (i = 1; i <= nb; i++) if (!(kb[i] in a)) { printf "fits: %s: key %s is in the run but not committed\n", c, kb[i]; bad = 1 }
            if (na == 0 || nb == 0) { printf "fits: %s: no keys read\n", c; bad = 1 }
            exit bad
        }' "$committed" "$measured"; then
        echo "fits: $c same"
    else
        rc=1
    fi
done
[ $rc = 0 ] || echo "fits: the committed model/fits differ from the run's model bench (make model-fits writes them anew)" >&2
exit $rc
