#!/usr/bin/env bash
# loop_compare.sh FULL SPLIT [OUT]: the all-transistor settling run against the split one and the
# loop model, at one corner.
#
#   FULL   the run folder of the all-transistor settling run (make loop-full: LOOP_FULL=1, every
#          block on transistors, 126 reference edges 200 ps ahead of the divider): full.dat (the
#          reference at the pfd's input v(xpll.ref), fb) and loop.txt (its fit line: band, code).
#          For the self-check, a split run's folder in its place: its settling run (settle/settle.dat,
#          v(ref), fb) and its step file (band, code).
#   SPLIT  the run folder of the split loop bench of the same tree and corner (signoff sim
#          signoff/pll.toml loop --corner C): settle/settle.dat and replay/ (the replay's parameters
#          from that bench's own block measurements at the corner, and its step file).
#   OUT    where the comparison's files go (default SPLIT/compare).
#
# theta(k) = t_fb - t_ref of the k-th rising reference edge at the pfd's input and the rising fb
# edge nearest it (crossings at VDD/2), k = 0..124, in both runs. Prints
#   full_lock_err_ps    the full run's lock_err_ps (the definition of loop.lock_err_ps: greatest
#                       |theta| over the run's last ten reference cycles)
#   full_split_err_pct  greatest |theta_full(k) - theta_split(k)| over the greatest |theta_full(k)|,
#                       x 100 (as model_err_pct, with the full run in place of the transistor run)
#   full_model_err_pct  the loop model's replay of the full run's own step (theta_full(0)), started
#                       in lock on its own curve as the bench's replay, from SPLIT's replay
#                       parameters (same circuits and corner), against theta_full(k): as
#                       model_err_pct
# and writes OUT/theta.txt (k, theta_full, theta_split, their difference, in ps). Both runs must
# have the same band, trim code and corner, else it stops. A missing file, an edge list that does
# not pair, or a model that fails ends it with an error and no figure (exit status 1).
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
MEAS=$ROOT/build/bin/pllmeas
MODEL=$ROOT/build/bin/pllmodel
NDIV=19
TREF=4e-9
CYC=125

die() {
    echo "loop_compare: $*" >&2
    exit 1
}
need() { [ -s "$1" ] || die "no file $1"; }

