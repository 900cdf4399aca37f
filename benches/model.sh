#!/usr/bin/env bash
# Bench model: the loop model at the corner that signoff gives (architecture, Model; definitions:
# model.*). It measures every block the model needs at this corner through $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, writes them to $SIGNOFF_DIR/model_params.txt in the model's parameters format
# (the project's interfaces, "Model parameters file"), runs `build/bin/pllmodel corner` on that file
# and prints the model's figures. Every number in the file is from a block simulation of this run
# (schematic), except noise.ref (the specification's floor), noise.div and noise.buf (the
# architecture's allocations, not measured; said so in the file).
#
# Runs, in two workers of one ngspice each ("Two workers" below): plain decks of
# benches/decks/, each in its own folder of $SIGNOFF_DIR with its header.inc (signoff's header and
# cells) and values.inc (this run's values):
#   ring-table   (folders ring_tT) the ring bench's deck: the ring loaded as in the loop
#                (benches/ring_dut.sp: 8 lane buffers with their sampler loads, 8 divider taps,
#                bias) at each vctrl of RING_VFR: every band at the corner's temperature T; at the
#                other end(s) of 0..105 C, once every other run is done, the bands that `pllmodel
#                bands` names (those that the drift figures and cases read), each swept in the
#                direction of the corner's table (see "the far ends" below). Another
#                temperature is run from a copy of the corner's header with its .temp line changed
#                (header_tT.spice): process, supply, rs, cs and cw stay the corner's. One transient
#                a temperature: the deck's control loop sets the band and vctrl sources, lets them
#                settle, then stops the transient at three consecutive zero crossings of ph0 - ph4:
#                f = 1 / (t3 - t1), one full period counted from crossings, never a window of
#                seconds.
#   model-cp     (cp) the pump (spice/cp.sp) fed by bias, its up, upb, dn, dnb driven through
#                inverters at full CMOS levels (as the pfd drives them), vctrl forced: DC sweeps with
#                up alone, dn alone and neither steering, at codes 20, 40, 63. Iup = I(up) -
#                I(neither), Idn = I(neither) - I(dn), so the clamp and leakage cancel. The clamp:
#                code 63 with dn (up) held, the vctrl at which the clamp's pull-up (pull-down)
#                balances it: where a stuck pump parks vctrl.
#   pfd-cp-zero  (pfdcp) the pfd driving the pump at code 40 at zero phase error, vctrl held at VM
#                (the reference's 4 ns period; the bias's ibias into the vco's input): the net
#                charge a reset delivers into vctrl beyond the pump's tables, cp.q0, the cause of
#                the static phase offset (design review R-30); the model applies it at each reset,
#                the same at every code and vctrl.
#   model-pfd    (pfd) the pfd with both inputs through refbuf from 500 ohm, 20 ps sources (2 ns
#                period), loaded by the pump's steering gates (as benches/pfd.sh): the reset pulse
#                (mean of up and dn, 50 % crossings) at zero error, then one cycle a step of +2..+40
#                ps and -2..-40 ps of error: wide as latched at each falling reference edge;
#                pfd.wide_window is the least error on that 2 ps grid that sets it, the smaller of
#                the two signs; then, with frac_en high, +-56..106 ps on a 2 ps grid:
#                pfd.wide_window_frac, likewise. A run that stalls is run again at 4, then 2 ps steps.
#   model-lpf    (lpf) the lpf cell alone, presets released: AC admittance of vctrl to ground with
#                vctrl at VM, fitted to Y = s C2 + s C1 / (1 + s R C1) (C2 at 1 GHz, R and C1 from
#                1 / (Y - s C2) near the zero, iterated); the fit's worst error over 10 kHz..1 GHz
#                goes to the file as a comment. The released leakage at VM (op) and, with each
#                preset on, the tap's open-circuit voltage and source resistance (two op points).
#   model-bias   (bias) bias with copies of the vco's input diode on ibias and the pump's on iunit
#                (each taken from the netlist), supply on, en stepped high (100 ps through 500 ohm):
#                bias_ok's last 50 % rise after en's; at 0.1 ns steps, a run that stalls again at 30
#                ps, then at 10 ps.
#   model-isf, model-psd (noise), model-cpnoise (cpnoise)   the jitter estimate's sources, as the
#                jitter budget measured them (an estimate): the ring in lock (its tail filter in,
#                bfast low) at the band nearest 4.75 GHz at VM: impulse sensitivity from NK charge
#                kicks (the transient paused at each crossing and kick), .noise at each kick's bias
#                point, from which the sources common to every stage are taken out (the string
#                common of values.inc: the sum of their own noise generators, COMMON_SRC below;
#                they are frequency modulation, counted once in the lines that follow); the
#                pump's .noise with both currents steered into vctrl at code 40.
#   model-linekl (noise), model-fm (fm)   the lines common to every stage as frequency modulation
#                (design review R-16, R-19; definitions, model.rj_ps every line): the ring's df/dv
#                of the tails' gate line ibf (held at v(ibias) -+ 2 mV through 1 ohm) and of the
#                loads' gate line vbp (-+ 2 uA put into it, its mean read) at the same lock point;
#                then, on the vco with bias alone at the lock vctrl (not oscillating), .noise of
#                the V-to-I and its mirror referred to vctrl (through the lock point's Kvco), of
#                the tails' gate line (Rtf, bias and its diode) and of the replica's own devices
#                on vbp.
# Then `pllmodel corner model_params.txt` prints the figures; this bench passes on exactly
# bw_min_mhz bw_max_mhz pm_min_deg lock_time_us rj_ps drift_pct kvco_drift_pct drift_fail and each
# line's share of rj_ps at the worst N (rj_ring_ps rj_tail_ps rj_load_ps rj_vtoi_ps rj_cp_ps
# rj_r_ps rj_ref_ps rj_div_ps rj_buf_ps), each only if the model printed it, and exits non-zero if
# any is missing. Then `pllmodel frac` prints the fractional mode's figures (see its block at the end).
#
# Accuracy of the ring table (tt, 25 C, bands 0, 8, 15 against a 21-point sweep of 0.25..0.75 VDD;
# doc/notes/model-bench-measurements.md): through the model's monotone cubic the six points give f
# within 0.08 % and the local gain within 7.7 % (worst near VL, where the gain is least); a point
# lags its settled value by up to 0.2 % (band 15), and by 0.2 to 0.4 % either way in band 10 at
# tt 105 C (up-sweeps low, down-sweeps high; design note "model bench: the ring at the far ends of
# 0..105 C, for the drift rows' bands only"); 5 ps steps read f 0.12 % low against 1 ps.
# Cost (schematic, two workers): `signoff sim ... model --corner tt` 648 CPU-seconds on the tree of
# 7f746f6, with every band at every temperature; with the far ends' bands only, the far tables take
# 73 CPU-seconds less at tt (12 bands of 16, twice), 44 at ss (10) and 62 at ff (8), as that note
# measured. One ring table of 16 bands alone (tt, 25 C, by hand, load 3): 163 CPU-seconds. With
# three workers (before): 4.8 to 5.7 minutes of wall time a corner in CI. The ring's kicks and
# .noise take about 1.5 CPU-minutes, the pump 0.3, the pfd 0.5, bias 0.3, the model 0.3. Its cost
# against the plan: doc/notes/cpu-budget.md.
# With the fractional mode: `pllmodel frac` takes 37 to 45 CPU-seconds a corner (60 cold starts
# under the logic; tree of 8ba96b9 on the committed fits with a 70 ps fractional window), inside
# the architecture's minute a corner for the modes. The bench at tt on the tree of 39ac1c1 took
# 12.0 CPU-minutes and stopped on the missing window key before any fractional run.
source "$(dirname "${BASH_SOURCE[0]}")/lib.sh"
need_env
W=$SIGNOFF_DIR
VDD=$SIGNOFF_VDD
TC=$SIGNOFF_TEMP
PARAMS=$W/model_params.txt
MODEL="$ROOT/build/bin/pllmodel"
calc() { awk "BEGIN { printf \"%.10g\", $* }"; } # parameter arithmetic of the bench (not figures)

