// pllmodel: the loop model's command line, for the benches.
//
//   pllmodel corner PARAMS
//       Cold start with the Verilated logic at N = 14..19 (reset released at t = 0, N written at
//       0.1 us, inside the start-up wait; the bias enabled at t = 0 so that bias.start is in the
//       lock time), then the drift cases. Prints
//         bw_min_mhz, bw_max_mhz, pm_min_deg   fc and PM of L at each N's lock point (1 us after
//                                              the lock flag), least and greatest over N
//         lock_time_us                         reset release to the lock flag, greatest over N
//         rj_ps                                the random-jitter estimate, greatest over N
//         rj_ring_ps rj_tail_ps rj_load_ps      each line's share of the estimate at the N that
//         rj_vtoi_ps rj_cp_ps rj_r_ps          sets rj_ps (the worst N; linear.cpp: every
//         rj_ref_ps rj_div_ps rj_buf_ps        device's noise in exactly one line)
//         drift_pct, kvco_drift_pct            for the bands the calibration picked: greatest
//                                              half-spread of f(VM) and of the local Kvco(VM)
//                                              between 0 C and 105 C
//         drift_fail                           drift cases that fail: calibrated at the corner's
//                                              temperature and locked, codes frozen, the
//                                              temperature moved to the far end of 0..105 C (tt:
//                                              to each end) over 100 us and held 2 us; a case
//                                              fails if vctrl leaves VL..VH or LOL rises at any
//                                              reference edge after the freeze, or at the end fc
//                                              leaves 5..12 MHz or PM < 50 deg (or it never locked)
//   pllmodel bands PARAMS
//       The bands whose tables the drift figures and cases of corner read at the far ends of
//       0..105 C: each N = 14..19 cold-started as in corner, the band at its lock point (1 us after
//       the lock flag; the codes that the drift case to temp_far2 freezes) and the band 1 us later
//       (the codes that the drift case to temp_far freezes). Prints `note: N n band b b` (or that N
//       did not lock, which needs no band: corner counts it as failed), then `bands = B ...`,
//       ascending, each once. Runs at the corner's temperature alone, so PARAMS may lack every
//       far-end table.
//   pllmodel noise PARAMS
//       The random-jitter estimate's phase noise by source at the corner's worst N (the N whose
//       estimate sets rj_ps), each N cold-started and taken 1 us after its lock flag as in corner.
//       Prints `# n N band B fout F rj_ps R (estimate)`, then `# f_hz ring tail load vtoi pump R ref
//       div buf total` and one line an offset, 100 kHz..125 MHz at 10 a decade: L(f) at the output,
//       dBc/Hz, each source as the estimate sums it (buf: the flat L(f) that integrates to noise.buf
//       over the band); total is their sum.
//   pllmodel frac PARAMS
//       The fractional figures over the set of N.F (frac(), below), each with a note naming the
//       N.F where it is worst; PARAMS needs pfd.wide_window_frac.
//   pllmodel replay PARAMS STEPFILE
//       The loop bench's phase step (from preset codes, no logic): STEPFILE (`key = value`) gives
//       n, band, code, step (s: fb's first edge this much after the reference's), cycles, and
//       optionally vctrl (the start on both filter nodes; else the model's own lock voltage, where
//       f(vctrl, band, temp) = N fref) and theta_tran (the transistor run's theta(k), s, one a
//       reference cycle from the first) and ref_shift (s, one a reference edge from the first: that
//       edge moved off the grid, positive later; the loop bench's ten all-transistor cycles, whose
//       reference is 15 ps late on edges 5..7 and early on 8..10). The pump is enabled 0.5 ns
//       before the first reference edge. Prints `theta K PS` for each cycle k (t_fb - t_ref in ps), then model_err_pct =
//       greatest |theta_model(k) - theta_tran(k)| / greatest |theta_tran(k)| x 100 over the
//       transistor's cycles (when theta_tran is given), and model_speed_s, the wall time of the
//       replay (not a row). PARAMS needs only the keys the replay reads (params.hpp, for_replay):
//       one band's table at the corner's temperature, the pump's tables at the code, the filter,
//       the clamp, the leakage and the reset pulse; a complete file serves as well.
// A figure that cannot be computed is not printed and the exit status is 1; notes go to stdout
// as lines starting `note:` (no `=` in them), errors to stderr.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <exception>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "frac.hpp"
#include "pll_model.hpp"
#include "ring.hpp"

