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
//   pllmodel noise PARAMS
//       The random-jitter estimate's phase noise by source at the corner's worst N (the N whose
//       estimate sets rj_ps), each N cold-started and taken 1 us after its lock flag as in corner.
//       Prints `# n N band B fout F rj_ps R (estimate)`, then `# f_hz ring tail load vtoi pump R ref
//       div buf total` and one line an offset, 100 kHz..125 MHz at 10 a decade: L(f) at the output,
//       dBc/Hz, each source as the estimate sums it (buf: the flat L(f) that integrates to noise.buf
//       over the band); total is their sum.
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
#include "frac_mod.hpp"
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

// Calibrated and locked (loop as cold_start left it), then the drift case to temp_far.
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

// The fractional mode's figures (frac.hpp; definitions, model.frac_*), all from the model's MASH
// 1-1 (frac_mod.hpp: the Verilated modulator is not in the logic yet) and the model's own band and
// fractional trim (the logic has no fractional calibration yet).
const double kFracNf[] = {14.0625, 15.99, 16.01, 16.5, 18.999};

int frac(const std::string& path) {
    const Params p = Params::load(path);
    const std::clock_t c0 = std::clock();
    const bool taps = p.has("taps.err");
    std::vector<double> tap_err(8, 0.0);
    if (taps) {
        tap_err = p.list("taps.err");
        if (tap_err.size() != 8) throw std::runtime_error("taps.err: eight tap errors needed");
    }
    double ferr = 0, qn = 0, qn_lin = 0, rj = 0, rj0 = 0, bw_min = 1e30, bw_max = 0, pm_min = 1e30, spur = -300, spur0 = -300;
    double qn_nf = 0, rj_nf = 0;
    for (double nf : kFracNf) {
        pll::FracCase c;
        c.nf = nf;
        c.pump_matched = true;
        const pll::FracResult q = pll::frac_run(p, c);
        c.pump_matched = false;
        c.tap_err = tap_err;
        const pll::FracResult r = pll::frac_run(p, c);
        const pll::JitterEstimate je = pll::jitter(p, r.lp);
        const double tot = std::sqrt(je.rj_ps * je.rj_ps + r.jitter_ps * r.jitter_ps);
        std::printf("note: N.F %.4f band %d code %d vctrl %.4f V fc %.3f MHz (target %.3f) PM %.2f deg: "
                    "freq err %.4f ppm; quantisation alone (taps ideal, pump matched) %.4f ps, linear estimate %.4f ps; "
                    "fitted pump, taps %s: %.4f ps, with the lines (%.4f ps) %.4f ps; largest tone %.1f dBc at %.4g MHz; CPU %.1f s\n",
                    nf, r.lp.band, r.lp.code, r.lp.vctrl, r.lp.fc / 1e6, pll::frac_fc_target(nf) / 1e6, r.lp.pm_deg,
                    q.freq_err_ppm, q.jitter_ps, q.lin_qn_ps, taps ? "measured" : "ideal", r.jitter_ps, je.rj_ps, tot,
                    r.spur_dbc, r.spur_f / 1e6, q.cpu_s + r.cpu_s);
        ferr = std::max({ferr, q.freq_err_ppm, r.freq_err_ppm});
        if (q.jitter_ps > qn) {
            qn = q.jitter_ps;
            qn_nf = nf;
            qn_lin = q.lin_qn_ps;
        }
        if (tot > (taps ? rj : rj0)) {
            (taps ? rj : rj0) = tot;
            rj_nf = nf;
        }
        bw_min = std::min(bw_min, r.lp.fc);
        bw_max = std::max(bw_max, r.lp.fc);
        pm_min = std::min(pm_min, r.lp.pm_deg);
    }
    // spurs at F = 1/8, 1/2 and 2^-10 (N' = 16)
    for (double fr : {0.125, 0.5, 1.0 / 1024}) {
        pll::FracCase c;
        c.nf = 16 + fr;
        c.tap_err = tap_err;
        const pll::FracResult r = pll::frac_run(p, c);
        std::printf("note: spur run N.F %.6f, taps %s: largest tone %.2f dBc at %.4g MHz, jitter %.4f ps; CPU %.1f s\n", c.nf,
                    taps ? "measured" : "ideal", r.spur_dbc, r.spur_f / 1e6, r.jitter_ps, r.cpu_s);
        (taps ? spur : spur0) = std::max(taps ? spur : spur0, r.spur_dbc);
    }
    // lock in fractional mode (F-1, F-2): the Verilated logic calibrates at the nearest integer N
    // (it has no fractional word, trim or LOL count yet) and closes the loop; from the first
    // reference edge with en_pump high the divider takes the MASH's commands and the PFD the window
    // pfd.wide_window_frac (the integer pfd.wide_window where the parameters have none: the pfd has
    // no frac_en yet). A case fails unless lock rises within 4 us of the loop closing and neither
    // drops nor meets LOL over the next 100 us.
    int lock_fail = 0;
    const double wfrac = p.has("pfd.wide_window_frac") ? p.get("pfd.wide_window_frac") : p.get("pfd.wide_window");
    for (double nf : kFracNf) {
        const std::clock_t cl = std::clock();
        Loop loop(p);
        pll::Mash11 mash = pll::Mash11::from_word(nf);
        const int n = static_cast<int>(std::lround(nf));
        double t_close = -1, t_lock = -1;
        bool drop = false, lol = false;
        loop.on_ref_edge([&](const Loop& l) {
            const pll::Pins pn = l.pins();
            if (t_close < 0 && pn.en_pump) {
                t_close = l.time();
                loop.set_frac(&mash);
                loop.set_tap_errors(tap_err);
                loop.set_wide_window(wfrac);
            }
            if (t_close < 0) return;
            if (t_lock < 0 && pn.lock) t_lock = l.time();
            if (t_lock >= 0 && l.time() <= t_lock + 100e-6) {
                drop = drop || !pn.lock;
                lol = lol || pn.lol;
            }
        });
        loop.release_reset(0);
        if (n != 19) loop.write_reg(0.1e-6, 0x0, n);
        loop.run_until(kLockWait, [&](const Loop& l) { return t_close >= 0 && l.time() > t_close + 4e-6; });
        if (t_lock >= 0) loop.run_until(t_lock + 100e-6);
        const bool fail = t_close < 0 || t_lock < 0 || t_lock - t_close > 4e-6 || drop || lol;
        std::printf("note: lock case N.F %.4f (logic at N %d, window %.1f ps): %s: closed at %.3f us, lock %s, drop %d, lol %d; CPU %.1f s\n",
                    nf, n, wfrac * 1e12, fail ? "FAIL" : "pass", t_close * 1e6,
                    t_lock < 0 ? "never" : (std::to_string((t_lock - t_close) * 1e6).substr(0, 6) + " us after").c_str(),
                    drop ? 1 : 0, lol ? 1 : 0, static_cast<double>(std::clock() - cl) / CLOCKS_PER_SEC);
        if (fail) ++lock_fail;
    }
    std::printf("note: the spread cases (19.0, 14.5) are not run: the model has no spread profile yet\n");
    // The Verilated modulator (rtl/frac_mod through pll_ctrl's P, S and step): a cold start with N'
    // and F written (0x0, then 0x5, 0x6, 0x7), the logic's own calibration (at the integer N', the
    // logic's trim) and the integer window; 4 us after the loop closes, the mean fout over 4096 fb
    // cycles and the output's jitter over 16384 reference cycles as in frac_run (taps ideal).
    double vl_ferr = 0;
    for (double nf : kFracNf) {
        const std::clock_t cl = std::clock();
        Loop loop(p);
        const int ni = static_cast<int>(nf);
        const long fw = std::lround((nf - ni) * 16777216.0);
        double t_close = -1;
        bool rec = false;
        const int ncyc = 16384;
        std::vector<double> xr, tfb, pfb;
        loop.on_ref_edge([&](const Loop& l) {
            if (t_close < 0 && l.pins().en_pump) t_close = l.time();
            if (rec && static_cast<int>(xr.size()) < ncyc) xr.push_back(l.ring_phase());
        });
        loop.on_fb_edge([&](const Loop& l) {
            if (rec && tfb.size() <= 4096) {
                tfb.push_back(l.time());
                pfb.push_back(l.ring_phase());
            }
        });
        loop.release_reset(0);
        if (ni != 19) loop.write_reg(0.1e-6, 0x0, ni);
        loop.write_reg(0.11e-6, 0x5, static_cast<int>(fw & 0xff));
        loop.write_reg(0.12e-6, 0x6, static_cast<int>((fw >> 8) & 0xff));
        loop.write_reg(0.13e-6, 0x7, static_cast<int>((fw >> 16) & 0xff));
        loop.run_until(kLockWait, [&](const Loop& l) { return t_close >= 0 && l.time() > t_close + 4e-6; });
        if (t_close < 0) {
            std::printf("note: Verilated modulator N.F %.4f: the loop never closed (cal_fail %d)\n", nf, loop.pins().cal_fail ? 1 : 0);
            vl_ferr = 1e9;
            continue;
        }
        rec = true;
        loop.run_until(loop.time() + (ncyc + 4) / p.get("fref"));
        if (tfb.size() <= 4096 || static_cast<int>(xr.size()) < ncyc) {
            std::printf("note: Verilated modulator N.F %.4f: fewer cycles recorded than asked\n", nf);
            vl_ferr = 1e9;
            continue;
        }
        const double fout = (pfb.back() - pfb.front()) / (tfb.back() - tfb.front());
        const double fe = std::fabs(fout / (nf * p.get("fref")) - 1) * 1e6;
        std::vector<double> th(xr.size());
        for (size_t k = 0; k < xr.size(); ++k) th[k] = 2 * M_PI * xr[k];
        const pll::FracSpectrum sp = pll::phase_spectrum(th, p.get("fref"), 4096);
        const double jit = pll::band_jitter_ps(sp, nf * p.get("fref"), 100e3, 125e6);
        const pll::LoopPoint lp = pll::linearise_nf(p, nf, loop.pins().band, loop.pins().code, loop.vctrl(), loop.temp());
        std::printf("note: Verilated modulator N.F %.4f: band %d code %d (the logic's, at N %d) vctrl %.4f V fc %.3f MHz "
                    "PM %.2f deg; lock %d lol %d; freq err %.4f ppm; output jitter (quantisation, fitted pump, taps ideal) %.4f ps, "
                    "linear estimate at that fc %.4f ps; CPU %.1f s\n",
                    nf, loop.pins().band, loop.pins().code, ni, loop.vctrl(), lp.fc / 1e6, lp.pm_deg, loop.pins().lock ? 1 : 0,
                    loop.pins().lol ? 1 : 0, fe, jit, lp.fc > 0 ? pll::quant_line_ps(p, lp, 8, 2) : -1.0,
                    static_cast<double>(std::clock() - cl) / CLOCKS_PER_SEC);
        vl_ferr = std::max(vl_ferr, fe);
    }
    std::printf("frac_vl_freq_err_ppm = %.4f\n", vl_ferr);
    std::printf("frac_lock_fail = %d\n", lock_fail);
    std::printf("frac_freq_err_ppm = %.4f\n", ferr);
    std::printf("frac_qn_ps = %.4f\n", qn);
    std::printf("frac_qn_lin_ps = %.4f\n", qn_lin);
    std::printf("note: frac_qn_ps at N.F %.4f; frac_qn_lin_ps the linear estimate at the same N.F (a check, no row)\n", qn_nf);
    if (taps) {
        std::printf("frac_rj_ps = %.4f\n", rj);
        std::printf("frac_spur_dbc = %.3f\n", spur);
    } else {
        std::printf("note: no taps.err in the parameters (the worst seed's tap errors, not measured by this bench): "
                    "frac_rj_ps and frac_spur_dbc not printed; the same with ideal taps: frac_rj_taps0_ps, frac_spur_taps0_dbc (no rows)\n");
        std::printf("frac_rj_taps0_ps = %.4f\n", rj0);
        std::printf("frac_spur_taps0_dbc = %.3f\n", spur0);
    }
    std::printf("note: frac_rj at N.F %.4f\n", rj_nf);
    std::printf("frac_bw_min_mhz = %.4f\n", bw_min / 1e6);
    std::printf("frac_bw_max_mhz = %.4f\n", bw_max / 1e6);
    std::printf("frac_pm_min_deg = %.3f\n", pm_min);
    std::printf("frac_cpu_s = %.2f\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    const std::string usage = "usage: pllmodel corner PARAMS | pllmodel noise PARAMS | pllmodel replay PARAMS STEPFILE\n";
    try {
        if (argc == 3 && std::string(argv[1]) == "corner") return corner(argv[2]);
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