# pin_diode CELL PIN NAME NODE: the diode-connected input device on PIN of CELL as the netlist has
# it (drain and gate on PIN, source and bulk on vss), as a top-level device NAME on NODE: the load
# that a block sees from its next stage (bias's ibias into the vco's Mdb, iunit into the pump's
# Mref), whatever its size in the tree being run
pin_diode() {
    awk -v cell="$1" -v pin="$2" -v name="$3" -v node="$4" '
        tolower($1) == ".subckt" { in_c = ($2 == cell); next }
        tolower($1) == ".ends" { in_c = 0; next }
        in_c && $2 == pin && $3 == pin && $4 == "vss" && $5 == "vss" {
            line = name " " node " " node " 0 0"
            for (i = 6; i <= NF && $i != "$"; i++) line = line " " $i
            print line; n++
        }
        END { exit (n != 1) }' "$SIGNOFF_NETLIST" || die "no single diode on $1's $2 pin in the netlist"
}

# vctrl points of the ring's table, in units of VDD: VL..VH (the model extrapolates linearly to the
# clamp). Gray order of the bands: one band line changes at a time, so each band step settles from
# the smallest disturbance.
RING_VFR=(0.30 0.35 0.45 0.55 0.65 0.70)
GRAY=(0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8)
RING_TSET=0.5e-9   # settling after a band step: under 0.05 % left when one band line changes (Gray order)
RING_DV=60e-12     # settling after a vctrl step before the first counted crossing
CP_VFR=(0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75)   # the sweep of model-cp (the bench checks its length)
NK=12              # ring kicks for the impulse sensitivity (and bias points of its .noise)
DQ=2e-15           # charge of a kick (about 4 % of a phase node's swing charge)
ISF_STEP=5e-12     # largest time step of the kick run
NOISE_CODE=40      # the code of model-cpnoise
# The vco's sources common to every stage, by the names of spice/vco.sp (frequency modulation in
# the model, never read through the ring's ISF): the V-to-I and its mirror, the tails' gate line
# (its filter resistor, the bias diode, the bypass) and the replica half-stage that sets the loads'
# gate line; with them every device of the bias cell (its noise reaches the ring only through the
# tails' gate line).
VCO_VTOI=(Mv Rdeg Mpa Mpb Mnb)
VCO_LINE=(Rtf Mdb Mbyp)
VCO_REPLICA=(Mrtf Mrtv Mrin Mrl1 Mrl2)

LOAD_IBIAS=$(pin_diode vco ibias Nvd ibias) || exit 1
LOAD_IUNIT=$(pin_diode cp iunit Ncd iunit) || exit 1

# ---------------------------------------------------------------- temperatures
# the far end of 0..105 C; at a corner inside the range (tt, 25 C) both ends
int_temp() { awk -v t="$1" 'BEGIN { printf "%d", (t < 0 ? t - 0.5 : t + 0.5) }'; }
TCI=$(int_temp "$TC")
if [ "$TCI" = 0 ]; then
    TFAR=105; TFAR2=""
elif [ "$TCI" = 105 ]; then
    TFAR=0; TFAR2=""
elif awk "BEGIN { exit !($TC < 52.5) }"; then
    TFAR=105; TFAR2=0
else
    TFAR=0; TFAR2=105
fi
[ "$(grep -c -i '^\.temp ' "$SIGNOFF_HEADER")" = 1 ] || die "the header $SIGNOFF_HEADER has not exactly one .temp line"

# header_at T: the corner's header with its temperature changed to T (process, supply and the
# corner's parameters unchanged); the corner's own header at its own temperature
header_at() {
    local t=$1
    if [ "$t" = "$TCI" ]; then echo "$SIGNOFF_HEADER"; return; fi
    {
        echo "* the header of corner $SIGNOFF_CORNER with .temp $t in place of its own $TC (model bench: the ring at the far end of 0..105 C)"
        sed -E "s/^\.temp .*/.temp $t/I" "$SIGNOFF_HEADER"
    } >"$W/header_t$t.spice"
    echo "$W/header_t$t.spice"
}

ngspice_ok_end() { grep -q '^DECKEND ' "$1"; }

# ---------------------------------------------------------------- ring
# try_stopped NAME: runs the plain deck benches/decks/NAME.sp in the current folder, a deck that
# pauses its transient with `stop`, which ngspice reports as an interrupt (not a failure); anything
# else in the log is, and so is a log without the deck's end marker. ngspice's stderr goes to its
# own file NAME.err (written unbuffered, it would split the deck's echo lines). The ring bench has
# the same function for its table (try_table).
try_stopped() {
    local name=$1 log=$1.log
    if ngspice -b "$ROOT/benches/decks/$name.sp" >"$log" 2>"$name.err"; then
        grep -h -v -E 'simulation interrupted|pause requested|condition met' "$log" "$name.err" >"$log.chk" || true
        if ! spice_failed "$log.chk" && grep -q '^DECKEND ' "$log"; then return 0; fi
    fi
    cat "$log" "$name.err" >"$name.fail.log"
    return 1
}

