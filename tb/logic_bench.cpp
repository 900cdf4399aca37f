// logic_bench: the self-checking bench of the logic (rtl/, pll_ctrl) with its loops closed around
// the event-driven loop model (model/pll_model.hpp), which clocks the Verilated pll_ctrl by its
// reference and pclk edges (architecture, Logic and Start-up and calibration; definitions,
// logic.failures).
//
// Usage: logic-bench FIT... (parameters files fitted at a corner, e.g. model/fits/tt.txt). The
// cold starts (every N 14..19), the lock holds, the reference stops and the missing edges run
// with every fit; the other cases with the first fit (the typical corner), except the edge band
// of design review DR-2, which runs with the fit whose corner is ff. The missing-edge cases, in lock
// and with the loop held open, run with every fit, and so do the fractional cases, which need the
// fit's key pfd.wide_window_frac (the pfd's fractional window). Each case prints one line,
// `case NAME: pass` or `case NAME: FAIL reason`, then the bench prints `failures = N`. A case that
// cannot run (a missing key, an exception) fails.
// Every random draw is seeded (fixed seeds); the model itself is deterministic.
//
// Cases (the finding each shows in brackets):
//   cold_C_nN          cold start at N with fit C: lock within 4 us of reset release, cal_fail
//                      low, the ring at N x fref, N read back, P and S at the pins; no ref_lost,
//                      lol or cal_fail on the way
//   refuse_nN_reset    N = 13 or 20 written during start-up: refused: cal_fail set, lock low,
//                      the loop calibrates and runs at the old N (19) [second review, case 5]
//   refuse_nN_locked   the same written while locked: cal_fail set at once, lock low, the loop
//                      stays closed at N = 19 (no glitch); then N = 17 written: calibrated and
//                      locked, cal_fail low [case 5]
//   unreach_low/high   the ring scaled so that no band reaches the target (N = 19: band 15 at VH
//                      5 % under; N = 14: band 0 at VL 5 % over): cal_fail, presets on (VM),
//                      loop open, never lock [DR-2]
//   ff_n14_edge        the ff fit scaled so that band 0 at VM sits 3.4 % above 3.5 GHz but reaches
//                      it at VL: must lock at N = 14 in band 0 [DR-2]
//   dcount_negative    the ring's tables tilted about VM by -0.5 (a negative Kvco): cal_fail, loop
//                      open, dcount read as 0 [DR-1]
//   dcount_flat        tilted by 0 (no tuning, dcount about 0): cal_fail, loop open [DR-1]
//   trim_clip_high     band 8 scaled onto the target at VM, tables tilted by 0.3 (dcount about a
//                      third): the target is reached but the code exceeds 63: cal_fail, loop open
//   trim_clip_low      the same tilted by 2.5: code under 20: cal_fail, loop open
//   hold_C_nN          locked at N = 14 and 19 with fit C, the pclk-to-reference phase swept over a pclk
//                      period in 24 steps with 10 ps rms of seeded jitter: lock stays, no LOL
//                      [DR-3, second review case 2]
//   ref_stop_C_nN      N = 14 and 19, fit C: the reference stops for 1 us in lock: lock low and en_pump
//                      low (and pre VM, rstb_div low, lol high) within 3 reference periods of the
//                      first missing edge, held through the outage; relock within 4 us of its
//                      return [DR-9, R-15]
//   miss_one_C_nN      N = 14 and 19, fit C, in lock: one reference edge missing (the reference
//                      stopped over one period), 24 times with the pclk-to-reference phase swept
//                      over a pclk period and 10 ps rms of seeded jitter: no ref_lost, the loop
//                      never opened and did not recalibrate (band, code and dcount unchanged,
//                      cal_fail low), lock back high within 2 us of the missing edge. Lock may fall:
//                      the PFD pairs the edges after the gap a cycle apart (a cycle slip) and the
//                      lock detector declares LOL, as it must (doc/notes/logic-missing-edge-lol.md)
//
//   miss_two_C_nN      the same with two edges missing, at 12 phases of the sweep: ref_lost rises
//                      (with lock and en_pump low; it may rise after the returned edge, before the
//                      pclk domain has seen it), and the loop relocks within 4 us of the return
//                      with ref_lost cleared, each time
//   miss_one_open_C_nN the loop held open by a calibration that ends in cal_fail (the target out of
//                      reach, as unreach_low at N = 19 and unreach_high at N = 14), the ring scaled
//                      so that the band held at the VM preset runs at exactly 16 (N = 19) or 18
//                      (N = 14) x fref: pclk (ring / 4) makes exactly 4 or 4.5 cycles a reference
//                      period and one missing edge lasts exactly 8 or 9, the coincidence of design
//                      review R-28. One edge missing, 96 times with the phase swept over a pclk
//                      period in steps of about the jitter's rms and 10 ps rms of seeded jitter, so
//                      that some steps fall on a coincidence: no ref_lost, the loop stays as it
//                      was held (en low, presets at VM, cal_fail, band unchanged)
//   miss_two_open_C_nN the same held state, two edges missing at 12 phases: ref_lost rises each
//                      time, and the sequencer restarts and ends in cal_fail again with ref_lost
//                      cleared within 4 us of the return
//   rewrite_locked     locked at N = 17, N = 17 written again: lock stays high for 5 us, the loop
//                      never opens, band, code and the register N unchanged
//   rewrite_unlocked   N = 19 (the value held since reset) written again during calibration, 1 us
//                      after reset release: not locked, so the write recalibrates: the band search
//                      starts again and the loop locks within 4 us of the write
//   rewrite_refused    locked at N = 19, N = 13 written (refused, cal_fail), then N = 19 (the
//                      value held) written: with cal_fail set it recalibrates, and the loop locks
//                      at 19 with cal_fail low [R-29, second review case 5]
//   status_sync        the status register (0x1) against the pins through a reference stop: it
//                      shows ref_lost, lol and lock as the reference domain has them (through the
//                      synchroniser), never ahead of that domain, and agrees with the pins in lock
//   late_bias          bias_ok 1 us late: nothing moves before it; the search starts after it and
//                      the loop locks within 4 us of it [DR-11]
//   recount_off        N = 14 or 19 (the one whose clean band lies farther from band 8), the ring
//                      at 0.6 x or 1/0.6 x during the first search step (a ring not ready) so
//                      that step reads band 8 on the wrong side of the target: the recount lands
//                      more than one band off, the search runs again and ends in the band of a
//                      clean start, and the loop locks within 4 us [DR-11]
//   bfast_release      bfast high through the band search, low at least 16 cycles before the
//                      first Kvco preset and through both Kvco counts
//   frac_hold_C_X      fractional mode at N.F = X (14.01, 15.99, 16.01, 18.999), fit C, a cold
//                      start with N, then F written (0x0, 0x5..0x7): lock within 4 us of the loop
//                      closing, then no drop and no LOL over 100 us, cal_fail low and the loop
//                      closed throughout; the mean ring frequency over 4096 fb cycles from 4 us
//                      after the closing within 1 ppm of N.F x fref; N, F, frac_en and the pfd's
//                      fractional window as written [F-1, F-2, F-10]
//   frac_lsb_C         the same at 14 + 2^-24
//   frac_top_C         the same at 18 + 1 - 2^-24
//   frac_n14_C/n19_C   the same at 14.0 and 19.0 exactly (F = 0, frac_en written)
//   frac_ring_off_C    locked at 16.01, the ring 3 % fast for 2 us: lock falls and lol rises [F-10]
//   frac_new_f_C       locked at 16.01, F of 16.99 written: the band search runs again, lock within
//                      4 us of the write, then the mean frequency at 16.99 as in frac_hold
//   frac_rewrite_f_C   locked at 16.01, the F held written again: lock stays high 5 us, the loop
//                      never opens, band, code and dcount unchanged
//   frac_ref_stop_C    locked at 15.99, the reference stopped as in ref_stop, relock within 4 us of
//                      its return, then the mean frequency at 15.99 [DR-9, R-15]
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "frac.hpp"
#include "pll_model.hpp"
#include "ring.hpp"