namespace {

using pll::Loop;
using pll::Params;

const double kLockWait = 20e-6;   // longest run to the lock flag
const double kSettle = 1e-6;      // run after the lock flag before the lock point is taken
const double kRamp = 100e-6;      // drift: the temperature's move
const double kHold = 2e-6;        // drift: held at the far end before judging

bool locked(const Loop& l) { return l.pins().lock; }

// A cold start at N: reset released at t = 0 (the bias enabled with it), N written at 0.1 us
// (inside the start-up wait; 19 is the reset value and is not written). False if it never locks.
bool cold_start(Loop& loop, int n) {
    loop.release_reset(0);
    if (n != 19) loop.write_reg(0.1e-6, 0x0, n);
    return loop.run_until(kLockWait, locked);
}

struct DriftResult {
    bool fail = true;
    std::string why;
};

// Calibrated and locked (loop as cold_start left it), then the drift case to temp_far. The band
// frozen here is read at the far end: bands() takes the same steps to name it.
DriftResult drift_case(Loop& loop, double temp_far, double vl, double vh) {
    DriftResult r;
    loop.run_until(loop.time() + kSettle);
    loop.freeze_codes(true);
    const double t0 = loop.time();
    double vmin = loop.vctrl(), vmax = loop.vctrl();
    bool lol = false;
    loop.on_ref_edge([&](const Loop& l) {
        vmin = std::min(vmin, l.vctrl());
        vmax = std::max(vmax, l.vctrl());
        lol = lol || l.pins().lol;
    });
    loop.ramp_temp(t0, t0 + kRamp, temp_far);
    loop.run_until(t0 + kRamp + kHold);
    const pll::LoopPoint lp = loop.lock_point();
    char buf[200];
    std::snprintf(buf, sizeof buf, "vctrl %.3f..%.3f V, lol %d, fc %.2f MHz, PM %.1f deg", vmin, vmax, lol ? 1 : 0,
                  lp.fc / 1e6, lp.pm_deg);
    r.why = buf;
    r.fail = vmin < vl || vmax > vh || lol || lp.fc < 5e6 || lp.fc > 12e6 || lp.pm_deg < 50;
    return r;
}

int corner(const std::string& path) {
    const Params p = Params::load(path);
    const double vdd = p.get("vdd"), vl = 0.30 * vdd, vm = 0.50 * vdd, vh = 0.70 * vdd;
    std::vector<double> fars = {p.get("temp_far")};
    if (p.has("temp_far2")) fars.push_back(p.get("temp_far2"));
    const pll::Ring ring(p);
    bool all_locked = true;
    double bw_min = 1e30, bw_max = 0, pm_min = 1e30, tl_max = 0, rj_max = 0;
    pll::JitterEstimate rj_worst;
    double drift = 0, kdrift = 0;
    int drift_fail = 0;
    for (int n = 14; n <= 19; ++n) {
        for (size_t k = 0; k < fars.size(); ++k) {
            Loop loop(p);
            const bool ok = cold_start(loop, n);
            if (!ok) {
                std::printf("note: N %d did not lock within %.0f us (cal_fail %d, band %d, code %d)\n", n,
                            kLockWait * 1e6, loop.pins().cal_fail ? 1 : 0, loop.pins().band, loop.pins().code);
                all_locked = false;
                ++drift_fail;
                continue;
            }
            if (k == 0) {
                // the lock point 1 us after the flag
                const double tl = loop.lock_time();
                loop.run_until(loop.time() + kSettle);
                const pll::LoopPoint lp = loop.lock_point();
                const pll::JitterEstimate je = pll::jitter(p, lp);
                std::printf("note: N %d band %d code %d vctrl %.4f V lock %.3f us fc %.3f MHz PM %.2f deg "
                            "Kvco %.3f GHz/V Icp %.2f uA rj %.3f ps (estimate: ring %.2f tail %.2f load %.2f vtoi %.2f "
                            "pump %.2f R %.2f ref %.2f div %.2f buf %.2f)\n",
                            n, lp.band, lp.code, lp.vctrl, tl * 1e6, lp.fc / 1e6, lp.pm_deg, lp.kvco / 1e9,
                            lp.icp * 1e6, je.rj_ps, je.ring_ps, je.tail_ps, je.load_ps, je.vtoi_ps, je.cp_ps, je.r_ps,
                            je.ref_ps, je.div_ps, je.buf_ps);
                if (!(lp.fc > 0)) all_locked = false;
                bw_min = std::min(bw_min, lp.fc);
                bw_max = std::max(bw_max, lp.fc);
                pm_min = std::min(pm_min, lp.pm_deg);
                tl_max = std::max(tl_max, tl);
                if (je.rj_ps > rj_max) {
                    rj_max = je.rj_ps;
                    rj_worst = je;
                }
                // drift of the band picked: half-spreads between 0 C and 105 C at VM
                const int b = lp.band;
                const double f0 = ring.f(vm, b, 0), f1 = ring.f(vm, b, 105);
                const double k0 = ring.kvco(vm, b, 0), k1 = ring.kvco(vm, b, 105);
                drift = std::max(drift, std::fabs(f1 - f0) / (f1 + f0) * 100);
                kdrift = std::max(kdrift, std::fabs(k1 - k0) / (k1 + k0) * 100);
            }
            const DriftResult dr = drift_case(loop, fars[k], vl, vh);
            std::printf("note: drift N %d to %.0f C: %s: %s\n", n, fars[k], dr.fail ? "FAIL" : "pass", dr.why.c_str());
            if (dr.fail) ++drift_fail;
        }
    }
    if (all_locked) {
        std::printf("bw_min_mhz = %.4f\n", bw_min / 1e6);
        std::printf("bw_max_mhz = %.4f\n", bw_max / 1e6);
        std::printf("pm_min_deg = %.3f\n", pm_min);
        std::printf("lock_time_us = %.4f\n", tl_max * 1e6);
        std::printf("rj_ps = %.4f\n", rj_max);
        const std::pair<const char*, double> shares[] = {
            {"ring", rj_worst.ring_ps}, {"tail", rj_worst.tail_ps}, {"load", rj_worst.load_ps}, {"vtoi", rj_worst.vtoi_ps},
            {"cp", rj_worst.cp_ps},     {"r", rj_worst.r_ps},       {"ref", rj_worst.ref_ps},
            {"div", rj_worst.div_ps},   {"buf", rj_worst.buf_ps}};
        for (const auto& sh : shares) std::printf("rj_%s_ps = %.4f\n", sh.first, sh.second);
        std::printf("drift_pct = %.4f\n", drift);
        std::printf("kvco_drift_pct = %.4f\n", kdrift);
    }
    std::printf("drift_fail = %d\n", drift_fail);
    return all_locked ? 0 : 1;
}

// The bands that corner reads at the far ends (see the usage above): the same steps as corner's
// cold start, lock point and drift case, up to the freeze.
int bands(const std::string& path) {
    const Params p = Params::load(path);
    std::vector<int> picked;
    for (int n = 14; n <= 19; ++n) {
        Loop loop(p);
        if (!cold_start(loop, n)) {
            std::printf("note: N %d did not lock within %.0f us: no band (corner counts its drift cases as failed)\n", n,
                        kLockWait * 1e6);
            continue;
        }
        loop.run_until(loop.time() + kSettle);
        const int at_lock_point = loop.lock_point().band;
        loop.run_until(loop.time() + kSettle);
        const int at_freeze = loop.pins().band;
        std::printf("note: N %d band %d %d (lock point, drift case's freeze)\n", n, at_lock_point, at_freeze);
        picked.push_back(at_lock_point);
        picked.push_back(at_freeze);
    }
    std::sort(picked.begin(), picked.end());
    picked.erase(std::unique(picked.begin(), picked.end()), picked.end());
    std::printf("bands =");
    for (int b : picked) std::printf(" %d", b);
    std::printf("\n");
    return 0;
}

// The estimate's L(f) by source at the worst N (see the usage above).
int noise_table(const std::string& path) {
    const Params p = Params::load(path);
    pll::LoopPoint worst;
    double rj_max = -1;
    for (int n = 14; n <= 19; ++n) {
        Loop loop(p);
        if (!cold_start(loop, n)) {
            std::fprintf(stderr, "pllmodel: N %d did not lock within %.0f us: no table\n", n, kLockWait * 1e6);
            return 1;
        }
        loop.run_until(loop.time() + kSettle);
        const pll::LoopPoint lp = loop.lock_point();
        const pll::JitterEstimate je = pll::jitter(p, lp);
        if (!(lp.fc > 0)) {
            std::fprintf(stderr, "pllmodel: N %d has no unity-gain frequency: no table\n", n);
            return 1;
        }
        if (je.rj_ps > rj_max) {
            rj_max = je.rj_ps;
            worst = lp;
        }
    }
    std::printf("# n %d band %d fout %.6g rj_ps %.4f (estimate)\n", worst.n, worst.band, worst.fout, rj_max);
    std::printf("# f_hz");
    for (const auto& name : pll::noise_sources()) std::printf(" %s", name.c_str());
    std::printf(" total\n");
    for (int k = 0; k <= 31; ++k) {
        const double f = k < 31 ? 1e5 * std::pow(10.0, k / 10.0) : 125e6;
        const std::vector<double> l = pll::noise_at(p, worst, f);
        double tot = 0;
        std::printf("%.6g", f);
        for (double x : l) {
            tot += x;
            std::printf(" %.3f", 10 * std::log10(std::max(x, 1e-300)));
        }
        std::printf(" %.3f\n", 10 * std::log10(tot));
    }
    return 0;
}

int replay(const std::string& params, const std::string& stepfile) {
    const auto t_start = std::chrono::steady_clock::now();
    const Params st = Params::load(stepfile, false);
    const int n = static_cast<int>(st.get("n")), band = static_cast<int>(st.get("band"));
    const int code = static_cast<int>(st.get("code")), cycles = static_cast<int>(st.get("cycles"));
    if (n < 12 || n > 23 || band < 0 || band > 15 || code < 1 || code > 63 || cycles < 1)
        throw std::runtime_error("replay: n, band, code or cycles out of range in " + stepfile);
    // only the keys the replay reads (params.hpp): a complete file or a bench's own measurements
    Params p = Params::load(params, false);
    try {
        p.for_replay(band, code);
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(std::string(e.what()) + " (" + params + ")");
    }
    const double step = st.get("step"), fref = p.get("fref"), tref = 1 / fref, temp = p.get("temp");
    const pll::Ring ring(p);
    double v0;
    if (st.has("vctrl")) {
        v0 = st.get("vctrl");
    } else {
        // the model's own lock voltage: f(v0, band, temp) = N fref, bisected inside the clamp
        double lo = p.get("cp.clamp_lo"), hi = p.get("cp.clamp_hi");
        const double ft = n * fref;
        if ((ring.f(lo, band, temp) - ft) * (ring.f(hi, band, temp) - ft) > 0)
            throw std::runtime_error("replay: band does not reach N fref inside the clamp");
        const bool rising = ring.f(hi, band, temp) > ring.f(lo, band, temp);
        for (int i = 0; i < 100; ++i) {
            const double m = 0.5 * (lo + hi);
            ((ring.f(m, band, temp) < ft) == rising ? lo : hi) = m;
        }
        v0 = 0.5 * (lo + hi);
    }
    Loop loop(p, Loop::Control::Manual);
    loop.set_state(v0, v0);
    pll::Pins pins;
    pins.band = band;
    pins.code = code;
    pins.pre = 0;
    pins.en_pump = false;
    pins.p = n >> 2;
    pins.s = n & 3;
    pins.rstb_div = true;
    loop.set_pins(pins);
    // the divider counts from t = 0, so its first fb edge is at N / f(v0); the reference's first
    // edge (edge 1 of the grid (k + 1/4) Tref) is moved to `step` before it
    const double t_fb0 = n / ring.f(v0, band, temp);
    const double t_ref0 = t_fb0 - step;
    if (t_ref0 < 0.6e-9) throw std::runtime_error("replay: step too large for the first cycle");
    loop.ref_phase_step(0, t_ref0 - 1.25 * tref);
    if (st.has("ref_shift")) {
        const auto& sh = st.list("ref_shift");
        if (sh.empty() || static_cast<int>(sh.size()) > cycles)
            throw std::runtime_error("replay: ref_shift has " + std::to_string(sh.size()) + " values for " +
                                     std::to_string(cycles) + " cycles");
        if (sh[0] != 0) throw std::runtime_error("replay: ref_shift of the first edge must be 0 (step sets it)");
        loop.ref_edge_shifts(t_ref0 - 0.25 * tref, sh);
    }
    loop.run_until(t_ref0 - 0.5e-9);
    pins.en_pump = true;
    loop.set_pins(pins);
    loop.run_until(t_ref0 + cycles * tref - 0.5 * tref);
    const auto& errs = loop.phase_errors();
    if (static_cast<int>(errs.size()) < cycles)
        throw std::runtime_error("replay: fewer PFD pairs than cycles");
    for (int k = 0; k < cycles; ++k) {
        if (!std::isfinite(errs[k].theta)) throw std::runtime_error("replay: theta of cycle " + std::to_string(k) + " is not finite");
        std::printf("theta %d %.4f\n", k, errs[k].theta * 1e12);
    }
    int rc = 0;
    if (st.has("theta_tran")) {
        const auto& tt = st.list("theta_tran");
        if (tt.empty() || static_cast<int>(tt.size()) > cycles) {
            std::fprintf(stderr, "pllmodel: theta_tran has %zu values for %d cycles\n", tt.size(), cycles);
            rc = 1;
        } else {
            double num = 0, den = 0;
            for (size_t k = 0; k < tt.size(); ++k) {
                num = std::max(num, std::fabs(errs[k].theta - tt[k]));
                den = std::max(den, std::fabs(tt[k]));
            }
            if (den > 0) {
                std::printf("model_err_pct = %.4f\n", num / den * 100);
            } else {
                std::fprintf(stderr, "pllmodel: theta_tran is all zero\n");
                rc = 1;
            }
        }
    }
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    std::printf("model_speed_s = %.4f\n", wall);
    return rc;
}

// The fractional mode's figures (frac.hpp; definitions, model.frac_*). Every N.F of the set runs
// three cold starts under the logic, which share the figures so:
//   matched pump, taps ideal     frac_qn_ps (the quantisation line alone), frac_tone_ideal_dbc
//   fitted pump, each tap pattern  frac_freq_err_ppm, frac_rj_ps, frac_spur_dbc, frac_lock_fail,
//                                frac_bw_*, frac_pm_min_deg; each figure the worse of the patterns
// frac_rj_ps (an estimate) is the RSS of the integer lines at the run's lock point (pll::jitter)
// and the run's own output jitter (quantisation folded by the fitted pump, and the taps' tones).
// where a tone stands, for the notes
std::string tone_offset(double f) {
    char buf[40];
    std::snprintf(buf, sizeof buf, ", at %.4g MHz", f / 1e6);
    return buf;
}

std::string nf_text(const pll::FracWord& w) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6f", w.value());
    return buf;
}