# try_lock_deck NAME WHAT CSPARAMS: runs the ring-in-lock deck NAME (model-isf, model-linekl) in the
# current folder at the noise run's band and vctrl, with KLU at the largest step ISF_STEP, then with
# ngspice's default solver at ISF_STEP (KLU's operating point gave NaN at ff, 0 C) and at 2 ps,
# until one reaches its end; each failed try's log kept as NAME.SOLVER.STEP.fail.log
try_lock_deck() {
    local name=$1 what=$2 cs=$3 try solver step
    for try in "klu $ISF_STEP" "sparse $ISF_STEP" "sparse 2e-12"; do
        read -r solver step <<<"$try"
        {
            echo "* band $NB, vctrl $NVFR VDD; $what; solver $solver, largest time step $step s (benches/model.sh)"
            echo "$NOISE_PARAMS"
            echo ".option $solver"
            echo ".csparam $cs tmax=$step"
        } >values.inc
        try_stopped "$name" && return 0
        mv "$name.fail.log" "$name.$solver.$step.fail.log"
    done
    die "ngspice failed on benches/decks/$name.sp with every solver and step (see $(pwd)/$name.*.fail.log)"
}

# measure_ring T BAND...: the ring's table at temperature T in $W/ring_tT (its header.inc: the
# corner's header at T), the bands given in Gray order, the RING_VFR points; writes ring_tT.txt
# (band vfr f lines), running a stalled run again at 2 and 1 ps steps
measure_ring() {
    local t=$1 hdr step v vl=""
    shift
    local bands=("$@")
    for v in "${RING_VFR[@]}"; do vl="$vl $v"; done
    hdr=$(header_at "$t")
    mkdir -p "$W/ring_t$t"
    cd "$W/ring_t$t"
    SIGNOFF_HEADER=$hdr header_inc
    for step in 5e-12 2e-12 1e-12; do
        {
            echo "* values of this run of benches/decks/ring-table.sp (benches/model.sh, corner $SIGNOFF_CORNER at $t C):"
            echo "* band settling $RING_TSET s, vctrl settling $RING_DV s, largest time step $step s"
            echo ".csparam tband=$RING_TSET tvc=$RING_DV tmax=$step"
            echo ".control"
            echo "compose bseq values ${bands[*]}"
            echo "compose vfr values$vl"
            echo ".endc"
        } >values.inc
        if try_stopped ring-table; then
            grep '^RING ' ring-table.log | awk '{ print $2, $3, $4 }' >"$W/ring_t$t.txt"
            [ "$(awk '$3 > 0' "$W/ring_t$t.txt" | wc -l)" = $((${#bands[@]} * ${#RING_VFR[@]})) ] ||
                die "ring at $t C: $(wc -l <"$W/ring_t$t.txt") of $((${#bands[@]} * ${#RING_VFR[@]})) points measured (see $W/ring_t$t/ring-table.log)"
            cd "$W"
            return 0
        fi
        mv ring-table.fail.log "ring-table.$step.fail.log"
    done
    die "ngspice failed on benches/decks/ring-table.sp at every step (see $W/ring_t$t/ring-table.*.fail.log)"
}

# ring_rows T BAND...: the parameter lines ring.f.tT.bB of the bands given, from ring_tT.txt
# (frequencies in vctrl order)
ring_rows() {
    local t=$1 b v line
    shift
    for b in "$@"; do
        line="ring.f.t$t.b$b ="
        for v in "${RING_VFR[@]}"; do
            line="$line $(awk -v b=$b -v v="$v" '$1 == b && ($2 - v) ^ 2 < 1e-10 { printf "%.7g", $3; n++ } END { if (n != 1) exit 1 }' "$W/ring_t$t.txt")" ||
                die "ring at $t C: no single point for band $b at $v VDD"
        done
        echo "$line"
    done
}

# ---------------------------------------------------------------- pump
CP_CODES=(20 40 63)

# ---------------------------------------------------------------- noise
# noise_sum PATH CELL [NAMES...]: the ngspice expression summing the squared output noise of the
# named devices of CELL (all of its devices and resistors when no name is given) in the instance
# PATH (e.g. xdut.xvco): onoise_<kind>.<path>.<name>^2, names as the netlist has them (signoff
# writes a device M.. as NM..); fails if a name is not in the cell.
noise_sum() {
    local path=$1 cell=$2
    shift 2
    awk -v cell="$cell" -v path="$path" -v want=" $* " '
        $1 == ".subckt" { inside = ($2 == cell); next }
        $1 == ".ends" { inside = 0; next }
        inside && $1 ~ /^[NRnr]/ {
            nm = $1; orig = nm
            if (nm ~ /^[Nn][Mm]/) orig = substr(nm, 2)
            if (want != "  " && index(want, " " orig " ") == 0) next
            e = e sprintf("%sonoise_%s.%s.%s^2", (e == "" ? "" : " + "), tolower(substr(nm, 1, 1)), path, tolower(nm))
            got[orig] = 1
        }
        END {
            n = split(want, w, " ")
            for (i = 1; i <= n; i++) if (!(w[i] in got)) { print "noise_sum: no device " w[i] " in cell " cell > "/dev/stderr"; exit 1 }
            if (e == "") exit 1
            print e
        }' "$SIGNOFF_NETLIST"
}

# the ring as ring_dut loads it, with the tail filter in (bfast low), as in lock
lock_dut() {
    awk '$1 == ".subckt" && $2 == "ring_dut" { $2 = "ring_lock_dut"; n1++ }
         toupper($1) == "XVCO" { if ($8 != "vdd") bad = 1; $8 = "vss"; n2++ }
         { print }
         END { if (n1 != 1 || n2 != 1 || bad) exit 1 }' "$ROOT/benches/ring_dut.sp" >ring_lock_dut.sp ||
        die "benches/ring_dut.sp: not one ring_dut with one Xvco whose bfast pin is vdd"
    awk '$1 == ".subckt" && $2 == "vco" { n++; if ($9 != "bfast") bad = 1 } END { exit !(n == 1 && !bad) }' "$SIGNOFF_NETLIST" ||
        die "the netlist has not one vco whose seventh port is bfast"
}

# ================================================================ runs
# plain_dir NAME: the run folder $W/NAME of the plain deck model-NAME (header.inc written), entered
plain_dir() {
    mkdir -p "$W/$1"
    cd "$W/$1"
    header_inc
}

TEMPS=("$TCI" "$TFAR")
[ -n "$TFAR2" ] && TEMPS+=("$TFAR2")

# Two workers, one ngspice each (design review R-12: a run folder a worker, one thread a run; the
# signoff tool's notes: a bench that runs decks side by side holds one core token for two, so two at
# most), so that the bench's wall time is its longest chain, not the sum of its runs:
#   noise_chain   the ring's table at the corner's temperature, then the ring in lock at the band
#                 nearest 4.75 GHz (kicks, .noise, the two lines' gains, the lines' .noise); writes
#                 noise/lock_point.txt
#   block_runs    the blocks (pump, pfd, lpf, bias, the pump's .noise)
# Then the ring's tables at the far end(s) of 0..105 C, one worker a temperature (the far ends, below).
# A worker that fails ends the bench once the others have stopped (its message on stderr).
pids=()
wait_workers() {
    local p failed=0
    for p in "${pids[@]}"; do wait "$p" || failed=$((failed + 1)); done
    [ $failed = 0 ] || die "$failed of ${#pids[@]} workers of the model bench failed (their messages above)"
    pids=()
}

# ---- the blocks
block_runs() {
    plain_dir cp
    { echo "* the vco's input diode on ibias, as the cells have it (benches/model.sh)"; echo "$LOAD_IBIAS"; } >values.inc
    run_deck model-cp
    ngspice_ok_end model-cp.log || die "cp: the deck did not reach its end (see $W/cp/model-cp.log)"
    cd "$W"
    # pfd: at 10 ps steps, then (a stalled run) at 4 and 2 ps
    plain_dir pfd
    for step in 1e-11 4e-12 2e-12; do
        echo ".csparam tmax=$step" >values.inc
        if try_deck model-pfd && ngspice_ok_end model-pfd.log; then break; fi
        mv model-pfd.log "model-pfd.$step.log"
        [ $step = 2e-12 ] && die "ngspice failed on benches/decks/model-pfd.sp at every step (see $W/pfd/model-pfd.*.log)"
    done
    # the pfd driving the pump at zero phase error (code 40, vctrl held at VM): the pump's switching
    # charge a reset, cp.q0 (design review R-30); at 2 ps steps, then (a stalled run) at 1 ps
    plain_dir pfdcp
    vco_input >>header.inc
    for step in 2e-12 1e-12; do
        {
            echo "* pfd-cp-zero (written by benches/model.sh): code 40, vctrl held at VM, largest step $step"
            echo ".param $(bit_params c 40 6) vq=$(calc "0.5 * $VDD") tmax=$step"
        } >values.inc
        if try_deck pfd-cp-zero && ngspice_ok_end pfd-cp-zero.log; then break; fi
        mv pfd-cp-zero.log "pfd-cp-zero.$step.log"
        [ $step = 1e-12 ] && die "ngspice failed on benches/decks/pfd-cp-zero.sp at every step (see $W/pfdcp/pfd-cp-zero.*.log)"
    done
    plain_dir lpf
    echo "* benches/decks/model-lpf.sp takes no per-run values" >values.inc
    run_deck model-lpf
    ngspice_ok_end model-lpf.log || die "lpf: the deck did not reach its end (see $W/lpf/model-lpf.log)"
    # bias: at 0.1 ns steps, then (a stalled run: tt and ff, at the en edge) at 30 and at 10 ps
    plain_dir bias
    for step in 1e-10 3e-11 1e-11; do
        {
            echo "* the vco's input diode on ibias and the pump's on iunit, as the cells have them; largest time step (benches/model.sh)"
            echo "$LOAD_IBIAS"
            echo "$LOAD_IUNIT"
            echo ".csparam tmax=$step"
        } >values.inc
        if try_deck model-bias && ngspice_ok_end model-bias.log; then break; fi
        mv model-bias.log "model-bias.$step.log"
        [ $step = 1e-11 ] && die "ngspice failed on benches/decks/model-bias.sp at every step (see $W/bias/model-bias.*.log)"
    done
    plain_dir cpnoise
    { echo "* the vco's input diode on ibias, as the cells have it (benches/model.sh)"; echo "$LOAD_IBIAS"; } >values.inc
    run_deck model-cpnoise
    ngspice_ok_end model-cpnoise.log || die "cpnoise: the deck did not reach its end (see $W/cpnoise/model-cpnoise.log)"
    cd "$W"
}

# psd_complete FILE: a spectrum of model-psd.sp as its .noise writes it: 19 lines (3 a decade over
# 1e4..1e10 Hz), each with three numbers (f, the total density squared, the common share)
psd_complete() {
    [ -s "$1" ] && awk 'NF != 3 { bad = 1 } { for (i = 1; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = 1 }
        END { exit (bad || NR != 19) }' "$1"
}

# ---- the band nearest 4.75 GHz at VM at the corner's temperature, its vctrl for 4.75 GHz, and the
# ring in lock there
noise_chain() {
    measure_ring "$TCI" "${GRAY[@]}"
    # the band and vctrl (linear between the table's points; VM if no point pair brackets it)
    read -r NB NVFR < <(awk '
        function fat(b, x,   i) {      # f of band b at vctrl fraction x, linear between the points
            for (i = 0; i + 1 < nv; i++) if (x >= vs[i] && x <= vs[i + 1])
                return f[b "," vs[i]] + (x - vs[i]) * (f[b "," vs[i + 1]] - f[b "," vs[i]]) / (vs[i + 1] - vs[i])
            return -1
        }
        { f[$1 "," $2 + 0] = $3; if (!(($2 + 0) in seen)) { seen[$2 + 0] = 1; vs[nv++] = $2 + 0 } }
        END {
            for (i = 1; i < nv; i++) for (j = i; j > 0 && vs[j - 1] > vs[j]; j--) { x = vs[j]; vs[j] = vs[j - 1]; vs[j - 1] = x }
            best = -1
            for (b = 0; b < 16; b++) { d = fat(b, 0.5) - 4.75e9; if (d < 0) d = -d; if (best < 0 || d < bd) { best = b; bd = d } }
            x = -1
            for (i = 0; i + 1 < nv; i++) {
                fa = f[best "," vs[i]]; fb = f[best "," vs[i + 1]]
                if (4.75e9 >= fa && 4.75e9 <= fb) x = vs[i] + (4.75e9 - fa) * (vs[i + 1] - vs[i]) / (fb - fa)
            }
            if (x < 0) x = 0.5
            printf "%d %.4f\n", best, x
        }' "$W/ring_t$TCI.txt")
    [ -n "${NB:-}" ] || die "no band for the noise run"
    # the ring in lock (ring_lock_dut.sp in the run folder of the isf and psd decks)
    plain_dir noise
    lock_dut
    NOISE_PARAMS=".param vfr=$NVFR b3=$(((NB >> 3) & 1)) b2=$(((NB >> 2) & 1)) b1=$(((NB >> 1) & 1)) b0=$((NB & 1))"
    try_lock_deck model-isf "$NK kicks of $DQ C" "nk0=$NK dq0=$DQ"
    grep '^ISF ' model-isf.log >isf.pts
    [ "$(wc -l <isf.pts)" = "$NK" ] || die "isf: $(wc -l <isf.pts) of $NK kicks measured"
    TP=$(sed -n 's/^ISFT //p' model-isf.log)
    [ -n "$TP" ] || die "isf: no period"
    local common cvco cbias
    cvco=$(noise_sum xdut.xvco vco "${VCO_VTOI[@]}" "${VCO_LINE[@]}" "${VCO_REPLICA[@]}") ||
        die "psd: the vco has not the common-source devices ${VCO_VTOI[*]} ${VCO_LINE[*]} ${VCO_REPLICA[*]}"
    cbias=$(noise_sum xdut.xbias bias) || die "psd: no device in the bias cell"
    common="$cvco + $cbias"
    {
        echo "* band $NB, vctrl $NVFR VDD; the phases at the start of each kick of the isf run; the sources"
        echo "* common to every stage, taken out of the ring's spectra (benches/model.sh)"
        echo "$NOISE_PARAMS"
        echo ".control"
        echo "set common = \"$common\""
        for p in 0 1 2 3 4 5 6 7; do
            echo "compose p$p values $(awk -v c=$((p + 5)) '{ printf " %s", $c }' isf.pts)"
        done
        echo ".endc"
    } >values.common.inc
    # fixed gmin steps first; the bias points that fail that way (the larger ring's fourth point at
    # tt, its first at ff) again, alone, with ngspice's dynamic gmin stepping (doc/notes/model-psd-gmin.md)
    rm -f psd_*
    { cat values.common.inc; echo ".control"; echo "compose kidx values $(seq -s ' ' 0 $((NK - 1)))"; echo ".endc"; } >values.inc
    echo ".option method=trap gminsteps=10 gmin=1e-15" >opts.inc
    if ! try_deck model-psd; then
        mv model-psd.fail.log model-psd.fixed-steps.fail.log
        local k miss=()
        for ((k = 0; k < NK; k++)); do psd_complete "psd_$k" || { rm -f "psd_$k"; miss+=("$k"); }; done
        [ ${#miss[@]} -gt 0 ] || die "psd: the deck failed with every spectrum written (see $W/noise/model-psd.fixed-steps.fail.log)"
        echo "psd: bias points ${miss[*]} failed with fixed gmin steps (model-psd.fixed-steps.fail.log); those again, alone, with dynamic gmin stepping (model-psd.log)" >>"$W/noise/reruns.txt"
        { cat values.common.inc; echo ".control"; echo "compose kidx values ${miss[*]}"; echo ".endc"; } >values.inc
        echo ".option method=trap gmin=1e-15" >opts.inc
        run_deck model-psd
    fi
    ngspice_ok_end model-psd.log || die "psd: the deck did not reach its end (see $W/noise/model-psd.log)"
    for ((k = 0; k < NK; k++)); do psd_complete "psd_$k" || die "psd: no complete spectrum at bias point $k (see $W/noise/model-psd.log)"; done
    # the ring's gains from the tails' and the loads' gate lines (the same lock point)
    try_lock_deck model-linekl "ibf stepped by -+2 mV, -+2 uA into vbp" "dl0=2e-3 di0=2e-6"
    # the three lines' noise on the vco with bias alone, at the lock point's band and vctrl
    local loadsrc
    loadsrc=$(noise_sum xvco vco "${VCO_REPLICA[@]}") || die "fm: the vco has not the replica devices ${VCO_REPLICA[*]}"
    plain_dir fm
    {
        echo "* band $NB, vctrl $NVFR VDD; the replica's own noise generators (benches/model.sh)"
        echo "$NOISE_PARAMS"
        echo ".control"
        echo "set loadsrc = \"$loadsrc\""
        echo ".endc"
    } >values.inc
    run_deck model-fm
    ngspice_ok_end model-fm.log || die "fm: the deck did not reach its end (see $W/fm/model-fm.log)"
    echo "$NB $NVFR $TP" >"$W/noise/lock_point.txt"
}

noise_chain &
pids+=($!)
block_runs &
pids+=($!)
wait_workers
read -r NB NVFR TP <"$W/noise/lock_point.txt" || die "no lock point from the noise runs"
[ -n "${TP:-}" ] || die "no lock point from the noise runs"

# ================================================================ the parameters file
ring_vctrl() { local v out=""; for v in "${RING_VFR[@]}"; do out="$out $(calc "$v * $VDD")"; done; echo "${out# }"; }

cp_rows() {
    local c lo hi
    for c in "${CP_CODES[@]}"; do
        for st in 0 1 2; do [ -s "$W/cp/cp_c${c}_s$st.txt" ] || die "cp: no sweep of code $c, state $st"; done
    done
    awk -v n="${#CP_VFR[@]}" '{ v[NR] = $1 } END { if (NR != n) exit 1; l = "cp.vctrl ="; for (k = 1; k <= NR; k++) l = l sprintf(" %.6g", v[k]); print l }' \
        "$W/cp/cp_c${CP_CODES[0]}_s0.txt" || die "cp: the sweep has not ${#CP_VFR[@]} points"
    for c in "${CP_CODES[@]}"; do
        # Iup = I(up alone) - I(neither), Idn = I(neither) - I(dn alone); i(vct) is the current into vctrl
        paste "$W/cp/cp_c${c}_s0.txt" "$W/cp/cp_c${c}_s1.txt" "$W/cp/cp_c${c}_s2.txt" | awk -v c="$c" -v n="${#CP_VFR[@]}" '
            NF == 6 && $1 == $3 && $1 == $5 { up = up sprintf(" %.6g", $4 - $2); dn = dn sprintf(" %.6g", $2 - $6); k++ }
            END { if (k != n) exit 1; print "cp.iup.c" c " =" up; print "cp.idn.c" c " =" dn }' ||
            die "cp: the sweeps of code $c do not line up"
    done
    lo=$(sed -n 's/^CLAMP lo //p' "$W/cp/model-cp.log")
    hi=$(sed -n 's/^CLAMP hi //p' "$W/cp/model-cp.log")
    [ -n "$lo" ] && [ -n "$hi" ] || die "cp: no clamp level (see $W/cp/model-cp.log)"
    echo "cp.clamp_lo = $lo"
    echo "cp.clamp_hi = $hi"
    # the switching charge of a reset (pfd-cp-zero; its pfd.reset is not taken: the pfd deck's is)
    pfd_cp_zero_params "$W/pfdcp/pfd-cp-zero.log" | grep -E '^(# |cp\.q0 = )' ||
        die "cp: no switching charge at zero error (see $W/pfdcp/pfd-cp-zero.log)"
}

pfd_rows() {
    awk '
        $1 == "RESET" { r = ($2 + $3) / 2; ru = $2; rd = $3; nr++ }
        $1 == "WIDE" { e = $2; hi = ($3 > $4); if (hi) { if (e > 0 && (p == "" || e < p)) p = e; if (e < 0 && (m == "" || -e < m)) m = -e } }
        # frac_en high: the least error of each sign that sets wide; the grid ends (56 and 106 ps)
        # must leave it low and set it
        $1 == "FRACWIDE" {
            e = $2; a = (e < 0 ? -e : e); hi = ($3 > $4); nf++
            if (hi && e > 0 && (fp == "" || e < fp)) fp = e
            if (hi && e < 0 && (fm == "" || a < fm)) fm = a
            if (a == 56 && hi) lowset = 1
            if (a == 106 && !hi) highlow = 1
            if (a == 56) nlow++
            if (a == 106) nhigh++
        }
        END {
            if (nr != 1 || !(r > 0)) exit 1
            if (p == "" || m == "") exit 2
            if (nf != 52 || nlow != 2 || nhigh != 2 || lowset || highlow || fp == "" || fm == "") exit 3
            w = (p < m ? p : m)
            wf = (fp < fm ? fp : fm)
            printf "pfd.reset = %.6g\n", r
            printf "# pfd reset pulses at zero error: up %.4g ps, dn %.4g ps; wide set from +%d ps and -%d ps (2 ps grid)\n", ru * 1e12, rd * 1e12, p, m
            printf "pfd.wide_window = %.6g\n", w * 1e-12
            printf "# pfd with frac_en high: wide set from +%d ps and -%d ps (2 ps grid over 56..106 ps)\n", fp, fm
            printf "pfd.wide_window_frac = %.6g\n", wf * 1e-12
        }' "$W/pfd/model-pfd.log" || die "pfd: no reset pulse, wide never set within 40 ps, or the fractional window not inside 56..106 ps (see $W/pfd/model-pfd.log)"
}

lpf_rows() {
    { grep -E '^LEAK ' "$W/lpf/model-lpf.log"; paste -d ' ' <(grep '^TAPA ' "$W/lpf/model-lpf.log") <(grep '^TAPB ' "$W/lpf/model-lpf.log") <(grep '^TAPC ' "$W/lpf/model-lpf.log") |
        awk '$2 == $7 && $2 == $12 { print "TAP", $3, $4, $5, $8, $9, $10, $13 }'; awk '{ print "Y", $1, $2, $3 }' "$W/lpf/lpf_y.txt"; } | awk '
        function cabs(a, b) { return sqrt(a * a + b * b) }
        function near(fx,   k, bst) { bst = 1; for (k = 1; k <= n; k++) if ((log(f[k] / fx)) ^ 2 < (log(f[bst] / fx)) ^ 2) bst = k; return bst }
        $1 == "LEAK" { leak = $2; nl++ }
        $1 == "Y" { n++; f[n] = $2; yr[n] = $3; yi[n] = $4 }
        # TAP va ia rca vb ib rcb rcb2: the current into vctrl is (Voc - V) / Rv; 10 uA into the R-C1
        # node rc moves it by 10 uA x (Rrc || R), Rrc its source resistance from the tap, R to the
        # forced vctrl
        $1 == "TAP" { t++; rv[t] = -($5 - $2) / ($6 - $3); voc[t] = $2 + $3 * rv[t]; zz[t] = ($8 - $7) / 10e-6 }
        END {
            if (nl != 1 || n < 20 || t != 3) exit 1
            pi = 3.14159265358979
            # C2 from the top frequency; R and C1 from 1/(Y - s C2) = R + 1/(s C1) at the point nearest
            # the zero 1/(2 pi R C1) (2 MHz to begin); C2 corrected by C1/(1 + (w R C1)^2); three rounds
            c2 = yi[n] / (2 * pi * f[n]); fz = 2e6
            for (it = 0; it < 3; it++) {
                k = near(fz)
                w = 2 * pi * f[k]; a = yr[k]; b = yi[k] - w * c2
                d = a * a + b * b
                r1 = a / d; c1 = d / (w * b)
                wh = 2 * pi * f[n]; c2 = yi[n] / wh - c1 / (1 + (wh * r1 * c1) ^ 2)
                fz = 1 / (2 * pi * r1 * c1)
            }
            if (!(r1 > 0 && c1 > 0 && c2 > 0)) exit 2
            # the fit against every point: |Y_fit - Y| / |Y|
            err = 0
            for (k = 1; k <= n; k++) {
                w = 2 * pi * f[k]; d = 1 + (w * r1 * c1) ^ 2
                fr = w * w * r1 * c1 * c1 / d; fi = w * c2 + w * c1 / d
                e = cabs(fr - yr[k], fi - yi[k]) / cabs(yr[k], yi[k]); if (e > err) err = e
            }
            printf "# lpf: AC admittance of vctrl with the presets released, fitted to Y = s C2 + s C1/(1 + s R C1):\n"
            printf "# worst error %.3g %% over %g..%g Hz\n", err * 100, f[1], f[n]
            printf "lpf.r = %.6g\nlpf.c1 = %.6g\nlpf.c2 = %.6g\n", r1, c1, c2
            printf "lpf.leak = %.6g\n", leak
            for (k = 1; k <= 3; k++) { if (!(zz[k] > 0 && zz[k] < r1)) exit 3; rr[k] = 1 / (1 / zz[k] - 1 / r1) }
            printf "# preset taps: open-circuit level, source resistance into vctrl, into the R-C1 node:\n"
            printf "#   VL %.5g V %.4g ohm %.4g ohm; VM %.5g V %.4g ohm %.4g ohm; VH %.5g V %.4g ohm %.4g ohm\n", voc[1], rv[1], rr[1], voc[2], rv[2], rr[2], voc[3], rv[3], rr[3]
            printf "# ladder_r: the greatest into the R-C1 node, whose C1 sets the preset settling\n"
            rm = rr[1]; for (k = 2; k <= 3; k++) if (rr[k] > rm) rm = rr[k]
            printf "lpf.ladder_r = %.6g\n", rm
            printf "lpf.tap_vl = %.6g\nlpf.tap_vm = %.6g\nlpf.tap_vh = %.6g\n", voc[1], voc[2], voc[3]
        }' || die "lpf: the admittance, leakage or taps are missing or do not fit (see $W/lpf/model-lpf.log)"
}

bias_rows() {
    awk '$1 == "BIAS" { if (!($4 > $5) || !($3 > $2)) exit 1; printf "bias.start = %.6g\n", $3 - $2; n++ } END { if (n != 1) exit 1 }' "$W/bias/model-bias.log" ||
        die "bias: bias_ok did not rise after en (see $W/bias/model-bias.log)"
}

# noise rows: the ring's free-running phase noise from the ISF and the node noise (jitter budget,
# Method): L(f) = [M <h^2 S_w> + Mc <h sqrt(S_slow(f))>^2] / (2 (2 pi f)^2), M = 8 nodes with
# independent white noise S_w (S_i at f0), Mc = 64: the slow part (the devices' flicker) taken as
# common to all eight nodes; noise.ring without the sources common to every stage (column 3 of
# psd_K), which the model counts as frequency modulation (fm_rows)
noise_rows() {
    local k
    for ((k = 0; k < NK; k++)); do [ -s "$W/noise/psd_$k" ] || die "noise: no spectrum at bias point $k"; done
    # lines: PSD k f S_total S_common
    for ((k = 0; k < NK; k++)); do awk -v k=$k '{ print "PSD", k, $1, $2, $3 }' "$W/noise/psd_$k"; done | awk -v f0="$(calc "1 / $TP")" -v ptsf="$W/noise/isf.pts" '
        function lg(x) { return log(x > 1e-300 ? x : 1e-300) }
        function interp(k, fx, c,   i, a) {       # log-log in column c (1 total, 2 common) of point k
            if (fx <= F[k, 1]) return V[c, k, 1]
            for (i = 2; i <= nf[k]; i++) if (fx <= F[k, i]) {
                a = (lg(fx) - lg(F[k, i - 1])) / (lg(F[k, i]) - lg(F[k, i - 1]))
                return exp(lg(V[c, k, i - 1]) + a * (lg(V[c, k, i]) - lg(V[c, k, i - 1])))
            }
            return V[c, k, nf[k]]
        }
        BEGIN { while ((getline l < ptsf) > 0) { split(l, a, " "); h[a[2]] = a[4]; np++ } }
        $1 == "PSD" { k = $2; nf[k]++; F[k, nf[k]] = $3; V[1, k, nf[k]] = $4; V[2, k, nf[k]] = $5 }
        END {
            if (np < 8) exit 1
            for (k = 0; k < np; k++) {
                if (nf[k] < 10) exit 2
                sw[k] = interp(k, f0, 1) - interp(k, f0, 2)
                if (!(sw[k] > 0)) exit 3
            }
            pi = 3.14159265358979
            nfo = split("1e4 3e4 1e5 3e5 1e6 3e6 1e7 3e7 1e8 3e8 1e9", fo, " ")
            lr = "noise.ring ="
            for (j = 1; j <= nfo; j++) {
                w2 = (2 * pi * fo[j]) ^ 2; white = 0; slow = 0
                for (k = 0; k < np; k++) {
                    st = interp(k, fo[j], 1) - interp(k, fo[j], 2)
                    white += h[k] ^ 2 * sw[k]
                    x = st - sw[k]; if (x < 0) x = 0
                    slow += h[k] * sqrt(x)
                }
                white /= np; slow /= np
                lring = (8 * white + 64 * slow ^ 2) / (2 * w2)
                lr = lr sprintf(" %.2f", 10 * lg(lring) / log(10))
            }
            printf "noise.fo = %.7g\n", f0
            l = "noise.foff ="; for (j = 1; j <= nfo; j++) l = l " " fo[j]; print l
            print lr
        }' || die "noise: the ring's spectra are missing or short (see $W/noise/model-psd.log)"
    awk '{ f = f " " $1; s = s sprintf(" %.4g", $2); n++ }
         END { if (n < 10) exit 1; print "noise.cp.f =" f; print "noise.cp.s =" s }' "$W/cpnoise/cp_noise.txt" ||
        die "noise: the pump's spectrum is missing (see $W/cpnoise/model-cpnoise.log)"
    echo "noise.cp.code = $NOISE_CODE"
}

# the lines common to every stage as frequency modulation (the model's jitter estimate): the ring's
# df/dv of the tails' and the loads' gate lines at the noise run's lock point (model-linekl), and
# the three spectra of model-fm on one frequency grid
fm_rows() {
    awk '$1 == "KL" { k = $4; fm = $2; fp = $3; n++ }
         END { if (n != 1 || !(k != 0)) exit 1
               printf "# tails gate line: %.4g GHz/V (steps of -+2 mV, f %.5g and %.5g GHz)\n", k / 1e9, fm / 1e9, fp / 1e9
               printf "noise.tail.kl = %.6g\n", k }' "$W/noise/model-linekl.log" ||
        die "noise: no gain of the tails' gate line (see $W/noise/model-linekl.log)"
    awk '$1 == "KP" { k = $4; fm = $2; fp = $3; vm = $5; vp = $6; n++ }
         END { if (n != 1 || !(k != 0) || !(vp > vm)) exit 1
               printf "# loads gate line: %.4g GHz/V (-+2 uA into it: %.5g and %.5g V, f %.5g and %.5g GHz)\n", k / 1e9, vm, vp, fm / 1e9, fp / 1e9
               printf "noise.load.kp = %.6g\n", k }' "$W/noise/model-linekl.log" ||
        die "noise: no gain of the loads' gate line (see $W/noise/model-linekl.log)"
    local t
    for t in vtoi tail load; do [ -s "$W/fm/fm_$t.txt" ] || die "fm: no spectrum fm_$t.txt (see $W/fm/model-fm.log)"; done
    paste "$W/fm/fm_vtoi.txt" "$W/fm/fm_tail.txt" "$W/fm/fm_load.txt" | awk '
        NF == 6 && $1 == $3 && $1 == $5 && $1 > 0 && $2 >= 0 && $4 >= 0 && $6 >= 0 {
            f = f " " $1; v = v sprintf(" %.4g", $2); t = t sprintf(" %.4g", $4); l = l sprintf(" %.4g", $6); n++; next }
        { bad = 1 }
        END { if (bad || n < 10) exit 1
              print "noise.fm.f =" f; print "noise.vtoi.s =" v; print "noise.tail.s =" t; print "noise.load.s =" l }' ||
        die "fm: the three spectra do not line up (see $W/fm)"
}

# params_file T...: the parameters file, with the ring's tables at the temperatures given (the
# corner's own every band, a far end's the bands of FAR_BANDS), each in band order
params_file() {
    echo "# Loop model parameters of corner $SIGNOFF_CORNER ($SIGNOFF_PROCESS, $VDD V, $TC C), measured by the model"
    echo "# bench (benches/model.sh) in ngspice on the schematics of this tree: generated, do not edit."
    echo "corner = $SIGNOFF_CORNER"
    echo "vdd = $VDD"
    echo "fref = 250e6"
    echo "temp = $TCI"
    echo "temp_far = $TFAR"
    [ -n "$TFAR2" ] && echo "temp_far2 = $TFAR2"
    echo "# ring: the loop's load (benches/ring_dut.sp), one full period from zero crossings of ph0 - ph4"
    echo "ring.vctrl = $(ring_vctrl)"
    local t
    for t in "$@"; do
        if [ "$t" = "$TCI" ]; then
            ring_rows "$t" $(seq 0 15)
        else
            ring_rows "$t" $(printf '%s\n' "${FAR_BANDS[@]}" | sort -n)
        fi
    done
    echo "# pump: Iup, Idn (A, both positive) against vctrl; clamp: where code 63 held parks vctrl"
    cp_rows
    pfd_rows
    lpf_rows
    bias_rows
    echo "# random-jitter sources (estimates): the ring from ISF x .noise at band $NB, vctrl $(calc "$NVFR * $VDD") V,"
    echo "# without the sources common to every stage; those as frequency modulation: the V-to-I referred"
    echo "# to vctrl, the tails' and the loads' gate lines with their gains; pump .noise with both currents"
    echo "# into vctrl"
    noise_rows
    fm_rows
    echo "# reference floor: the specification's -150 dBc/Hz"
    echo "noise.ref = -150"
    echo "# divider, PFD, refbuf: NOT measured: the architecture's allocation of 0.4 ps as a floor at the"
    echo "# reference input; phase buffers: NOT measured: the allocation of 0.3 ps"
    echo "noise.div = -138"
    echo "noise.buf = 0.3e-12"
}

# ---------------------------------------------------------------- the far ends
# The bands whose tables the drift figures and cases read at the far end(s): the model's own
# choice (`pllmodel bands` on the file with the corner's tables alone: the calibration at N = 14..19
# and the codes that each drift case freezes), measured in Gray order from band 0, one worker a
# temperature. The deck sweeps vctrl up and down in turn, band by band, and a point lags its
# settled value (an upward sweep reads low, a downward one high), so each band must be swept as in
# the corner's table: where a band would fall on the other parity, its Gray predecessor goes first.
# A band that follows a skipped stretch of the order steps more than one band line, and its first
# point reads up to 0.2 % off what the whole order gives.
FAR_BANDS=()
[ -x "$MODEL" ] || die "the loop model $MODEL is not built (run make): no far-end table, no figure"
params_file "$TCI" >"$PARAMS"
"$MODEL" bands "$PARAMS" >"$W/pllmodel_bands.out" 2>"$W/pllmodel_bands.err" ||
    die "pllmodel bands exited non-zero (see $W/pllmodel_bands.err)"
[ "$(grep -c '^bands =' "$W/pllmodel_bands.out")" = 1 ] || die "pllmodel bands printed not one list (see $W/pllmodel_bands.out)"
listed=" $(sed -n 's/^bands =//p' "$W/pllmodel_bands.out") "
for b in $listed; do
    [[ " ${GRAY[*]} " == *" $b "* ]] || die "pllmodel bands named band $b (see $W/pllmodel_bands.out)"
done
for ((i = 0; i < 16; i++)); do
    [[ "$listed" == *" ${GRAY[i]} "* ]] || continue
    [ ${#FAR_BANDS[@]} = 0 ] && [ $i != 0 ] && FAR_BANDS=(0)
    [ $((${#FAR_BANDS[@]} % 2)) = $((i % 2)) ] || FAR_BANDS+=("${GRAY[i - 1]}")
    FAR_BANDS+=("${GRAY[i]}")
done
if [ ${#FAR_BANDS[@]} = 0 ]; then
    echo "bench note: no N locked at $TCI C, so no band is read at the far ends and none is measured there" >&2
else
    echo "bench note: the ring at ${TEMPS[*]:1} C: bands ${FAR_BANDS[*]} (pllmodel bands:$listed)" >&2
    for t in "${TEMPS[@]:1}"; do
        measure_ring "$t" "${FAR_BANDS[@]}" &
        pids+=($!)
    done
    wait_workers
fi
params_file "${TEMPS[@]}" >"$PARAMS"

# ================================================================ the model
MRC=0
"$MODEL" corner "$PARAMS" >"$W/pllmodel.out" 2>"$W/pllmodel.err" || MRC=$?
# copy_figures OUT ERR NAME...: each NAME's one "name = number" line of the model's output OUT, to
# stdout; a name missing or printed twice is a bench error (naming OUT and ERR) and sets missing
missing=0
copy_figures() {
    local out=$1 err=$2 name line
    shift 2
    for name in "$@"; do
        line=$(grep -E "^$name = -?[0-9][0-9.eE+-]*$" "$out" || true)
        if [ -n "$line" ] && [ "$(printf '%s\n' "$line" | wc -l)" = 1 ]; then
            echo "$line"
        else
            echo "bench error: the model printed no single figure $name (see $out, $err)" >&2
            missing=1
        fi
    done
}
copy_figures "$W/pllmodel.out" "$W/pllmodel.err" bw_min_mhz bw_max_mhz pm_min_deg lock_time_us rj_ps \
    drift_pct kvco_drift_pct drift_fail rj_ring_ps rj_tail_ps rj_load_ps rj_vtoi_ps rj_cp_ps rj_r_ps \
    rj_ref_ps rj_div_ps rj_buf_ps
# fractional mode (architecture, "Fractional-N and spread-spectrum mode"; definitions, model.frac_*):
# `pllmodel frac` on the same parameters, every case a cold start under the Verilated logic with
# its own modulator. The parameters need pfd.wide_window_frac, the pfd's fractional window: until
# this bench measures it, pllmodel frac fails on the missing key and so does the bench. The tap
# errors are not measured here either (no taps.err), so pllmodel uses its two stated patterns at
# the specification's spacing limit and names them in its notes. frac_qn_ps, frac_tone_ideal_dbc
# (the modulator's own tones, taps ideal and pump matched) and frac_cpu_s have no rows.
FRC=0
"$MODEL" frac "$PARAMS" >"$W/pllmodel_frac.out" 2>"$W/pllmodel_frac.err" || FRC=$?
copy_figures "$W/pllmodel_frac.out" "$W/pllmodel_frac.err" frac_freq_err_ppm frac_qn_ps frac_tone_ideal_dbc \
    frac_rj_ps frac_spur_dbc frac_lock_fail frac_bw_min_mhz frac_bw_max_mhz frac_pm_min_deg frac_cpu_s
# its notes but the per-case ones (the tap patterns, where each figure is worst) to the log
grep '^note: ' "$W/pllmodel_frac.out" | grep -v '^note: N\.F ' | sed 's/^note: /bench note: /' >&2 || true
[ "$MRC" = 0 ] || die "pllmodel exited $MRC (see $W/pllmodel.err)"
[ "$FRC" = 0 ] || die "pllmodel frac exited $FRC (see $W/pllmodel_frac.err)"
[ "$missing" = 0 ] || exit 1