namespace {

constexpr double kRelease = 20e-9;    // rst_n low from 0 to here
constexpr double kLockBudget = 4e-6;  // lock within 4 us (specification, lock time; DR-9)
constexpr double kMissRelock = 2e-6;  // one missing edge in lock: lock back within 2 us of it
constexpr int kPreVM = 2, kPreVL = 1, kPreVH = 3, kPreRel = 0;
constexpr int kNReset = 19;

int g_failures = 0;

void verdict(const std::string& name, const std::string& why, const std::string& info = "") {
    if (why.empty()) {
        std::printf("case %s: pass%s\n", name.c_str(), info.empty() ? "" : (" (" + info + ")").c_str());
    } else {
        ++g_failures;
        std::printf("case %s: FAIL %s\n", name.c_str(), why.c_str());
    }
    std::fflush(stdout);
}

// Runs one case; an exception is a failure with its message.
void run_case(const std::string& name, const std::function<std::string(std::string&)>& body) {
    std::string why, info;
    try {
        why = body(info);
    } catch (const std::exception& e) {
        why = std::string("could not run: ") + e.what();
    }
    verdict(name, why, info);
}

std::string fmt(const char* f, double a) {
    char b[128];
    std::snprintf(b, sizeof b, f, a);
    return b;
}

// One sample of the pins at a reference edge.
struct Sample {
    double t;
    pll::Pins pins;
    bool bias_ok;
};

// Records the pins at every reference rising edge.
struct Recorder {
    std::vector<Sample> s;
    void attach(pll::Loop& loop) {
        loop.on_ref_edge([this](const pll::Loop& l) { s.push_back({l.time(), l.pins(), l.bias_ok()}); });
    }
};

double tref(const pll::Params& p) { return 1.0 / p.get("fref"); }

// The state of the loop, for a failure message.
std::string state(const pll::Loop& l) {
    auto q = l.pins();
    std::ostringstream o;
    o << "at " << l.time() * 1e6 << " us: band " << q.band << " code " << q.code << " pre " << q.pre
      << " en " << q.en_pump << " lock " << q.lock << " lol " << q.lol << " cal_fail " << q.cal_fail
      << " ref_lost " << q.ref_lost << " vctrl " << l.vctrl() << " V, ring " << l.ring_freq() / 1e9
      << " GHz";
    return o.str();
}

// Checks that the loop runs locked at N: ring at N x fref, the divider at N, P and S at the pins,
// N read back, cal_fail low. Returns a reason, or "" when all hold.
std::string check_running(const pll::Loop& l, int n) {
    auto q = l.pins();
    double fref = l.params().get("fref");
    double ferr = l.ring_freq() / (n * fref) - 1;
    if (std::fabs(ferr) > 0.005) return "ring off N x fref by " + fmt("%.2f %%", ferr * 100) + ", " + state(l);
    if (l.n() != n) return "divider at N " + std::to_string(l.n()) + ", " + state(l);
    if (q.p != (n >> 2) || q.s != (n & 3)) return "P, S pins " + std::to_string(q.p) + ", " + std::to_string(q.s);
    if (l.read_reg(0) != n) return "register N reads " + std::to_string(l.read_reg(0));
    if (q.cal_fail) return "cal_fail set, " + state(l);
    if (!q.en_pump || q.pre != kPreRel) return "loop not closed, " + state(l);
    return "";
}

// A cold start at n: reset released at kRelease, N written 0.1 us later unless it is the reset
// value; runs until lock or the budget. Returns the lock time from the release (< 0: none).
double cold_start(pll::Loop& loop, int n, double budget = kLockBudget) {
    loop.release_reset(kRelease);
    if (n != kNReset) loop.write_reg(kRelease + 0.1e-6, 0x0, n);
    loop.run_until(kRelease + budget, [](const pll::Loop& l) { return l.pins().lock; });
    return loop.pins().lock ? loop.lock_time() : -1;
}

// Ring frequency of band at vctrl = frac x VDD and the fit's temperature.
double ring_at(const pll::Params& p, int band, double frac) {
    pll::Ring r(p);
    return r.f(frac * p.get("vdd"), band, p.get("temp"));
}

// ------------------------------------------------------------------------------------- cases

std::string case_cold(const pll::Params& p, int n, std::string& info) {
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    double tl = cold_start(loop, n);
    if (tl < 0) return "no lock within 4 us, " + state(loop);
    if (tl > kLockBudget) return "lock after " + fmt("%.3f us", tl * 1e6);
    loop.run_until(loop.time() + 1e-6);  // and it holds
    auto q = loop.pins();
    if (!q.lock || q.lol) return "lock not held 1 us after it rose, " + state(loop);
    for (const auto& s : rec.s)  // no false alarm on the way
        if (s.pins.ref_lost || s.pins.lol || s.pins.cal_fail)
            return "ref_lost, lol or cal_fail high at " + fmt("%.3f us", s.t * 1e6);
    std::string r = check_running(loop, n);
    if (!r.empty()) return r;
    info = "lock " + fmt("%.2f us", tl * 1e6) + ", band " + std::to_string(q.band) + ", code " +
           std::to_string(q.code) + ", dcount " + std::to_string(loop.read_reg(4));
    return "";
}

std::string case_refuse_reset(const pll::Params& p, int bad, std::string& info) {
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    loop.release_reset(kRelease);
    double tw = kRelease + 0.1e-6;
    loop.write_reg(tw, 0x0, bad);
    loop.run_until(kRelease + 6e-6);
    double T = tref(p);
    for (const auto& s : rec.s) {
        if (s.t < tw + 2 * T) continue;
        if (s.pins.lock) return "lock high at " + fmt("%.3f us", s.t * 1e6) + " after the refused N";
        if (!s.pins.cal_fail) return "cal_fail low at " + fmt("%.3f us", s.t * 1e6) + " after the refused N";
    }
    if (loop.read_reg(0) != kNReset) return "register N reads " + std::to_string(loop.read_reg(0));
    if (!(loop.read_reg(1) & 0x4)) return "status does not show cal_fail";
    // the loop keeps running at the old N: calibrated, closed and at N x fref (lock held low)
    auto q = loop.pins();
    if (!q.en_pump || q.pre != kPreRel) return "loop not closed at the old N, " + state(loop);
    double ferr = loop.ring_freq() / (kNReset * p.get("fref")) - 1;
    if (std::fabs(ferr) > 0.005 || loop.n() != kNReset)
        return "loop not at the old N: " + state(loop);
    info = "cal_fail from the write on, lock low, running at N 19";
    return "";
}

std::string case_refuse_locked(const pll::Params& p, int bad, std::string& info) {
    pll::Loop loop(p);
    double tl = cold_start(loop, kNReset);
    if (tl < 0) return "no first lock at N 19, " + state(loop);
    loop.run_until(loop.time() + 0.5e-6);
    Recorder rec;
    rec.attach(loop);
    double tw = loop.time() + 0.01e-6, T = tref(p);
    loop.write_reg(tw, 0x0, bad);
    loop.run_until(tw + 2e-6);
    for (const auto& s : rec.s) {
        if (s.t < tw) continue;
        // the loop keeps running: no glitch to the lanes
        if (!s.pins.en_pump || s.pins.pre != kPreRel || s.pins.p != (kNReset >> 2) || s.pins.s != (kNReset & 3))
            return "the loop was disturbed at " + fmt("%.3f us", s.t * 1e6);
        if (s.t < tw + 3 * T) continue;
        if (s.pins.lock) return "lock high at " + fmt("%.3f us", s.t * 1e6) + " after the refused N";
        if (!s.pins.cal_fail) return "cal_fail low at " + fmt("%.3f us", s.t * 1e6) + " after the refused N";
    }
    if (loop.read_reg(0) != kNReset) return "register N reads " + std::to_string(loop.read_reg(0));
    double ferr = loop.ring_freq() / (kNReset * p.get("fref")) - 1;
    if (std::fabs(ferr) > 0.005 || loop.n() != kNReset) return "loop left N 19: " + state(loop);
    // a valid N clears it once calibrated
    double tv = loop.time() + 0.01e-6;
    loop.write_reg(tv, 0x0, 17);
    loop.run_until(tv + kLockBudget, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no lock within 4 us of writing N 17 after the refused N, " + state(loop);
    double t17 = loop.time() - tv;
    loop.run_until(loop.time() + 0.5e-6);
    std::string r = check_running(loop, 17);
    if (!r.empty()) return "after N 17: " + r;
    info = "cal_fail and lock low at N 19 with the loop closed; N 17 locked " + fmt("%.2f us", t17 * 1e6) +
           " after its write";
    return "";
}

// A calibration that must fail: cal_fail, presets on at VM, loop open, never lock, no false
// ref_lost on the way.
std::string expect_cal_fail(pll::Loop& loop, int n, Recorder& rec, double t_end = kRelease + 6e-6) {
    loop.release_reset(kRelease);
    if (n != kNReset) loop.write_reg(kRelease + 0.1e-6, 0x0, n);
    loop.run_until(t_end);
    for (const auto& s : rec.s) {
        if (s.pins.lock) return "lock high at " + fmt("%.3f us", s.t * 1e6);
        if (s.pins.ref_lost) return "ref_lost high at " + fmt("%.3f us", s.t * 1e6) + " (the reference runs)";
    }
    auto q = loop.pins();
    if (!q.cal_fail) return "no cal_fail, " + state(loop);
    if (q.en_pump) return "loop closed (en_pump high), " + state(loop);
    if (q.pre != kPreVM) return "presets not at VM, " + state(loop);
    if (!(loop.read_reg(1) & 0x4)) return "status does not show cal_fail";
    return "";
}

std::string case_unreach(pll::Params p, bool low, std::string& info) {
    double fref = p.get("fref");
    int n;
    double k;
    if (low) {  // band 15 at VH 5 % under 19 fref
        n = 19;
        k = 0.95 * n * fref / ring_at(p, 15, 0.70);
    } else {    // band 0 at VL 5 % over 14 fref
        n = 14;
        k = 1.05 * n * fref / ring_at(p, 0, 0.30);
    }
    p.scale("ring.f.", k);
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    std::string r = expect_cal_fail(loop, n, rec);
    if (!r.empty()) return r;
    info = "ring tables x " + fmt("%.3f", k) + ", N " + std::to_string(n) + ", band " +
           std::to_string(loop.pins().band);
    return "";
}

std::string case_ff_edge(pll::Params p, std::string& info) {
    double fref = p.get("fref");
    double k = 1.034 * 14 * fref / ring_at(p, 0, 0.50);
    p.scale("ring.f.", k);
    double fvl = ring_at(p, 0, 0.30);
    if (fvl >= 14 * fref) return "could not set the case up: band 0 at VL " + fmt("%.3f GHz", fvl / 1e9);
    pll::Loop loop(p);
    double tl = cold_start(loop, 14);
    if (tl < 0) return "no lock within 4 us, " + state(loop);
    loop.run_until(loop.time() + 1e-6);
    if (loop.pins().band != 0) return "locked in band " + std::to_string(loop.pins().band) + ", not 0";
    std::string r = check_running(loop, 14);
    if (!r.empty()) return r;
    info = "ring tables x " + fmt("%.3f", k) + ", lock " + fmt("%.2f us", tl * 1e6) + ", vctrl " +
           fmt("%.3f V", loop.vctrl());
    return "";
}

std::string case_tilt(pll::Params p, double tilt, int n, bool centre, const std::string& expect,
                      std::string& info) {
    double k = 1;
    if (centre) {  // band 8 exactly on the target at VM, so that the target is always reached
        k = n * p.get("fref") / ring_at(p, 8, 0.50);
        p.scale("ring.f.", k);
    }
    p.tilt_ring(tilt);
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    std::string r = expect_cal_fail(loop, n, rec);
    if (!r.empty()) return r;
    int dc = loop.read_reg(4), code = loop.read_reg(3);
    if (expect == "dcount0" && dc != 0) return "dcount reads " + std::to_string(dc) + ", not 0";
    if (expect == "clip_high" && code != 63) return "code reads " + std::to_string(code) + ", not clipped at 63";
    if (expect == "clip_low" && code != 20) return "code reads " + std::to_string(code) + ", not clipped at 20";
    info = "tilt " + fmt("%.2f", tilt) + (centre ? ", tables x " + fmt("%.3f", k) : "") + ", dcount " +
           std::to_string(dc) + ", code " + std::to_string(code);
    return "";
}

// A cold start at N that locks, then runs on for `settle` s: "" or the reason it did not lock.
std::string settle_locked(pll::Loop& loop, int n, double settle) {
    if (cold_start(loop, n) < 0) return "no lock within 4 us, " + state(loop);
    loop.run_until(loop.time() + settle);
    return "";
}

std::string case_hold(const pll::Params& p, int n, std::string& info) {
    pll::Loop loop(p);
    std::string r0 = settle_locked(loop, n, 0.5e-6);
    if (!r0.empty()) return r0;
    Recorder rec;
    rec.attach(loop);
    const int steps = 24;
    const double T = tref(p), tpclk = T / (n >> 2), step_time = 0.25e-6, sigma = 10e-12;
    for (int k = 0; k < steps; ++k) {
        loop.pclk_jitter(tpclk * k / steps, sigma, 1000 + static_cast<std::uint64_t>(k));
        loop.run_until(loop.time() + step_time);
    }
    for (const auto& s : rec.s) {
        if (s.pins.lol) return "LOL at " + fmt("%.3f us", s.t * 1e6);
        if (!s.pins.lock) return "lock low at " + fmt("%.3f us", s.t * 1e6);
    }
    std::string r = check_running(loop, n);
    if (!r.empty()) return r;
    info = fmt("%.0f ref edges, ", static_cast<double>(rec.s.size())) + "phase 0 to " +
           fmt("%.0f ps", tpclk * (steps - 1) / steps * 1e12) + " of a pclk period";
    return "";
}

// The reference stopped for 1 us from about 10 reference periods on, in lock: lock and en_pump
// low (with pre VM, rstb_div low, lol and ref_lost high) within 3 reference periods of the first
// missing edge, held through the outage, and lock again within 4 us of the return. Returns a
// reason, or "" with the periods to the forced state and the relock time in *periods and *relock.
std::string ref_outage(pll::Loop& loop, const Recorder& rec, double* periods, double* relock) {
    const double T = tref(loop.params());
    const double t0 = loop.time() + 10.37 * T, t1 = t0 + 1e-6;
    loop.stop_ref(t0, t1);
    loop.run_until(t0);
    if (rec.s.empty()) return "no reference edge recorded";
    double t_last = rec.s.back().t;
    double t_miss = t_last + T;
    double t_dead = t_miss + 3 * T;  // lock and en low by here
    // step finely through the first periods of the outage
    double t_low = -1;
    for (double t = t0; t < t0 + 8 * T; t += 0.05e-9) {
        loop.run_until(t);
        auto q = loop.pins();
        if (!q.lock && !q.en_pump) {
            t_low = t;
            if (q.pre != kPreVM || q.rstb_div || !q.lol || !q.ref_lost) return "lock and en low but not all forced, " + state(loop);
            break;
        }
    }
    if (t_low < 0 || t_low > t_dead)
        return "lock and en_pump not low within 3 reference periods of the first missing edge (" +
               (t_low < 0 ? std::string("never in 8 periods") : fmt("%.2f periods", (t_low - t_miss) / T)) + ")";
    // held through the outage
    for (double t = t_low; t < t1; t += 10e-9) {
        loop.run_until(t);
        auto q = loop.pins();
        if (q.lock || q.en_pump || !q.ref_lost) return "not held through the outage, " + state(loop);
    }
    // relock after the return
    loop.run_until(t1);
    double t_ret = -1;
    size_t k0 = rec.s.size();
    loop.run_until(t1 + 2 * T);
    if (rec.s.size() > k0) t_ret = rec.s[k0].t;
    if (t_ret < 0) return "the reference did not return";
    loop.run_until(t_ret + kLockBudget, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no relock within 4 us of the return, " + state(loop);
    *periods = (t_low - t_miss) / T;
    *relock = loop.time() - t_ret;
    return "";
}

std::string case_ref_stop(const pll::Params& p, int n, std::string& info) {
    pll::Loop loop(p);
    std::string r0 = settle_locked(loop, n, 1e-6);
    if (!r0.empty()) return r0;
    Recorder rec;
    rec.attach(loop);
    double periods = 0, trl = 0;
    std::string r = ref_outage(loop, rec, &periods, &trl);
    if (!r.empty()) return r;
    loop.run_until(loop.time() + 0.5e-6);
    r = check_running(loop, n);
    if (!r.empty()) return "after the relock: " + r;
    if (loop.pins().ref_lost) return "ref_lost still set after the relock";
    info = "lock and en low " + fmt("%.2f", periods) + " periods after the first missing edge, relock " +
           fmt("%.2f us", trl * 1e6) + " after the return";
    return "";
}

// Drops the second reference rising edge after now (missing = 1) or it and the one after
// (missing = 2): the reference is stopped from half a period before the first of them for
// `missing` periods. Returns the time of the first missing edge.
double drop_edges(pll::Loop& loop, const Recorder& rec, int missing) {
    const double T = tref(loop.params());
    const double t_miss = rec.s.back().t + 2 * T, t0 = t_miss - 0.5 * T;
    loop.stop_ref(t0, t0 + missing * T);
    return t_miss;
}

// One missing reference edge in lock, 24 times, the pclk phase swept over a pclk period with
// seeded jitter as in case_hold: never ref_lost, the loop never opened, no recalibration (band,
// code and dcount unchanged, cal_fail low), and lock back high within kMissRelock of the missing
// edge and held until the next step. Lock falling is expected: the PFD holds dn over the missing
// period, pairs the feedback edges with the reference edges after their own (a cycle slip), and
// the lock detector declares LOL on the excursion, as its rule says it must
// (doc/notes/logic-missing-edge-lol.md). Every step is judged (a step starts locked or the case
// cannot judge it), and the reason names how many steps broke each check.
std::string case_miss_one(const pll::Params& p, int n, std::string& info) {
    pll::Loop loop(p);
    std::string r0 = settle_locked(loop, n, 0.5e-6);
    if (!r0.empty()) return r0;
    const auto q0 = loop.pins();
    const int dc0 = loop.read_reg(4);
    Recorder rec;
    rec.attach(loop);
    const int steps = 24;
    const double T = tref(p), tpclk = T / (n >> 2), sigma = 10e-12;
    const double settle = 0.1e-6;  // a step: the new phase, then the gap, its wake and the relock
    int n_lost = 0, n_open = 0, n_recal = 0, n_late = 0, n_again = 0, n_fell = 0, n_gaps = 0;
    double back_max = 0;  // latest return of lock after a missing edge
    for (int k = 0; k < steps; ++k) {
        loop.pclk_jitter(tpclk * k / steps, sigma, 3000 + static_cast<std::uint64_t>(k));
        loop.run_until(loop.time() + settle);
        if (!loop.pins().lock)
            return "step " + std::to_string(k) + " did not start locked, " + state(loop);
        const size_t i0 = rec.s.size();
        const double t_miss = drop_edges(loop, rec, 1);
        // finely through the gap: ref_lost (sticky until the reference domain acknowledges
        // it) and the forced pins show at any instant
        bool lost = false, open = false, fell = false;
        for (double t = t_miss - 0.5 * T; t < t_miss + 3 * T; t += 0.05e-9) {
            loop.run_until(t);
            auto q = loop.pins();
            lost = lost || q.ref_lost;
            open = open || !q.en_pump || q.pre != kPreRel || !q.rstb_div;
            fell = fell || !q.lock || q.lol;
        }
        // lock may fall (the cycle slip's LOL): then it must be back within the bound
        loop.run_until(t_miss + kMissRelock, [&](const pll::Loop& l) {
            fell = fell || !l.pins().lock || l.pins().lol;
            return fell && l.pins().lock && !l.pins().lol;
        });
        const bool back = loop.pins().lock && !loop.pins().lol;
        const double t_back = loop.time();
        loop.run_until(loop.time() + settle);  // and it holds
        bool recal = false, again = false;
        for (size_t i = i0; i < rec.s.size(); ++i) {
            const auto& s = rec.s[i];
            lost = lost || s.pins.ref_lost;
            open = open || !s.pins.en_pump || s.pins.pre != kPreRel || !s.pins.rstb_div;
            recal = recal || s.pins.band != q0.band || s.pins.code != q0.code || s.pins.cal_fail;
            if (s.t > t_back && (!s.pins.lock || s.pins.lol)) again = true;
            if (i > i0) {
                const double g = (s.t - rec.s[i - 1].t) / T;
                if (g > 1.5 && g < 2.5) ++n_gaps;
                else if (g >= 2.5) return "step " + std::to_string(k) + ": a gap of " + fmt("%.2f", g) + " periods (the case drops one edge)";
            }
        }
        n_lost += lost;
        n_open += open;
        n_recal += recal || loop.read_reg(4) != dc0;
        n_fell += fell;
        n_late += !back;
        n_again += back && again;
        if (fell && back) back_max = std::max(back_max, t_back - t_miss);
    }
    if (n_gaps != steps) return "the case set up " + std::to_string(n_gaps) + " missing edges, not " + std::to_string(steps);
    std::string why;
    auto add = [&](const std::string& w) { why += (why.empty() ? "" : "; ") + w; };
    const std::string of = " of " + std::to_string(steps) + " missing edges";
    if (n_lost) add("ref_lost after " + std::to_string(n_lost) + of);
    if (n_open) add("the loop opened after " + std::to_string(n_open) + of);
    if (n_recal) add("band, code or dcount changed or cal_fail set after " + std::to_string(n_recal) + of + " (a recalibration)");
    if (n_late) add("lock not back within " + fmt("%.1f us", kMissRelock * 1e6) + " after " + std::to_string(n_late) + of);
    if (n_again) add("lock fell again after its return after " + std::to_string(n_again) + of);
    if (!why.empty()) return why;
    std::string r = check_running(loop, n);
    if (!r.empty()) return r;
    info = std::to_string(steps) + " single missing edges, phase 0 to " +
           fmt("%.0f ps", tpclk * (steps - 1) / steps * 1e12) + " of a pclk period: no ref_lost; lock fell after " +
           std::to_string(n_fell) + " (expected), back at most " + fmt("%.2f us", back_max * 1e6) +
           " after the missing edge, band " + std::to_string(q0.band) + " and code " + std::to_string(q0.code) +
           " unchanged";
    return "";
}

// Two missing reference edges in lock, at 12 phases of the same sweep: each time ref_lost rises
// (with lock and en_pump low) and the loop relocks within 4 us of the return with ref_lost
// cleared. Every phase is judged; the reason names the phases that broke a check.
std::string case_miss_two(const pll::Params& p, int n, std::string& info) {
    pll::Loop loop(p);
    std::string r0 = settle_locked(loop, n, 0.5e-6);
    if (!r0.empty()) return r0;
    Recorder rec;
    rec.attach(loop);
    const int phases = 12;
    const double T = tref(p), tpclk = T / (n >> 2), sigma = 10e-12;
    double worst_trip = 0, worst_relock = 0;
    std::string no_trip, bad;
    for (int k = 0; k < phases; ++k) {
        const double offset = tpclk * k / phases;
        loop.pclk_jitter(offset, sigma, 4000 + static_cast<std::uint64_t>(k));
        loop.run_until(loop.time() + 0.1e-6);
        const std::string step = "phase " + std::to_string(k) + " (" + fmt("%.0f ps", offset * 1e12) + ")";
        if (!loop.pins().lock) return step + " did not start locked, " + state(loop);
        const double t_miss = drop_edges(loop, rec, 2), t_ret = t_miss + 2 * T;
        // the returned edge reaches the pclk domain through its synchroniser (up to about three
        // pclk cycles of the slowed ring, under a period): ref_lost rises by then or not at all
        double t_trip = -1;
        for (double t = t_miss - 0.5 * T; t < t_ret + 2 * T; t += 0.05e-9) {
            loop.run_until(t);
            auto q = loop.pins();
            if (q.ref_lost) {
                if (q.lock || q.en_pump || !q.lol) bad += "; " + step + ": ref_lost without lock and en low";
                t_trip = t;
                break;
            }
        }
        if (t_trip < 0) no_trip += (no_trip.empty() ? "" : ", ") + step;
        else worst_trip = std::max(worst_trip, (t_trip - t_miss) / T);
        // relock (through the restart after ref_lost, or through the lock detector without it)
        bool fell = t_trip >= 0;
        loop.run_until(t_ret + kLockBudget, [&](const pll::Loop& l) {
            fell = fell || !l.pins().lock;
            return fell && l.pins().lock;
        });
        if (!loop.pins().lock) return step + ": no relock within 4 us of the return, " + state(loop);
        worst_relock = std::max(worst_relock, loop.time() - t_ret);
        loop.run_until(loop.time() + 0.3e-6);
        if (loop.pins().ref_lost) return step + ": ref_lost still set after the relock";
        std::string r = check_running(loop, n);
        if (!r.empty()) return step + ": after the relock: " + r;
    }
    std::string why;
    if (!no_trip.empty()) why = "no ref_lost at " + no_trip + " of " + std::to_string(phases) + " phases";
    if (!bad.empty()) why += (why.empty() ? bad.substr(2) : bad);
    if (!why.empty()) return why;
    info = std::to_string(phases) + " double gaps: ref_lost at most " + fmt("%.2f", worst_trip) +
           " periods after the first missing edge, relock at most " + fmt("%.2f us", worst_relock * 1e6) +
           " after the return";
    return "";
}

// The fit for the open-loop cases: the ring's tables scaled so that the target N x fref is out of
// reach (N = 19: above band 15 at VH; N = 14: below band 0 at VL) and the band the failed
// calibration holds at the VM preset (15 or 0) runs at exactly M x fref, M = 16 (N = 19) or 18
// (N = 14): pclk (ring / 4, the divider held in reset) makes M / 4 cycles a reference period and
// one missing edge exactly M / 2. Returns a reason the case cannot be set up, or "".
std::string open_fit(pll::Params& p, int n, int& band, double& fring) {
    const double fref = p.get("fref");
    band = n == 19 ? 15 : 0;
    const int m = n == 19 ? 16 : 18;
    fring = m * fref;
    p.scale("ring.f.", fring / ring_at(p, band, 0.50));
    if (n == 19 && ring_at(p, 15, 0.70) > 0.99 * n * fref)
        return "band 15 at VH reaches " + fmt("%.3f", ring_at(p, 15, 0.70) / fref) + " x fref";
    if (n == 14 && ring_at(p, 0, 0.30) < 1.01 * n * fref)
        return "band 0 at VL reaches " + fmt("%.3f", ring_at(p, 0, 0.30) / fref) + " x fref";
    return "";
}

// The held open state: the calibration failed, the loop open with the presets at VM, no ref_lost.
std::string check_held(const pll::Loop& l, int band) {
    auto q = l.pins();
    if (!q.cal_fail || q.en_pump || q.pre != kPreVM || q.band != band || q.ref_lost || q.lock)
        return "the loop not as held (cal_fail, en low, VM, band " + std::to_string(band) + "), " + state(l);
    return "";
}

// The open-loop cases' start: the fit of open_fit, then a cold start at N to the held state (the
// failed calibration, loop open, presets at VM), with the reference edges recorded. Returns a
// reason the case cannot be set up, or "".
struct HeldOpen {
    int band = 0;
    double fring = 0;
    std::unique_ptr<pll::Loop> loop;
    Recorder rec;
};
std::string hold_open(pll::Params& p, int n, HeldOpen& h) {
    std::string r = open_fit(p, n, h.band, h.fring);
    if (!r.empty()) return r;
    h.loop = std::make_unique<pll::Loop>(p);
    h.rec.attach(*h.loop);
    r = expect_cal_fail(*h.loop, n, h.rec);
    if (!r.empty()) return r;
    return check_held(*h.loop, h.band);
}

// One missing reference edge with the loop held open, 96 times, the pclk phase swept over a pclk
// period in steps of about the jitter's rms (10 ps, seeded as in case_miss_one), so that some
// steps fall on the coincidence of a reference edge with a pclk edge: never ref_lost, the held
// state unchanged. A step that trips is counted, and the case waits for the restart to end in
// cal_fail again before the next step.
std::string case_miss_one_open(pll::Params p, int n, std::string& info) {
    HeldOpen h;
    std::string r = hold_open(p, n, h);
    if (!r.empty()) return "could not set the case up: " + r;
    pll::Loop& loop = *h.loop;
    Recorder& rec = h.rec;
    const int band = h.band;
    const double fring = h.fring;
    const double ferr = loop.ring_freq() / fring - 1;
    if (std::fabs(ferr) > 1e-3) return "could not set the case up: the held ring off its target by " + fmt("%.3f %%", ferr * 100);
    const int steps = 96;
    const double T = tref(p), tpclk = 4 / fring, sigma = 10e-12;
    const double settle = 0.1e-6, after = 0.2e-6;
    int n_moved = 0, n_gaps = 0;
    std::string lost_at;  // the steps that tripped
    for (int k = 0; k < steps; ++k) {
        loop.pclk_jitter(tpclk * k / steps, sigma, 5000 + static_cast<std::uint64_t>(k));
        loop.run_until(loop.time() + settle);
        r = check_held(loop, band);
        if (!r.empty()) return "step " + std::to_string(k) + " did not start as held: " + r;
        const size_t i0 = rec.s.size();
        const double t_miss = drop_edges(loop, rec, 1);
        bool lost = false, moved = false;
        for (double t = t_miss - 0.5 * T; t < t_miss + 3 * T; t += 0.05e-9) {
            loop.run_until(t);
            lost = lost || loop.pins().ref_lost;
        }
        loop.run_until(t_miss + after);
        for (size_t i = i0; i < rec.s.size(); ++i) {
            const auto& s = rec.s[i];
            lost = lost || s.pins.ref_lost;
            moved = moved || !s.pins.cal_fail || s.pins.en_pump || s.pins.pre != kPreVM || s.pins.band != band;
            if (i > i0) {
                const double g = (s.t - rec.s[i - 1].t) / T;
                if (g > 1.5 && g < 2.5) ++n_gaps;
                else if (g >= 2.5) return "step " + std::to_string(k) + ": a gap of " + fmt("%.2f", g) + " periods (the case drops one edge)";
            }
        }
        if (lost) {
            lost_at += (lost_at.empty() ? "" : ", ") + std::to_string(k);
            // the restart after the trip: back to the held state before the next step
            bool restarted = false;
            loop.run_until(loop.time() + kLockBudget, [&](const pll::Loop& l) {
                restarted = restarted || !l.pins().cal_fail;
                return restarted && l.pins().cal_fail && !l.pins().ref_lost;
            });
        } else if (moved) {
            ++n_moved;
        }
    }
    if (n_gaps != steps) return "the case set up " + std::to_string(n_gaps) + " missing edges, not " + std::to_string(steps);
    std::string why;
    auto add = [&](const std::string& w) { why += (why.empty() ? "" : "; ") + w; };
    if (!lost_at.empty()) add("ref_lost at steps " + lost_at + " of " + std::to_string(steps));
    if (n_moved) add("the held state changed without ref_lost at " + std::to_string(n_moved) + " of " + std::to_string(steps) + " steps");
    if (!why.empty()) return why;
    info = std::to_string(steps) + " single missing edges with the loop open (band " + std::to_string(band) + " at VM, " +
           fmt("%.0f", fring / p.get("fref")) + " x fref: " + fmt("%.1f", 2 * fring / 4 / p.get("fref")) +
           " pclk cycles a missing edge), phase 0 to " + fmt("%.0f ps", tpclk * (steps - 1) / steps * 1e12) +
           " of a pclk period";
    return "";
}

// Two missing reference edges with the loop held open, at 12 phases of the same sweep: each time
// ref_lost rises, the sequencer restarts once it has been acknowledged and ends in cal_fail again
// with ref_lost cleared within 4 us of the return.
std::string case_miss_two_open(pll::Params p, int n, std::string& info) {
    HeldOpen h;
    std::string r = hold_open(p, n, h);
    if (!r.empty()) return "could not set the case up: " + r;
    pll::Loop& loop = *h.loop;
    Recorder& rec = h.rec;
    const int band = h.band;
    const double fring = h.fring;
    const int phases = 12;
    const double T = tref(p), tpclk = 4 / fring, sigma = 10e-12;
    double worst_trip = 0, worst_back = 0;
    std::string no_trip;
    for (int k = 0; k < phases; ++k) {
        const double offset = tpclk * k / phases;
        loop.pclk_jitter(offset, sigma, 6000 + static_cast<std::uint64_t>(k));
        loop.run_until(loop.time() + 0.1e-6);
        const std::string step = "phase " + std::to_string(k) + " (" + fmt("%.0f ps", offset * 1e12) + ")";
        r = check_held(loop, band);
        if (!r.empty()) return step + ": " + r;
        const double t_miss = drop_edges(loop, rec, 2), t_ret = t_miss + 2 * T;
        double t_trip = -1;
        for (double t = t_miss - 0.5 * T; t < t_ret + 2 * T; t += 0.05e-9) {
            loop.run_until(t);
            auto q = loop.pins();
            if (q.ref_lost) {
                if (q.lock || q.en_pump || !q.lol) return step + ": ref_lost without lock and en low, lol high";
                t_trip = t;
                break;
            }
        }
        if (t_trip < 0) no_trip += (no_trip.empty() ? "" : ", ") + step;
        else worst_trip = std::max(worst_trip, (t_trip - t_miss) / T);
        // back to the held state: the restart clears cal_fail, the failed calibration sets it again
        bool restarted = false;
        loop.run_until(t_ret + kLockBudget, [&](const pll::Loop& l) {
            restarted = restarted || !l.pins().cal_fail;
            return restarted && l.pins().cal_fail && !l.pins().ref_lost;
        });
        if (t_trip >= 0) {
            if (!restarted || !loop.pins().cal_fail || loop.pins().ref_lost)
                return step + ": not back to cal_fail with ref_lost cleared within 4 us of the return, " + state(loop);
            worst_back = std::max(worst_back, loop.time() - t_ret);
        }
        loop.run_until(loop.time() + 0.1e-6);
        r = check_held(loop, band);
        if (!r.empty()) return step + ": after the restart: " + r;
    }
    if (!no_trip.empty()) return "no ref_lost at " + no_trip + " of " + std::to_string(phases) + " phases";
    info = std::to_string(phases) + " double gaps with the loop open: ref_lost at most " + fmt("%.2f", worst_trip) +
           " periods after the first missing edge, cal_fail again at most " + fmt("%.2f us", worst_back * 1e6) +
           " after the return";
    return "";
}

// The register N written with the value it holds: in lock (no cal_fail) nothing happens; when
// not locked the write recalibrates as any valid write does.
std::string case_rewrite_locked(const pll::Params& p, std::string& info) {
    const int n = 17;
    pll::Loop loop(p);
    double tl = cold_start(loop, n);
    if (tl < 0) return "no lock at N 17, " + state(loop);
    loop.run_until(loop.time() + 0.5e-6);
    const auto q0 = loop.pins();
    const int dc0 = loop.read_reg(4);
    Recorder rec;
    rec.attach(loop);
    const double tw = loop.time() + 0.01e-6, hold = 5e-6;
    loop.write_reg(tw, 0x0, n);
    loop.run_until(tw + hold + 0.1e-6);
    int edges = 0;
    for (const auto& s : rec.s) {
        ++edges;
        const std::string when = fmt("%.0f ns after the rewrite", (s.t - tw) * 1e9);
        if (!s.pins.lock || s.pins.lol) return "lock low or LOL " + when;
        if (!s.pins.en_pump || s.pins.pre != kPreRel || !s.pins.rstb_div) return "the loop opened " + when;
        if (s.pins.band != q0.band || s.pins.code != q0.code) return "band or code changed " + when + " (a recalibration)";
        if (s.pins.cal_fail) return "cal_fail " + when;
    }
    if (rec.s.empty() || rec.s.back().t < tw + hold) return "the run did not reach 5 us after the rewrite";
    if (loop.read_reg(0) != n) return "register N reads " + std::to_string(loop.read_reg(0));
    if (loop.read_reg(4) != dc0) return "dcount changed (" + std::to_string(dc0) + " to " + std::to_string(loop.read_reg(4)) + ")";
    std::string r = check_running(loop, n);
    if (!r.empty()) return r;
    info = "lock held at all " + std::to_string(edges) + " reference edges after the rewrite, band " +
           std::to_string(q0.band) + ", code " + std::to_string(q0.code);
    return "";
}

std::string case_rewrite_unlocked(const pll::Params& p, std::string& info) {
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    loop.release_reset(kRelease);
    const double tw = kRelease + 1.0e-6;  // in calibration: band search or Kvco counts
    loop.write_reg(tw, 0x0, kNReset);
    loop.run_until(tw + kLockBudget, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no lock within 4 us of the rewrite, " + state(loop);
    double tl = loop.lock_time() + kRelease;
    // the search ran again after the write: band 8 (its first step) set again after the write
    bool in_search = false, again = false;
    int prev = -1;
    for (const auto& s : rec.s) {
        if (s.t < tw) {
            if (s.pins.bfast && s.pins.pre == kPreVM && !s.pins.en_pump && s.pins.band != 8) in_search = true;
        } else if (s.pins.band == 8 && prev != 8) {
            again = true;
        }
        prev = s.pins.band;
    }
    if (!in_search) return "could not set the case up: the search had not left band 8 by the write";
    if (!again) return "the search did not start again after the rewrite";
    if (tl < tw) return "lock rose before the rewrite";
    loop.run_until(loop.time() + 0.5e-6);
    std::string r = check_running(loop, kNReset);
    if (!r.empty()) return r;
    info = "search restarted, lock " + fmt("%.2f us", (tl - tw) * 1e6) + " after the rewrite";
    return "";
}

std::string case_rewrite_refused(const pll::Params& p, std::string& info) {
    pll::Loop loop(p);
    double tl = cold_start(loop, kNReset);
    if (tl < 0) return "no first lock at N 19, " + state(loop);
    loop.run_until(loop.time() + 0.5e-6);
    const double tr = loop.time() + 0.01e-6;
    loop.write_reg(tr, 0x0, 13);
    loop.run_until(tr + 0.5e-6);
    if (!loop.pins().cal_fail || loop.pins().lock) return "the refused N did not set cal_fail, " + state(loop);
    Recorder rec;
    rec.attach(loop);
    const double tw = loop.time() + 0.01e-6;
    loop.write_reg(tw, 0x0, kNReset);
    loop.run_until(tw + kLockBudget, [&](const pll::Loop& l) { return l.time() > tw + 8e-9 && l.pins().lock; });
    if (!loop.pins().lock) return "no lock within 4 us of rewriting N 19 with cal_fail set, " + state(loop);
    const double t19 = loop.time() - tw;
    bool opened = false;
    for (const auto& s : rec.s)
        if (!s.pins.en_pump) opened = true;
    if (!opened) return "the rewrite with cal_fail set did not recalibrate (the loop never opened)";
    loop.run_until(loop.time() + 0.5e-6);
    std::string r = check_running(loop, kNReset);
    if (!r.empty()) return r;
    info = "recalibrated, lock " + fmt("%.2f us", t19 * 1e6) + " after the rewrite, cal_fail low";
    return "";
}

// The status register through a reference stop: read in the reference domain through its
// synchroniser, so while the reference is stopped it holds what that domain last had, and it
// shows ref_lost and LOL after the return.
std::string case_status_sync(const pll::Params& p, std::string& info) {
    const int n = kNReset;
    pll::Loop loop(p);
    double tl = cold_start(loop, n);
    if (tl < 0) return "no lock, " + state(loop);
    loop.run_until(loop.time() + 0.5e-6);
    const int st_lock = loop.read_reg(1);
    if (st_lock != 0x1) return "status reads " + std::to_string(st_lock) + " in lock, not 1 (lock only)";
    std::vector<std::pair<double, int>> st;  // status at every reference edge
    loop.on_ref_edge([&](const pll::Loop& l) { st.emplace_back(l.time(), l.read_reg(1)); });
    const double T = tref(p);
    const double t0 = loop.time() + 10.37 * T, t1 = t0 + 0.5e-6;
    loop.stop_ref(t0, t1);
    bool pin_lost = false;
    for (double t = t0; t < t1; t += 0.5e-9) {
        loop.run_until(t);
        if (loop.pins().ref_lost) pin_lost = true;
        const int r = loop.read_reg(1);
        if (pin_lost && r != st_lock)
            return "status changed to " + std::to_string(r) + " while the reference was stopped (at " +
                   fmt("%.3f us", t * 1e6) + "): a bit reached rdata outside the reference domain";
    }
    if (!pin_lost) return "the pin ref_lost never rose in the outage";
    size_t k0 = st.size();
    loop.run_until(t1 + kLockBudget, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no relock, " + state(loop);
    loop.run_until(loop.time() + 0.2e-6);
    bool seen_lost = false, seen_lol = false;
    int first_lost = -1;
    for (size_t i = k0; i < st.size(); ++i) {
        if ((st[i].second & 0x8) && first_lost < 0) first_lost = static_cast<int>(i - k0);
        seen_lost = seen_lost || (st[i].second & 0x8);
        seen_lol = seen_lol || (st[i].second & 0x2);
    }
    if (!seen_lost) return "status never showed ref_lost after the return";
    if (!seen_lol) return "status never showed LOL after the return";
    const int st_end = loop.read_reg(1);
    if (st_end != 0x1) return "status reads " + std::to_string(st_end) + " after the relock, not 1";
    info = "status held through the stop, ref_lost read from reference edge " + std::to_string(first_lost + 1) +
           " after the return, 1 again after the relock";
    return "";
}

std::string case_late_bias(const pll::Params& p, std::string& info) {
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    loop.delay_bias_ok(1e-6);
    loop.release_reset(kRelease);
    loop.run_until(kRelease + 1e-6 + p.get("bias.start") + kLockBudget,
                   [](const pll::Loop& l) { return l.pins().lock; });
    double t_bias = -1;
    for (const auto& s : rec.s)
        if (s.bias_ok) { t_bias = s.t; break; }
    if (t_bias < 0) return "bias_ok never rose";
    const double T = tref(p);
    int band0 = -1;
    for (const auto& s : rec.s) {
        if (band0 < 0) band0 = s.pins.band;
        if (s.t < t_bias + 24 * T) {
            if (s.pins.band != band0 || s.pins.pre != kPreVM || s.pins.en_pump || !s.pins.bfast)
                return "the sequence moved before bias_ok (+ one search step) at " + fmt("%.3f us", s.t * 1e6);
        }
    }
    if (!loop.pins().lock) return "no lock within 4 us of bias_ok, " + state(loop);
    double tl = loop.time() - t_bias;
    std::string r = check_running(loop, kNReset);
    if (!r.empty()) return r;
    info = "bias_ok at " + fmt("%.2f us", t_bias * 1e6) + ", lock " + fmt("%.2f us", tl * 1e6) + " after it";
    return "";
}

std::string case_recount(const pll::Params& p, std::string& info) {
    // the N (14 or 19) whose band in a clean start lies farther from the search's first step
    // (band 8), so that a wrong first step leaves the search more than one band off
    int n = 0, clean_band = -1, best = -1;
    for (int nn : {14, 19}) {
        pll::Loop ref(p);
        if (cold_start(ref, nn) < 0) return "the clean start at N " + std::to_string(nn) + " does not lock, " + state(ref);
        int b = ref.pins().band, d = b >= 8 ? b - 8 : 7 - b;
        if (d > best) { best = d; n = nn; clean_band = b; }
    }
    if (best < 2) return "could not set the case up: the clean bands lie next to band 8";
    // a ring not ready during the first step: band 8 read on the wrong side of the target
    const double factor = clean_band >= 8 ? 1 / 0.6 : 0.6;
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    const double T = tref(p);
    loop.release_reset(kRelease);
    if (n != kNReset) loop.write_reg(kRelease + 0.1e-6, 0x0, n);
    // up to the end of the bias wait: the first search step follows (8 cycles, then 16 counted)
    loop.run_until(kRelease + 8e-6, [&](const pll::Loop& l) { return l.bias_ok() && l.time() >= kRelease + 52 * T; });
    double ts = loop.time();
    loop.scale_ring(ts, ts + 27 * T, factor);
    loop.run_until(kRelease + 8e-6, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no lock, " + state(loop);
    double tl = loop.lock_time();
    // the search ran twice: band 8 (its first step) set again after other bands
    int starts = 0, prev = -1;
    for (const auto& s : rec.s) {
        if (s.pins.band == 8 && prev != 8) ++starts;
        prev = s.pins.band;
    }
    if (starts < 2) return "the search did not run again (band 8 set " + std::to_string(starts) + " times)";
    loop.run_until(loop.time() + 0.5e-6);
    if (loop.pins().band != clean_band)
        return "ended in band " + std::to_string(loop.pins().band) + ", a clean start in " + std::to_string(clean_band);
    std::string r = check_running(loop, n);
    if (!r.empty()) return r;
    if (tl > kLockBudget) return "lock after " + fmt("%.3f us", tl * 1e6) + " with the repeated search";
    info = "N " + std::to_string(n) + ", ring x " + fmt("%.2f", factor) + " in the first step, band " +
           std::to_string(clean_band) + " as a clean start, lock " + fmt("%.2f us", tl * 1e6);
    return "";
}

std::string case_bfast(const pll::Params& p, std::string& info) {
    pll::Loop loop(p);
    Recorder rec;
    rec.attach(loop);
    double tl = cold_start(loop, kNReset);
    if (tl < 0) return "no lock, " + state(loop);
    const double T = tref(p);
    // the first Kvco preset, and the last fall of bfast before it
    size_t i_vl = rec.s.size(), i_fall = 0;
    for (size_t i = 0; i < rec.s.size(); ++i)
        if (rec.s[i].pins.pre == kPreVL || rec.s[i].pins.pre == kPreVH) { i_vl = i; break; }
    if (i_vl == rec.s.size()) return "no Kvco preset seen";
    for (size_t i = 1; i < i_vl; ++i)
        if (rec.s[i - 1].pins.bfast && !rec.s[i].pins.bfast) i_fall = i;
    if (i_fall == 0) return "bfast never fell before the Kvco counts";
    // high from reset through the band search (the band's last change comes with the fall at the latest)
    for (size_t i = 0; i < i_fall; ++i)
        if (!rec.s[i].pins.bfast) return "bfast low during the band search at " + fmt("%.3f us", rec.s[i].t * 1e6);
    for (size_t i = i_fall; i <= i_vl; ++i)
        if (rec.s[i].pins.band != rec.s[i_vl].pins.band)
            return "the band changed after bfast fell, at " + fmt("%.3f us", rec.s[i].t * 1e6);
    // low through both Kvco counts
    for (const auto& s : rec.s)
        if ((s.pins.pre == kPreVL || s.pins.pre == kPreVH) && s.pins.bfast)
            return "bfast high during a Kvco count at " + fmt("%.3f us", s.t * 1e6);
    double gap = (rec.s[i_vl].t - rec.s[i_fall].t) / T;
    if (gap < 16 - 0.01) return "bfast fell only " + fmt("%.1f", gap) + " cycles before the first Kvco preset";
    info = "bfast high through the search, low " + fmt("%.0f", gap) + " cycles before the VL preset";
    return "";
}

// ------------------------------------------------------------------------ fractional mode

constexpr int kFreqCycles = 4096;     // fb cycles of the mean frequency
constexpr double kFreqPpm = 1.0;      // definitions, model.frac_freq_err_ppm
constexpr double kRecordDelay = 4e-6; // the mean frequency from the lock deadline on, as the model bench
constexpr double kStartupMax = 20e-6; // longest calibration before the loop closes

// N, then F low byte to high (0x7 takes the whole F), then frac_en when F = 0; one write a
// reference cycle from t. Returns the time of the last write.
double write_word(pll::Loop& loop, double t, const pll::FracWord& w, bool with_n = true) {
    const double dt = 10e-9;
    if (with_n) {
        loop.write_reg(t, 0x0, w.n);
        t += dt;
    }
    loop.write_reg(t, 0x5, static_cast<int>(w.f & 0xff));
    loop.write_reg(t + dt, 0x6, static_cast<int>((w.f >> 8) & 0xff));
    t += 2 * dt;
    loop.write_reg(t, 0x7, static_cast<int>((w.f >> 16) & 0xff));
    if (w.f == 0) {
        t += dt;
        loop.write_reg(t, 0x8, 1);
    }
    return t;
}

// Cold start in fractional mode: reset released at kRelease, the word written from 0.1 us on,
// inside the bias wait
void frac_start(pll::Loop& loop, const pll::FracWord& w) {
    loop.release_reset(kRelease);
    write_word(loop, kRelease + 0.1e-6, w);
}

// The ring's phase at consecutive fb edges once armed
struct FbMeter {
    bool armed = false;
    std::vector<double> t, phi;
    void attach(pll::Loop& loop) {
        loop.on_fb_edge([this](const pll::Loop& l) {
            if (!armed || full()) return;
            t.push_back(l.time());
            phi.push_back(l.ring_phase());
        });
    }
    void arm() {
        t.clear();
        phi.clear();
        armed = true;
    }
    bool full() const { return t.size() > static_cast<size_t>(kFreqCycles); }
};

// The mean ring frequency over kFreqCycles fb cycles from now against N.F fref: "" or the reason,
// the error in *ppm.
std::string mean_freq(pll::Loop& loop, FbMeter& meter, const pll::FracWord& w, double* ppm) {
    const double T = tref(loop.params());
    meter.arm();
    loop.run_until(loop.time() + 1.1 * kFreqCycles * T, [&](const pll::Loop&) { return meter.full(); });
    if (!meter.full()) return "only " + std::to_string(meter.t.size()) + " fb edges in " + fmt("%.1f us", 1.1 * kFreqCycles * T * 1e6);
    *ppm = pll::mean_freq_err_ppm(meter.t, meter.phi, w.value() * loop.params().get("fref"));
    if (*ppm > kFreqPpm)
        return "mean ring frequency off N.F x fref by " + fmt("%.2f ppm", *ppm) + " over " + std::to_string(kFreqCycles) + " fb cycles";
    return "";
}

// Running locked in fractional mode at w: the ring near N.F fref, frac_en and the pfd's fractional
// window, N, F and the mode read back, the loop closed, cal_fail low
std::string check_frac_running(const pll::Loop& l, const pll::FracWord& w) {
    auto q = l.pins();
    double ferr = l.ring_freq() / (w.value() * l.params().get("fref")) - 1;
    if (std::fabs(ferr) > 0.005) return "ring off N.F x fref by " + fmt("%.2f %%", ferr * 100) + ", " + state(l);
    if (!l.frac_en()) return "frac_en low, " + state(l);
    if (l.wide_window() != l.params().get("pfd.wide_window_frac")) return "the pfd's window is not the fractional one";
    if (l.read_reg(0) != w.n) return "register N reads " + std::to_string(l.read_reg(0));
    const unsigned f = static_cast<unsigned>(l.read_reg(0x5) | l.read_reg(0x6) << 8 | l.read_reg(0x7) << 16);
    if (f != w.f) return "register F reads " + std::to_string(f) + ", not " + std::to_string(w.f);
    if (l.read_reg(0x8) != (w.f == 0 ? 1 : 0)) return "register mode reads " + std::to_string(l.read_reg(0x8));
    if (q.cal_fail) return "cal_fail set, " + state(l);
    if (!q.en_pump || q.pre != kPreRel) return "loop not closed, " + state(l);
    return "";
}

// A fractional cold start at w that locks, then runs on for `settle` s: "" or the reason
std::string frac_settle_locked(pll::Loop& loop, const pll::FracWord& w, double settle) {
    frac_start(loop, w);
    loop.run_until(kRelease + kStartupMax, [](const pll::Loop& l) { return l.pins().lock; });
    if (!loop.pins().lock) return "no lock in fractional mode, " + state(loop);
    loop.run_until(loop.time() + settle);
    return check_frac_running(loop, w);
}

// Cold start at w: lock within 4 us of the loop closing (the first reference edge with en_pump
// high), then no drop and no LOL over 100 us (LockWatch, as model.frac_lock_fail judges), cal_fail
// and ref_lost low and the loop closed throughout, and the mean ring frequency over 4096 fb cycles
// from 4 us after the closing within 1 ppm of N.F fref
std::string case_frac_hold(const pll::Params& p, const pll::FracWord& w, std::string& info) {
    pll::Loop loop(p);
    const double fref = p.get("fref");
    pll::LockWatch watch(fref);
    FbMeter meter;
    meter.attach(loop);
    const long record_at = std::lround(kRecordDelay * fref);
    long since_close = -1;
    std::string bad;
    loop.on_ref_edge([&](const pll::Loop& l) {
        const auto q = l.pins();
        watch.ref_edge(l.time(), q.en_pump, q.lock, q.lol);
        if (!watch.closed()) return;
        if (++since_close == record_at) meter.arm();
        if (bad.empty() && (q.cal_fail || q.ref_lost || !q.en_pump || q.pre != kPreRel))
            bad = "cal_fail, ref_lost or the loop open after it closed, " + state(l);
    });
    frac_start(loop, w);
    loop.run_until(kRelease + kStartupMax + kLockBudget + 101e-6,
                   [&](const pll::Loop&) { return watch.done() && meter.full(); });
    if (!watch.closed()) return "the loop never closed, " + state(loop);
    if (!watch.pass()) return watch.verdict().substr(6) + ", " + state(loop);
    if (!bad.empty()) return bad;
    if (!meter.full()) return "only " + std::to_string(meter.t.size()) + " fb edges recorded";
    const double ppm = pll::mean_freq_err_ppm(meter.t, meter.phi, w.value() * fref);
    if (ppm > kFreqPpm)
        return "mean ring frequency off N.F x fref by " + fmt("%.2f ppm", ppm) + " over " + std::to_string(kFreqCycles) + " fb cycles";
    std::string r = check_frac_running(loop, w);
    if (!r.empty()) return r;
    const auto q = loop.pins();
    info = watch.verdict().substr(6) + ", mean f " + fmt("%.3f ppm", ppm) + " off, band " + std::to_string(q.band) +
           ", code " + std::to_string(q.code);
    return "";
}

// Locked at 16.01, the ring's frequency x 1.03 for 2 us: lock falls and lol rises
std::string case_frac_ring_off(const pll::Params& p, std::string& info) {
    const auto w = pll::frac_word(16.01);
    pll::Loop loop(p);
    std::string r = frac_settle_locked(loop, w, 1e-6);
    if (!r.empty()) return r;
    Recorder rec;
    rec.attach(loop);
    const double t0 = loop.time() + 0.01e-6, t1 = t0 + 2e-6;
    loop.scale_ring(t0, t1, 1.03);
    loop.run_until(t1);
    double t_fall = -1, t_lol = -1;
    for (const auto& s : rec.s) {
        if (s.t < t0) continue;
        if (t_fall < 0 && !s.pins.lock) t_fall = s.t;
        if (t_lol < 0 && s.pins.lol) t_lol = s.t;
    }
    if (t_fall < 0 || t_lol < 0)
        return std::string(t_fall < 0 ? "lock never fell" : "lock fell") + (t_lol < 0 ? ", lol never rose" : "") +
               " in 2 us with the ring 3 % fast, " + state(loop);
    info = "lock low " + fmt("%.0f ns", (t_fall - t0) * 1e9) + " and lol high " + fmt("%.0f ns", (t_lol - t0) * 1e9) +
           " after the ring went 3 % fast";
    return "";
}

// Locked at 16.01, F of 16.99 written: the loop opens and the band search runs again, lock within
// 4 us of the write that takes F, then the mean frequency at 16.99
std::string case_frac_new_f(const pll::Params& p, std::string& info) {
    const auto w0 = pll::frac_word(16.01), w1 = pll::frac_word(16.99);
    pll::Loop loop(p);
    FbMeter meter;
    meter.attach(loop);
    std::string r = frac_settle_locked(loop, w0, 0.5e-6);
    if (!r.empty()) return r;
    Recorder rec;
    rec.attach(loop);
    const double tw = write_word(loop, loop.time() + 0.01e-6, w1, false);
    bool searched = false;
    loop.run_until(tw + kLockBudget, [&](const pll::Loop& l) {
        const auto q = l.pins();
        searched = searched || (!q.en_pump && q.bfast && q.pre == kPreVM);
        return searched && q.lock;
    });
    if (!searched) return "no band search after F was written, " + state(loop);
    if (!loop.pins().lock) return "no lock within 4 us of the write of F, " + state(loop);
    const double tl = loop.time() - tw;
    double t_close = -1;
    for (const auto& s : rec.s)
        if (s.t > tw && s.pins.en_pump && t_close < 0) t_close = s.t;
    loop.run_until(t_close + kRecordDelay);
    double ppm = 0;
    r = mean_freq(loop, meter, w1, &ppm);
    if (!r.empty()) return "after the relock: " + r;
    r = check_frac_running(loop, w1);
    if (!r.empty()) return "after the relock: " + r;
    info = "search again, lock " + fmt("%.2f us", tl * 1e6) + " after the write, band " + std::to_string(loop.pins().band) +
           ", mean f " + fmt("%.3f ppm", ppm) + " off 16.99 fref";
    return "";
}

// Locked at 16.01, the F held written again (its three bytes): lock stays high 5 us, the loop never
// opens, band, code and dcount unchanged
std::string case_frac_rewrite_f(const pll::Params& p, std::string& info) {
    const auto w = pll::frac_word(16.01);
    pll::Loop loop(p);
    std::string r = frac_settle_locked(loop, w, 0.5e-6);
    if (!r.empty()) return r;
    const auto q0 = loop.pins();
    const int dc0 = loop.read_reg(4);
    Recorder rec;
    rec.attach(loop);
    const double tw = write_word(loop, loop.time() + 0.01e-6, w, false), hold = 5e-6;
    loop.run_until(tw + hold + 0.1e-6);
    for (const auto& s : rec.s) {
        const std::string when = fmt("%.0f ns after the rewrite", (s.t - tw) * 1e9);
        if (!s.pins.lock || s.pins.lol) return "lock low or LOL " + when;
        if (!s.pins.en_pump || s.pins.pre != kPreRel || !s.pins.rstb_div) return "the loop opened " + when;
        if (s.pins.band != q0.band || s.pins.code != q0.code) return "band or code changed " + when + " (a recalibration)";
        if (s.pins.cal_fail) return "cal_fail " + when;
    }
    if (rec.s.empty() || rec.s.back().t < tw + hold) return "the run did not reach 5 us after the rewrite";
    if (loop.read_reg(4) != dc0) return "dcount changed (" + std::to_string(dc0) + " to " + std::to_string(loop.read_reg(4)) + ")";
    r = check_frac_running(loop, w);
    if (!r.empty()) return r;
    info = "lock held 5 us after the rewrite, band " + std::to_string(q0.band) + ", code " + std::to_string(q0.code);
    return "";
}

// Locked at 15.99, the reference stopped 1 us: as ref_stop, then the mean frequency at 15.99
std::string case_frac_ref_stop(const pll::Params& p, std::string& info) {
    const auto w = pll::frac_word(15.99);
    pll::Loop loop(p);
    FbMeter meter;
    meter.attach(loop);
    std::string r = frac_settle_locked(loop, w, 1e-6);
    if (!r.empty()) return r;
    Recorder rec;
    rec.attach(loop);
    double periods = 0, trl = 0;
    r = ref_outage(loop, rec, &periods, &trl);
    if (!r.empty()) return r;
    loop.run_until(loop.time() + kRecordDelay);
    double ppm = 0;
    r = mean_freq(loop, meter, w, &ppm);
    if (!r.empty()) return "after the relock: " + r;
    r = check_frac_running(loop, w);
    if (!r.empty()) return "after the relock: " + r;
    if (loop.pins().ref_lost) return "ref_lost still set after the relock";
    info = "lock and en low " + fmt("%.2f", periods) + " periods after the first missing edge, relock " +
           fmt("%.2f us", trl * 1e6) + " after the return, mean f " + fmt("%.3f ppm", ppm) + " off";
    return "";
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: logic-bench FIT... (parameters files, the first the typical corner)\n");
        return 2;
    }
    std::vector<pll::Params> fits;
    for (int i = 1; i < argc; ++i) {
        try {
            fits.push_back(pll::Params::load(argv[i]));
        } catch (const std::exception& e) {
            std::fprintf(stderr, "logic-bench: %s\n", e.what());
            return 2;
        }
    }
    const pll::Params& tt = fits.front();

    for (const auto& p : fits) {
        for (int n = 14; n <= 19; ++n)
            run_case("cold_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_cold(p, n, info); });
        for (int n : {14, 19})
            run_case("hold_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_hold(p, n, info); });
        for (int n : {14, 19})
            run_case("ref_stop_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_ref_stop(p, n, info); });
    }
    for (const auto& p : fits) {
        for (int n : {14, 19})
            run_case("miss_one_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_miss_one(p, n, info); });
        for (int n : {14, 19})
            run_case("miss_two_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_miss_two(p, n, info); });
        for (int n : {14, 19})
            run_case("miss_one_open_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_miss_one_open(p, n, info); });
        for (int n : {14, 19})
            run_case("miss_two_open_" + p.corner() + "_n" + std::to_string(n),
                     [&](std::string& info) { return case_miss_two_open(p, n, info); });
    }
    for (const auto& p : fits) {
        const std::string c = p.corner();
        for (double nf : {14.01, 15.99, 16.01, 18.999})
            run_case("frac_hold_" + c + "_" + fmt("%g", nf),
                     [&](std::string& info) { return case_frac_hold(p, pll::frac_word(nf), info); });
        run_case("frac_ring_off_" + c, [&](std::string& info) { return case_frac_ring_off(p, info); });
        run_case("frac_new_f_" + c, [&](std::string& info) { return case_frac_new_f(p, info); });
        run_case("frac_rewrite_f_" + c, [&](std::string& info) { return case_frac_rewrite_f(p, info); });
        const std::vector<std::pair<std::string, pll::FracWord>> words = {
            {"lsb", {14, 1u}}, {"top", {18, 0xffffffu}}, {"n14", {14, 0u}}, {"n19", {19, 0u}}};
        for (const auto& nw : words)
            run_case("frac_" + nw.first + "_" + c, [&](std::string& info) { return case_frac_hold(p, nw.second, info); });
        run_case("frac_ref_stop_" + c, [&](std::string& info) { return case_frac_ref_stop(p, info); });
    }
    run_case("rewrite_locked", [&](std::string& info) { return case_rewrite_locked(tt, info); });
    run_case("rewrite_unlocked", [&](std::string& info) { return case_rewrite_unlocked(tt, info); });
    run_case("rewrite_refused", [&](std::string& info) { return case_rewrite_refused(tt, info); });
    run_case("status_sync", [&](std::string& info) { return case_status_sync(tt, info); });
    for (int bad : {13, 20})
        run_case("refuse_n" + std::to_string(bad) + "_reset",
                 [&](std::string& info) { return case_refuse_reset(tt, bad, info); });
    for (int bad : {13, 20})
        run_case("refuse_n" + std::to_string(bad) + "_locked",
                 [&](std::string& info) { return case_refuse_locked(tt, bad, info); });
    run_case("unreach_low", [&](std::string& info) { return case_unreach(tt, true, info); });
    run_case("unreach_high", [&](std::string& info) { return case_unreach(tt, false, info); });
    {
        const pll::Params* ff = nullptr;
        for (const auto& p : fits)
            if (p.corner() == "ff") ff = &p;
        run_case("ff_n14_edge", [&](std::string& info) -> std::string {
            if (!ff) return "no fit of corner ff given";
            return case_ff_edge(*ff, info);
        });
    }
    run_case("dcount_negative", [&](std::string& info) { return case_tilt(tt, -0.5, 17, false, "dcount0", info); });
    run_case("dcount_flat", [&](std::string& info) { return case_tilt(tt, 0.0, 17, false, "", info); });
    run_case("trim_clip_high", [&](std::string& info) { return case_tilt(tt, 0.3, 19, true, "clip_high", info); });
    run_case("trim_clip_low", [&](std::string& info) { return case_tilt(tt, 2.5, 14, true, "clip_low", info); });
    run_case("late_bias", [&](std::string& info) { return case_late_bias(tt, info); });
    run_case("recount_off", [&](std::string& info) { return case_recount(tt, info); });
    run_case("bfast_release", [&](std::string& info) { return case_bfast(tt, info); });

    std::printf("failures = %d\n", g_failures);
    return 0;
}