[ $# -ge 2 ] && [ $# -le 3 ] || die "usage: loop_compare.sh FULL SPLIT [OUT]"
FULL=$1
SPLIT=$2
OUT=${3:-$SPLIT/compare}
[ -x "$MEAS" ] || die "the measuring tool $MEAS is not built (run make)"
[ -x "$MODEL" ] || die "the loop model $MODEL is not built (run make)"

PARAMS=$SPLIT/replay/replay_params.txt
SSTEP=$SPLIT/replay/replay_step.txt
SDATA=$SPLIT/settle/settle.dat
need "$PARAMS"
need "$SSTEP"
need "$SDATA"
key() { # key FILE NAME: the value of 'NAME = value' in FILE
    sed -n "s/^$2 = //p" "$1" | head -n 1
}
VDD=$(key "$PARAMS" vdd)
CORNER=$(key "$PARAMS" corner)
SBAND=$(key "$SSTEP" band)
SCODE=$(key "$SSTEP" code)
[ -n "$VDD" ] && [ -n "$CORNER" ] || die "$PARAMS gives no vdd or corner"
[ -n "$SBAND" ] && [ -n "$SCODE" ] || die "$SSTEP gives no band or code"
HALF=$(awk -v v="$VDD" 'BEGIN { printf "%.6g", v / 2 }')

if [ -e "$FULL/full.dat" ]; then
    FDATA=$FULL/full.dat
    FREF="v(xpll.ref)"
    need "$FDATA"
    need "$FULL/loop.txt"
    fit=$(grep '^fit: band ' "$FULL/loop.txt" | tail -n 1)
    [ -n "$fit" ] || die "$FULL/loop.txt has no fit line"
    FBAND=$(echo "$fit" | awk '{ print $3 }')
    FCODE=$(echo "$fit" | awk '{ for (i = 1; i < NF; i++) if ($i == "code") print $(i + 1) }')
    FCORNER=$(sed -n 's/^time fit: .*(\([a-z]*\))$/\1/p' "$FULL/loop.txt" | tail -n 1)
else
    # the self-check: a split run's folder in the full run's place
    FDATA=$FULL/settle/settle.dat
    FREF="v(ref)"
    need "$FDATA"
    need "$FULL/replay/replay_step.txt"
    need "$FULL/replay/replay_params.txt"
    FBAND=$(key "$FULL/replay/replay_step.txt" band)
    FCODE=$(key "$FULL/replay/replay_step.txt" code)
    FCORNER=$(key "$FULL/replay/replay_params.txt" corner)
fi
[ "$FCORNER" = "$CORNER" ] || die "the runs are at different corners (${FCORNER:-unknown} and $CORNER)"
[ "$FBAND" = "$SBAND" ] && [ "$FCODE" = "$SCODE" ] ||
    die "the runs differ in band or code (full: band ${FBAND:-?} code ${FCODE:-?}; split: band $SBAND code $SCODE)"

mkdir -p "$OUT"
# theta_of DATA REF TAG: theta(k), k = 0..CYC-1, one a line (s), from the run's edges
theta_of() {
    "$MEAS" edges "$1" "$2" --level "$HALF" --min "$CYC" >"$OUT/$3_ref.txt" || die "fewer than $CYC reference edges in $1"
    "$MEAS" edges "$1" "v(fb)" --level "$HALF" --min "$CYC" >"$OUT/$3_fb.txt" || die "fewer than $CYC fb edges in $1"
    awk -v tref="$TREF" -v cyc="$CYC" '
        FNR == 1 { f++ }
        $1 == "edge" && $2 == "=" { if (f == 1) r[++nr] = $3; else b[++nb] = $3 }
        END {
            if (nr < cyc || nb < cyc) exit 1
            j = 1
            for (k = 1; k <= cyc; k++) {
                while (j < nb && (b[j + 1] - r[k]) ^ 2 < (b[j] - r[k]) ^ 2) j++
                e = b[j] - r[k]
                if (e * e > tref * tref / 4) exit 2
                printf "%.6g\n", e
            }
        }' "$OUT/$3_ref.txt" "$OUT/$3_fb.txt" >"$OUT/$3_theta.txt" || die "the edges of $1 do not pair"
}
theta_of "$FDATA" "$FREF" full
theta_of "$SDATA" "v(ref)" split

# the full run's lock_err_ps over its last ten reference cycles (as the bench's own figure)
last=$(tail -n 1 "$OUT/full_ref.txt" | sed -n 's/^edge = //p')
[ -n "$last" ] || die "no reference edge in $FDATA"
lock=$("$MEAS" phase "$FDATA" "$FREF" "v(fb)" --level "$HALF" --last 10 \
    --until "$(awk -v t="$last" 'BEGIN { printf "%.9g", t + 0.3e-9 }')" | sed -n 's/^lock_err_ps = //p')
[ -n "$lock" ] || die "the full run's lock_err_ps could not be measured"

paste "$OUT/full_theta.txt" "$OUT/split_theta.txt" | awk '
    NF == 2 { printf "%d %.4f %.4f %.4f\n", NR - 1, $1 * 1e12, $2 * 1e12, ($2 - $1) * 1e12 }' >"$OUT/theta.body"
[ "$(grep -c . "$OUT/theta.body")" = "$CYC" ] || die "the theta lists do not line up"
{
    echo "# k theta_full_ps theta_split_ps split_minus_full_ps ($CORNER, band $SBAND, code $SCODE; written by benches/loop_compare.sh)"
    cat "$OUT/theta.body"
} >"$OUT/theta.txt"
rm -f "$OUT/theta.body"
split_err=$(awk '{ d = $4 < 0 ? -$4 : $4; a = $2 < 0 ? -$2 : $2; if (d > dm) dm = d; if (a > am) am = a }
    END { if (am > 0) printf "%.4f\n", dm / am * 100; else exit 1 }' <(grep -v '^#' "$OUT/theta.txt")) ||
    die "the full run's theta is all zero"

# the model's replay of the full run's own step, from the split run's block measurements
{
    echo "# the full run's phase step (written by benches/loop_compare.sh from $FDATA)"
    echo "n = $NDIV"
    echo "band = $FBAND"
    echo "code = $FCODE"
    echo "step = $(head -n 1 "$OUT/full_theta.txt")"
    echo "cycles = $CYC"
    echo "theta_tran = $(tr '\n' ' ' <"$OUT/full_theta.txt" | sed 's/ $//')"
} >"$OUT/full_step.txt"
"$MODEL" replay "$PARAMS" "$OUT/full_step.txt" >"$OUT/full_replay.out" 2>"$OUT/full_replay.err" ||
    die "pllmodel replay failed (see $OUT/full_replay.err)"
model_err=$(sed -n 's/^model_err_pct = //p' "$OUT/full_replay.out")
[ -n "$model_err" ] || die "pllmodel replay printed no model_err_pct"

echo "full_lock_err_ps = $lock"
echo "full_split_err_pct = $split_err"
echo "full_model_err_pct = $model_err"