int frac(const std::string& path) {
    const Params p = Params::load(path);
    const std::clock_t c0 = std::clock();
    const std::vector<pll::TapPattern> patterns = pll::tap_patterns(p);
    for (const auto& tp : patterns) {
        std::printf("note: tap pattern `%s`:", tp.name.c_str());
        for (double e : tp.err) std::printf(" %.2f", e * 1e12);
        std::printf(" ps (taps 0..7; adjacent spacing error up to %.2f ps)\n", pll::adjacent_spacing_max(tp.err) * 1e12);
    }
    if (!p.has("taps.err"))
        std::printf("note: no taps.err in the parameters (the taps are not measured yet): each figure is the worse of the two patterns\n");
    pll::Worst ferr{-1, ""}, qn{-1, ""}, tone{-1000, ""}, rj{-1, ""}, spur{-1000, ""}, bw_min{1e30, ""}, bw_max{-1, ""}, pm_min{1e30, ""};
    int lock_fail = 0, missing = 0;
    std::string failed;
    for (double nf : pll::frac_set()) {
        const pll::FracWord w = pll::frac_word(nf);
        const std::string at = "N.F " + nf_text(w);
        pll::FracCase qc;
        qc.nf = nf;
        qc.pump_matched = true;
        qc.watch_lock = false;
        const pll::FracRun q = pll::frac_cold_start(p, qc);
        if (!q.recorded || !(q.lp.fc > 0)) {
            std::printf("note: %s quantisation run (taps ideal, pump matched): no record (%s)\n", at.c_str(), q.lock.verdict().c_str());
            ++missing;
        } else {
            std::printf("note: %s quantisation line alone (taps ideal, pump matched): %.4f ps, linear estimate %.4f ps; "
                        "largest tone %.2f dBc at %.4g MHz; band %d code %d vctrl %.4f V fc %.3f MHz; CPU %.1f s\n",
                        at.c_str(), q.jitter_ps, pll::quant_line_ps(p, q.lp, 8, 2), q.spur_dbc, q.spur_f / 1e6, q.lp.band,
                        q.lp.code, q.lp.vctrl, q.lp.fc / 1e6, q.cpu_s);
            qn.more(q.jitter_ps, at);
            tone.more(q.spur_dbc, at + tone_offset(q.spur_f));
        }
        bool case_fail = false;
        for (const auto& tp : patterns) {
            pll::FracCase c;
            c.nf = nf;
            c.tap_err = tp.err;
            const pll::FracRun r = pll::frac_cold_start(p, c);
            const std::string where = at + " (" + tp.name + ")";
            if (!r.lock.pass()) case_fail = true;
            if (!r.recorded || !(r.lp.fc > 0)) {
                std::printf("note: %s F 0x%06x, %s: no record or no unity gain; lock %s; CPU %.1f s\n", at.c_str(), w.f,
                            tp.name.c_str(), r.lock.verdict().c_str(), r.cpu_s);
                ++missing;
                continue;
            }
            const pll::JitterEstimate je = pll::jitter(p, r.lp);
            const double tot = std::sqrt(je.rj_ps * je.rj_ps + r.jitter_ps * r.jitter_ps);
            std::printf("note: %s F 0x%06x, %s: band %d code %d vctrl %.4f V fc %.3f MHz PM %.2f deg; freq err %.4f ppm; "
                        "qn %.4f ps; rj %.4f ps (estimate: the run %.4f ps, the integer lines %.4f ps); largest spur %.2f dBc at %.4g MHz; "
                        "lock %s; CPU %.1f s\n",
                        at.c_str(), w.f, tp.name.c_str(), r.lp.band, r.lp.code, r.lp.vctrl, r.lp.fc / 1e6, r.lp.pm_deg,
                        r.freq_err_ppm, q.recorded ? q.jitter_ps : -1.0, tot, r.jitter_ps, je.rj_ps, r.spur_dbc,
                        r.spur_f / 1e6, r.lock.verdict().c_str(), r.cpu_s);
            ferr.more(r.freq_err_ppm, where);
            rj.more(tot, where);
            spur.more(r.spur_dbc, where + tone_offset(r.spur_f));
            bw_min.less(r.lp.fc, where);
            bw_max.more(r.lp.fc, where);
            pm_min.less(r.lp.pm_deg, where);
        }
        if (case_fail) {
            ++lock_fail;
            failed += " " + nf_text(w);
        }
    }
    std::printf("frac_lock_fail = %d\n", lock_fail);
    std::printf("note: frac_lock_fail: %s; the spread cases (19.0, 14.5) do not exist yet (no spread profile in the logic)\n",
                lock_fail ? ("cases that fail at N.F" + failed).c_str() : "every case locks and holds");
    if (missing) {
        std::fprintf(stderr, "pllmodel: %d runs left no record: no other fractional figure\n", missing);
        return 1;
    }
    std::printf("frac_freq_err_ppm = %.4f\n", ferr.value);
    std::printf("note: frac_freq_err_ppm greatest at %s\n", ferr.where.c_str());
    std::printf("frac_qn_ps = %.4f\n", qn.value);
    std::printf("note: frac_qn_ps greatest at %s (a line of the jitter budget, no row)\n", qn.where.c_str());
    // the modulator's own tones (design review F-8): a line, no row
    std::printf("frac_tone_ideal_dbc = %.3f\n", tone.value);
    std::printf("note: frac_tone_ideal_dbc (largest tone with ideal taps and a matched pump) greatest at %s\n",
                tone.where.c_str());
    std::printf("frac_rj_ps = %.4f\n", rj.value);
    std::printf("note: frac_rj_ps greatest at %s (an estimate: the integer mode's random lines with the run's "
                "quantisation, folding and tap tones, which are deterministic)\n", rj.where.c_str());
    std::printf("frac_spur_dbc = %.3f\n", spur.value);
    std::printf("note: frac_spur_dbc greatest at %s\n", spur.where.c_str());
    std::printf("frac_bw_min_mhz = %.4f\n", bw_min.value / 1e6);
    std::printf("note: frac_bw_min_mhz least at %s\n", bw_min.where.c_str());
    std::printf("frac_bw_max_mhz = %.4f\n", bw_max.value / 1e6);
    std::printf("note: frac_bw_max_mhz greatest at %s\n", bw_max.where.c_str());
    std::printf("frac_pm_min_deg = %.3f\n", pm_min.value);
    std::printf("note: frac_pm_min_deg least at %s\n", pm_min.where.c_str());
    std::printf("frac_cpu_s = %.2f\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::string usage =
        "usage: pllmodel corner PARAMS | pllmodel bands PARAMS | pllmodel noise PARAMS | pllmodel frac PARAMS | pllmodel replay PARAMS STEPFILE\n";
    try {
        if (argc == 3 && std::string(argv[1]) == "corner") return corner(argv[2]);
        if (argc == 3 && std::string(argv[1]) == "bands") return bands(argv[2]);
        if (argc == 3 && std::string(argv[1]) == "noise") return noise_table(argv[2]);
        if (argc == 3 && std::string(argv[1]) == "frac") return frac(argv[2]);
        if (argc == 4 && std::string(argv[1]) == "replay") return replay(argv[2], argv[3]);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "pllmodel: %s\n", e.what());
        return 1;
    }
    std::fputs(usage.c_str(), stderr);
    return 2;
}
