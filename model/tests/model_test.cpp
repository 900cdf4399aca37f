// model_test: the loop model's tests with known answers. Usage: model_test CASES_DIR PLLMODEL
// (tests/cases and build/bin/pllmodel). One line a test, `test NAME: pass` or `test NAME: FAIL why`,
// then `N passed, N failed`; the exit status is 1 if any failed.
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <stdexcept>
#include <random>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <unistd.h>

#include "../cp.hpp"
#include "../divider.hpp"
#include "../frac.hpp"
#include "../frac_mod.hpp"
#include "../lpf.hpp"
#include "../pfd.hpp"
#include "../ring.hpp"
#include "pll_model.hpp"

namespace {

int passed = 0, failed = 0;
std::string cases;

void check(const std::string& name, const std::function<std::string()>& body) {
    std::string why;
    try {
        why = body();
    } catch (const std::exception& e) {
        why = std::string("exception: ") + e.what();
    }
    if (why.empty()) {
        ++passed;
        std::printf("test %s: pass\n", name.c_str());
    } else {
        ++failed;
        std::printf("test %s: FAIL %s\n", name.c_str(), why.c_str());
    }
}

std::string fmt(const char* f, double a, double b) {
    char buf[200];
    std::snprintf(buf, sizeof buf, f, a, b);
    return buf;
}

pll::Params tt() { return pll::Params::load(cases + "/model_params_tt.txt"); }

// ---------------------------------------------------------------- filter
// A current step I into the released filter from rest. Z(s) = (1 + s R C1)/(s (C1 + C2)(1 + s R Cs)),
// so V(s) = I Z(s)/s and, by partial fractions of (1 + s a)/(s^2 (1 + s tau)) = 1/s^2 + (a - tau)/s
// - tau (a - tau)/(1 + s tau) with a = R C1, tau = R Cs:
//   v(t) = I/(C1 + C2) [t + R (C1 - Cs) (1 - exp(-t/(R Cs)))]
std::string filter_step() {
    const pll::Params p = tt();
    pll::Lpf lpf(p);
    const double R = 12e3, C1 = 7e-12, C2 = 0.35e-12, Cs = C1 * C2 / (C1 + C2), I = 10e-6;
    pll::Lpf::Drive d;
    d.i = I;
    lpf.v = lpf.u = 0.2;  // inside the clamp; the closed form is about the change
    double t = 0, worst = 0;
    const double dts[] = {1e-12, 7e-12, 50e-12, 0.3e-9, 1e-9, 2e-9};
    for (int k = 0; k < 30; ++k) {
        const double dt = dts[k % 6];
        lpf.step(dt, d);
        t += dt;
        const double v = 0.2 + I / (C1 + C2) * (t + R * (C1 - Cs) * (1 - std::exp(-t / (R * Cs))));
        worst = std::max(worst, std::fabs(lpf.v - v));
    }
    // one step over the whole time: the same state (the solution is exact, not stepped)
    pll::Lpf one(p);
    one.v = one.u = 0.2;
    one.step(t, d);
    worst = std::max(worst, std::fabs(one.v - lpf.v));
    if (t < 15e-9 || worst > 1e-9) return fmt("t %.3g s: worst error %.3g V", t, worst);
    return "";
}

// A preset (tap 0.35 V through the ladder's resistance into both nodes) from 0.2 V: against a
// fine fourth-order Runge-Kutta integration of the same two equations (lpf.hpp).
std::string filter_preset() {
    pll::Params p = tt();
    pll::Lpf lpf(p);
    const double R = 12e3, C1 = 7e-12, C2 = 0.35e-12, Rl = 190, Vt = 0.35;
    pll::Lpf::Drive d;
    d.preset = true;
    d.vt = Vt;
    lpf.v = lpf.u = 0.2;
    double x[2] = {0.2, 0.2};
    auto f = [&](const double* s, double* ds) {
        ds[0] = (-(s[0] - s[1]) / R - (s[0] - Vt) / Rl) / C2;
        ds[1] = ((s[0] - s[1]) / R - (s[1] - Vt) / Rl) / C1;
    };
    const double h = 0.02e-12;
    double worst = 0;
    for (int k = 1; k <= 10; ++k) {
        for (int i = 0; i < 1000; ++i) {
            double k1[2], k2[2], k3[2], k4[2], y[2];
            f(x, k1);
            for (int j = 0; j < 2; ++j) y[j] = x[j] + h / 2 * k1[j];
            f(y, k2);
            for (int j = 0; j < 2; ++j) y[j] = x[j] + h / 2 * k2[j];
            f(y, k3);
            for (int j = 0; j < 2; ++j) y[j] = x[j] + h * k3[j];
            f(y, k4);
            for (int j = 0; j < 2; ++j) x[j] += h / 6 * (k1[j] + 2 * k2[j] + 2 * k3[j] + k4[j]);
        }
        lpf.step(1000 * h, d);
        worst = std::max({worst, std::fabs(lpf.v - x[0]), std::fabs(lpf.u - x[1])});
    }
    if (worst > 1e-7) return fmt("worst error %.3g V against RK4 (v %.6f)", worst, lpf.v);
    return "";
}

// The clamp: a current into vctrl that would carry it past cp.clamp_hi holds it there.
std::string filter_clamp() {
    const pll::Params p = tt();
    pll::Lpf lpf(p);
    pll::Lpf::Drive d;
    d.i = 30e-6;
    lpf.v = lpf.u = 0.5;
    double t = 0;
    while (t < 50e-9) {
        lpf.update_clamp(d);
        const double tm = lpf.next_mode_change(d, 1e-9);
        const double dt = std::min(1e-9, std::max(tm, 1e-15));
        lpf.step(dt, d);
        t += dt;
        lpf.update_clamp(d);
    }
    if (lpf.clamped != 1 || std::fabs(lpf.v - 0.525) > 1e-9) return fmt("v %.6f V, clamped %g", lpf.v, lpf.clamped);
    return "";
}

// ---------------------------------------------------------------- loop gain by hand
// Icp = 20 uA (flat pump tables, code 40), Kvco = 5 GHz/V (a linear ring table), N = 19,
// R = 12 k, C1 = 7 pF, C2 = 0.35 pF, Tref = 4 ns. By hand:
//   Cs = C1 C2/(C1 + C2) = 0.33333 pF, R C1 = 84 ns, R Cs = 4.0 ns
//   |L(jw)| = Icp Kvco/(N (C1 + C2) w^2) sqrt(1 + (w R C1)^2)/sqrt(1 + (w R Cs)^2)
//   Icp Kvco/(N (C1 + C2)) = 20e-6 x 5e9/(19 x 7.35e-12) = 7.1608e14 s^-2; for w R C1 >> 1,
//   |L| ~ 7.1608e14 x 84e-9/w = 6.0150e7/w: w0 = 6.0150e7 rad/s. At w0: w R C1 = 5.053 gives
//   sqrt(1 + 1/5.053^2) = 1.0194, w R Cs = 0.2406 gives 1/sqrt(1 + 0.2406^2) = 0.9722: |L| = 0.9911.
//   Again at w = 5.962e7: 1.01975 x 0.97272 x 6.0150e7/5.962e7 = 1.00077, slope about -1.05 in
//   log-log: w = 5.962e7 (1 + 0.00077/1.05) = 5.9664e7 rad/s, fc = 9.496 MHz.
//   PM = atan(w R C1) - atan(w R Cs) - w Tref/2 = atan(5.0118) - atan(0.23866) - 0.11933 rad
//      = 78.716 - 13.422 - 6.837 = 58.46 deg.
std::string loop_gain_by_hand() {
    pll::Params p = tt();
    for (const char* k : {"cp.iup.c", "cp.idn.c"}) {
        p.set(std::string(k) + "20", std::vector<double>(5, 10e-6));
        p.set(std::string(k) + "40", std::vector<double>(5, 20e-6));
        p.set(std::string(k) + "63", std::vector<double>(5, 31.5e-6));
    }
    std::vector<double> f;
    for (double v : p.list("ring.vctrl")) f.push_back(4.75e9 + 5e9 * (v - 0.35));
    p.set(pll::ring_key(25, 5), f);
    const pll::LoopPoint lp = pll::linearise(p, 19, 5, 40, 0.35, 25);
    if (std::fabs(lp.kvco - 5e9) > 1e3 || std::fabs(lp.icp - 20e-6) > 1e-12)
        return fmt("Kvco %.6g, Icp %.6g", lp.kvco, lp.icp);
    if (std::fabs(lp.fc - 9.496e6) > 0.005e6 || std::fabs(lp.pm_deg - 58.46) > 0.02)
        return fmt("fc %.5g Hz, PM %.4f deg (hand: 9.496 MHz, 58.46 deg)", lp.fc, lp.pm_deg);
    return "";
}

// The three frequency-modulation lines (jitter estimate, linear.cpp): at 1 MHz, where noise.ring is
// a table point (-83 dBc/Hz), the ring line is L_ring (fout/fo)^2 |1/(1 + G)|^2, so the tails' gate
// line must be Kl^2 S_l / (2 f^2) times the same factor, the loads' gate line Kp^2 S_p / (2 f^2)
// times it, and the V-to-I line Kvco^2 S_v / (2 f^2)
// |1/(1 + G)|^2 (no carrier scaling: Kvco is the lock point's own); the estimate refuses a
// parameters file without the lines' keys.
std::string fm_lines_by_hand() {
    pll::Params p = tt();
    std::vector<double> f;
    for (double v : p.list("ring.vctrl")) f.push_back(4.75e9 + 5e9 * (v - 0.35));
    p.set(pll::ring_key(25, 5), f);
    const pll::LoopPoint lp = pll::linearise(p, 19, 5, 40, 0.35, 25);
    try {
        pll::jitter(p, lp);
        return "the estimate ran without noise.tail.kl";
    } catch (const std::runtime_error& e) {
        if (std::string(e.what()).find("noise.tail.kl") == std::string::npos) return std::string("error: ") + e.what();
    }
    const double kl = 30e9, sl = 4e-14, sv = 2.5e-16, kp = -13e9, sp = 1.2e-17, fo = 1e6;
    p.set("noise.tail.kl", kl);
    p.set("noise.fm.f", std::vector<double>{1e4, 1e6, 1e9});
    p.set("noise.tail.s", std::vector<double>{4e-10, sl, 4e-20});
    p.set("noise.vtoi.s", std::vector<double>{1e-14, sv, sv});
    p.set("noise.load.kp", kp);
    p.set("noise.load.s", std::vector<double>{1e-15, sp, sp});
    const std::vector<double> l = pll::noise_at(p, lp, fo);
    const double shape = l[0] / std::pow(10.0, -83.0 / 10);  // (fout/fo)^2 |1/(1 + G)|^2
    const double fscale = std::pow(lp.fout / p.get("noise.fo"), 2);
    const double want_tail = kl * kl * sl / (2 * fo * fo) * shape;
    const double want_vtoi = lp.kvco * lp.kvco * sv / (2 * fo * fo) * shape / fscale;
    const double want_load = kp * kp * sp / (2 * fo * fo) * shape;
    if (pll::noise_sources().at(1) != "tail" || std::fabs(l[1] / want_tail - 1) > 1e-9)
        return fmt("tail %.6g against %.6g by hand", l[1], want_tail);
    if (pll::noise_sources().at(2) != "load" || std::fabs(l[2] / want_load - 1) > 1e-9)
        return fmt("load %.6g against %.6g by hand", l[2], want_load);
    if (pll::noise_sources().at(3) != "vtoi" || std::fabs(l[3] / want_vtoi - 1) > 1e-9)
        return fmt("vtoi %.6g against %.6g by hand", l[3], want_vtoi);
    const pll::JitterEstimate je = pll::jitter(p, lp);
    if (!(je.tail_ps > 0) || !(je.vtoi_ps > 0) || !(je.load_ps > 0))
        return fmt("tail_ps %.4g vtoi_ps %.4g", je.tail_ps, je.vtoi_ps);
    const double rss = std::sqrt(std::pow(je.ring_ps, 2) + std::pow(je.tail_ps, 2) + std::pow(je.load_ps, 2) + std::pow(je.vtoi_ps, 2) +
                                 std::pow(je.cp_ps, 2) + std::pow(je.r_ps, 2) + std::pow(je.ref_ps, 2) +
                                 std::pow(je.div_ps, 2) + std::pow(je.buf_ps, 2));
    if (std::fabs(rss / je.rj_ps - 1) > 1e-12) return fmt("rj %.6g is not the RSS of its lines %.6g", je.rj_ps, rss);
    return "";
}

// ---------------------------------------------------------------- divider
// For every N = 12..23 (P = N >> 2, S = N & 3): ring cycles between consecutive fb edges = N over
// 20 periods, pclk periods of 5 for the first S prescaler cycles and 4 for the rest.
std::string divider_counts() {
    std::string bad;
    for (int n = 12; n <= 23; ++n) {
        pll::Divider div;
        div.start(0.0, n >> 2, n & 3, true);
        std::vector<double> fb;
        int fives = 0, rises = 0;
        double last_rise = 0;
        while (fb.size() < 21) {
            const bool rise = div.next_is_rise();
            const double phi = div.next_edge();
            if (div.edge()) fb.push_back(phi);
            if (rise) {
                if (std::lround(phi - last_rise) == 5) ++fives;
                last_rise = phi;
                ++rises;
            }
        }
        for (size_t k = 1; k < fb.size(); ++k)
            if (std::fabs(fb[k] - fb[k - 1] - n) > 1e-9) bad += " N" + std::to_string(n);
        if (fives != 21 * (n & 3)) bad += " mc(N" + std::to_string(n) + ")";
        (void)rises;
    }
    return bad.empty() ? "" : "wrong counts:" + bad;
}


// ---------------------------------------------------------------- fractional mode
// A fixed (c, a) sequence through the divider: each fb period is exactly 8 (N' + c) + a eighths of
// the ring's period; with tap errors e_j (and the ring at f), the period gains e_end - e_start
// times f, the change of the selected tap's error across it.
struct FixedSource : pll::FracSource {
    int n0 = 16, k = 0;
    std::vector<std::pair<int, int>> ca = {{0, 3}, {1, 7}, {-1, 0}, {0, 7}, {-1, 5}, {1, 1}, {0, 0}, {0, 4}};
    pll::FracCommand next() override {
        const auto& x = ca[k++ % ca.size()];
        return pll::FracCommand{n0 + x.first, x.second};
    }
};
std::string frac_divider_commanded() {
    std::string bad;
    for (int with_err = 0; with_err < 2; ++with_err) {
        FixedSource src;
        pll::Divider div;
        const double f = 4e9;
        const std::array<double, 8> err = {0, 1.1e-12, -0.7e-12, 2.3e-12, 0.4e-12, -1.9e-12, 0.8e-12, -0.3e-12};
        if (with_err) div.set_tap_errors(err);
        div.set_ring_freq(f);
        div.start(0.0, 4, 0, true);
        div.set_frac(&src);
        std::vector<double> fb;
        while (fb.size() < 40) {
            const double phi = div.next_edge();
            if (div.edge()) fb.push_back(phi);
        }
        // period k (fb[k] to fb[k+1]) runs the command taken at fb[k], the k-th; the tap that
        // makes fb[k] is the pointer after the steps of commands 0..k-1
        int tap = 0;
        for (size_t k = 0; k + 1 < fb.size(); ++k) {
            const auto& x = src.ca[k % src.ca.size()];
            double want = (8.0 * (src.n0 + x.first) + x.second) / 8.0;
            const int next = (tap + x.second) & 7;
            if (with_err) want += (err[next] - err[tap]) * f;
            tap = next;
            if (std::fabs(fb[k + 1] - fb[k] - want) > 1e-9) {
                bad += fmt(" period %.0f: %.6f", static_cast<double>(k), fb[k + 1] - fb[k]);
                break;
            }
        }
    }
    return bad.empty() ? "" : "fb periods not as commanded:" + bad;
}

// The modulator's bit-exact copy (model/frac_mod.hpp): from_word takes the nearest 24-bit F; the
// first command is {N, 0}; y in {-1, 0, 1, 2}, c in {-1, 0, 1}, a in 0..7, 8 (N + c) + a = 8 N + m;
// over 2^21 cycles the sum of m is 2^21 (8F + 2^-17) within 2 eighths of residue and 2^-22 eighths a
// cycle (the dither's offset, F[20:0] != 0), and 2^21 8F exactly at F = 1/2 (the MASH idle); and
// the FNV-1a hash of the first 2^16 commands equals the one the Verilated rtl/frac_mod gives
// (tb/frac_mod_bench.cpp, case kat) at 14.01 and 14.0625.
std::string fracmod_known() {
    {
        const pll::FracMod a = pll::FracMod::from_word(14.01), b = pll::FracMod::from_word(18.999999999);
        if (a.n() != 14 || a.f24() != 0x028f5c) return fmt("from_word(14.01): %.0f, F %.0f", a.n(), a.f24());
        if (b.n() != 19 || b.f24() != 0) return "from_word(18.999999999) is not 19.0";
    }
    for (const double nf : {15.99, 16.5}) {
        pll::FracMod m = pll::FracMod::from_word(nf);
        const pll::FracCommand c0 = m.next();
        if (c0.n != m.n() || c0.step != 0) return "the first command is not {N, 0}";
        const long n = 1L << 21;
        double sum = 0;
        for (long k = 0; k < n; ++k) {
            const pll::FracCommand c = m.next();
            const int mm = 8 * (c.n - m.n()) + c.step;
            if (c.step < 0 || c.step > 7 || c.n < m.n() - 1 || c.n > m.n() + 1) return "c or a out of range";
            if (m.last_y() < -1 || m.last_y() > 2) return fmt("y = %.0f", m.last_y(), 0);
            sum += mm;
        }
        const double want = 8 * (m.mean_ratio() - m.n()) * n;
        const double tol = (m.f24() & 0x1fffff) ? 2 + n / 4194304.0 : 0.0;
        if (std::fabs(sum - want) > tol) return fmt("sum of m %.2f, expected %.2f", sum, want);
    }
    const std::pair<double, unsigned long long> kat[] = {{14.01, 0x4cafe3491b41714cull}, {14.0625, 0xe7032b736fea91bbull}};
    for (const auto& k : kat) {
        pll::FracMod m = pll::FracMod::from_word(k.first);
        unsigned long long h = 1469598103934665603ull;
        for (int i = 0; i < (1 << 16); ++i) {
            const pll::FracCommand c = m.next();
            for (int v : {c.n, c.step}) {
                h ^= static_cast<unsigned long long>(v & 0xff);
                h *= 1099511628211ull;
            }
        }
        if (h != k.second) return fmt("N.F %.4f: hash %.0f differs from the logic's", k.first, static_cast<double>(h));
    }
    return "";
}

// Spectrum by hand: a phase tone of amplitude beta rad gives a spur of 20 log10(beta / 2) dBc; a
// white sequence of variance v sampled at fs integrates to v over 0..fs/2.
std::string spectrum_known() {
    const double fs = 250e6, beta = 1e-3, fo = 1e9;
    std::vector<double> x(16384);
    std::mt19937_64 g(7);
    std::normal_distribution<double> nd(0, 1e-4);
    for (size_t k = 0; k < x.size(); ++k) x[k] = beta * std::sin(2 * M_PI * 3.3e6 * k / fs) + nd(g);
    const pll::FracSpectrum sp = pll::phase_spectrum(x, fs, 4096);
    double where = 0;
    const double spur = pll::largest_spur_dbc(sp, 100e3, &where);
    if (std::fabs(spur - 20 * std::log10(beta / 2)) > 0.5 || std::fabs(where - 3.3e6) > 0.1e6)
        return fmt("spur %.2f dBc at %.4g Hz", spur, where);
    std::vector<double> w(16384);
    for (auto& v : w) v = nd(g);
    const pll::FracSpectrum sw = pll::phase_spectrum(w, fs, 4096);
    const double ps = pll::band_jitter_ps(sw, fo, 0, fs / 2);
    const double want = 1e-4 / (2 * M_PI * fo) * 1e12;
    if (std::fabs(ps / want - 1) > 0.05) return fmt("white: %.4g ps, expected %.4g", ps, want);
    return "";
}

// Two phase tones of unequal level, planted at known offsets (20 log10(beta / 2) dBc each), in
// both orders: the finder gives the larger one, its level within 0.5 dB and its offset within a
// bin; a record with a sample that is not a number, or a spectrum of too few bins, fails.
std::string spur_finder_both_orders() {
    const double fs = 250e6, f_a = fs / 256, f_b = 7.5e6;
    for (int order = 0; order < 2; ++order) {
        const double beta_a = order ? 2e-3 : 6e-3, beta_b = order ? 6e-3 : 2e-3;
        std::vector<double> x(16384);
        std::mt19937_64 g(11);
        std::normal_distribution<double> nd(0, 3e-5);
        for (size_t k = 0; k < x.size(); ++k)
            x[k] = beta_a * std::sin(2 * M_PI * f_a * k / fs) + beta_b * std::cos(2 * M_PI * f_b * k / fs) + nd(g);
        double where = 0;
        const double spur = pll::largest_spur_dbc(pll::phase_spectrum(x, fs, 4096), 100e3, &where);
        const double want = 20 * std::log10(6e-3 / 2), want_f = order ? f_b : f_a;
        if (std::fabs(spur - want) > 0.5 || std::fabs(where - want_f) > fs / 4096)
            return fmt("spur %.2f dBc at %.5g Hz", spur, where) + fmt(", expected %.2f dBc at %.5g Hz", want, want_f);
    }
    std::vector<double> bad(8192, 0.0);
    bad[100] = std::nan("");
    try {
        pll::phase_spectrum(bad, fs, 4096);
        return "a record with NaN gave a spectrum";
    } catch (const std::runtime_error&) {
    }
    pll::FracSpectrum few;
    few.f = {0, 1e6, 2e6};
    few.s = {1, 2, 1};
    try {
        pll::largest_spur_dbc(few, 0, nullptr);
        return "a spectrum of three bins gave a spur";
    } catch (const std::runtime_error&) {
    }
    return "";
}

// Mean frequency over fb edges: a ring 0.37 ppm above or below 16.01 fref, edges every 16.01 of
// its cycles (t = phi / f), reads 0.37 ppm both ways; one edge, unequal lengths or a NaN fail.
std::string mean_freq_err_known() {
    const double target = 16.01 * 250e6;
    for (double sign : {1.0, -1.0}) {
        const double f = target * (1 + sign * 0.37e-6);
        std::vector<double> t, phi;
        for (int k = 0; k <= 4096; ++k) {
            phi.push_back(100.25 + 16.01 * k);
            t.push_back(phi.back() / f);
        }
        const double e = pll::mean_freq_err_ppm(t, phi, target);
        if (std::fabs(e - 0.37) > 1e-6) return fmt("%.6f ppm at sign %+.0f, expected 0.37", e, sign);
    }
    const std::vector<std::vector<double>> bad_t = {{1e-9}, {1e-9, 2e-9}, {1e-9, std::nan("")}};
    const std::vector<std::vector<double>> bad_p = {{4.0}, {4.0}, {4.0, 20.0}};
    for (size_t i = 0; i < bad_t.size(); ++i) {
        try {
            pll::mean_freq_err_ppm(bad_t[i], bad_p[i], target);
            return "garbled edges " + std::to_string(i) + " gave a figure";
        } catch (const std::runtime_error&) {
        }
    }
    return "";
}

// The worst over the set: unequal values in both orders, the greatest and the least with the case
// that set each.
std::string worst_both_orders() {
    const std::vector<std::pair<double, std::string>> up = {{1.0, "a"}, {3.0, "b"}, {2.0, "c"}};
    for (int order = 0; order < 2; ++order) {
        pll::Worst hi{-1e30, ""}, lo{1e30, ""};
        for (size_t i = 0; i < up.size(); ++i) {
            const auto& v = up[order ? up.size() - 1 - i : i];
            hi.more(v.first, v.second);
            lo.less(v.first, v.second);
        }
        if (hi.value != 3.0 || hi.where != "b" || lo.value != 1.0 || lo.where != "a")
            return "greatest " + std::to_string(hi.value) + " at " + hi.where + ", least " + std::to_string(lo.value) + " at " + lo.where;
    }
    return "";
}

// The word a user writes: N' and F for N.F of the set and its ends (F = round(frac 2^24)); outside
// 14.0..19.0, and 19 with a fraction, refused. The set holds its 20 distinct words.
std::string frac_word_known() {
    const struct {
        double nf;
        int n;
        std::uint32_t f;
    } known[] = {{14.0625, 14, 0x100000}, {16 + 1.0 / 1024, 16, 0x004000}, {19 - 1.0 / 1024, 18, 0xffc000},
                 {18.999, 18, 16760439}, {14.0, 14, 0}, {19.0, 19, 0}, {14.999999999999, 15, 0}};
    for (const auto& k : known) {
        const pll::FracWord w = pll::frac_word(k.nf);
        if (w.n != k.n || w.f != k.f) return fmt("N.F %.12g gave N %.0f", k.nf, w.n) + fmt(" F %.0f (expected %.0f)", w.f, k.f);
    }
    for (double nf : {13.99, 19.001, 18.9999999999}) {
        try {
            pll::frac_word(nf);
            if (nf != 18.9999999999) return fmt("N.F %.10g taken", nf, 0);
        } catch (const std::runtime_error&) {
            if (nf == 18.9999999999) return "18.9999999999 (19.0 when rounded) refused";
        }
    }
    const std::vector<double> set = pll::frac_set();
    std::vector<double> words;
    for (double nf : set) words.push_back(pll::frac_word(nf).value());
    std::sort(words.begin(), words.end());
    if (set.size() != 20 || std::unique(words.begin(), words.end()) != words.end()) return "the set is not 20 distinct words";
    return "";
}

// The stated tap patterns sit at the specification's 3 ps between adjacent taps (7 to 0 included);
// taps.err, when given, replaces both, and one of seven values fails.
std::string tap_patterns_at_limit() {
    pll::Params p = tt();
    const auto pats = pll::tap_patterns(p);
    if (pats.size() != 2) return "not two patterns";
    for (const auto& tp : pats)
        if (std::fabs(pll::adjacent_spacing_max(tp.err) - 3e-12) > 1e-18)
            return tp.name + ": adjacent error " + std::to_string(pll::adjacent_spacing_max(tp.err) * 1e12) + " ps";
    if (std::fabs(pll::adjacent_spacing_max({0, 0, 0, 0, 0, 0, 0, 1e-12}) - 1e-12) > 1e-18) return "the pair 7 to 0 not counted";
    p.set("taps.err", std::vector<double>{0, 1e-12, 0, 0, 0, 0, 0, 0});
    const auto one = pll::tap_patterns(p);
    if (one.size() != 1 || one[0].name != "taps.err" || one[0].err[1] != 1e-12) return "taps.err not used alone";
    p.set("taps.err", std::vector<double>(7, 0.0));
    try {
        pll::tap_patterns(p);
        return "seven tap errors taken";
    } catch (const std::runtime_error&) {
    }
    return "";
}

// The lock judgement on edge sequences at 250 MHz (closing at edge 10): lock at 4.000 us after
// closing held 100 us passes; lock one edge later, a drop or LOL in the hold, a run that ends
// before the hold is over, and a loop that never closes fail.
std::string lock_watch_known() {
    const double tref = 4e-9;
    // (lock edge after closing, edge of a drop or -1, edge of LOL or -1, edges run after closing)
    struct Seq {
        long lock_at, drop_at, lol_at, run;
        bool pass;
    } seqs[] = {{1000, -1, -1, 1000 + 25000, true}, {1001, -1, -1, 1001 + 25000, false}, {300, 9000, -1, 30000, false},
                {300, -1, 25300, 30000, false},     {300, -1, -1, 300 + 24999, false},  {-1, -1, -1, 0, false}};
    for (const auto& q : seqs) {
        pll::LockWatch w(250e6);
        const long close = q.run > 0 ? 10 : 1L << 40;
        for (long k = 0; k <= 10 + std::max(q.run, 2000L); ++k) {
            const long i = k - close;
            const bool en = i >= 0, lock = en && q.lock_at >= 0 && i >= q.lock_at && i != q.drop_at;
            w.ref_edge(k * tref, en, lock, en && i == q.lol_at);
            if (k >= 10 + q.run && q.run > 0) break;
        }
        if (w.pass() != q.pass) return fmt("lock at %.0f, drop at %.0f: ", q.lock_at, q.drop_at) + w.verdict();
    }
    return "";
}

// The loop under the logic with F written (hand-estimated parameters, N.F = 16.01): the pfd's
// window is pfd.wide_window until frac_en rises and pfd.wide_window_frac after; without that key
// the run fails, naming it, when frac_en rises (an integer start never reads it: cold_start_n17).
std::string window_follows_frac_en() {
    auto start = [](pll::Loop& loop) {
        const long fw = std::lround(0.01 * 16777216.0);
        loop.release_reset(0);
        loop.write_reg(0.1e-6, 0x0, 16);
        loop.write_reg(0.11e-6, 0x5, static_cast<int>(fw & 0xff));
        loop.write_reg(0.12e-6, 0x6, static_cast<int>((fw >> 8) & 0xff));
        loop.write_reg(0.13e-6, 0x7, static_cast<int>((fw >> 16) & 0xff));
    };
    {
        pll::Loop loop(tt());
        start(loop);
        try {
            loop.run_until(10e-6);
            return "ran 10 us in fractional mode without pfd.wide_window_frac";
        } catch (const std::runtime_error& e) {
            if (std::string(e.what()).find("missing key pfd.wide_window_frac") == std::string::npos)
                return std::string("error does not name the key: ") + e.what();
        }
    }
    pll::Params p = tt();
    p.set("pfd.wide_window_frac", 70e-12);
    pll::Loop loop(p);
    start(loop);
    loop.run_until(0.05e-6);
    if (loop.frac_en() || loop.wide_window() != 25e-12) return fmt("at 0.05 us frac_en %.0f, window %.4g s", loop.frac_en(), loop.wide_window());
    if (!loop.run_until(10e-6, [](const pll::Loop& l) { return l.frac_en(); })) return "frac_en never rose";
    if (loop.wide_window() != 70e-12) return fmt("window %.4g s with frac_en high", loop.wide_window(), 0);
    return "";
}

// A fractional case (hand-estimated parameters with a 70 ps fractional window, N.F = 16.01, pump
// matched, taps ideal, 4096 cycles): the record is complete, the mean fout over 4096 fb cycles is
// N.F fref within 1 ppm, and the quantisation line agrees with its linear estimate at the run's
// lock point within 30 %.
std::string frac_cold_start_16_01() {
    pll::Params p = tt();
    p.set("pfd.wide_window_frac", 70e-12);
    pll::FracCase c;
    c.nf = 16.01;
    c.pump_matched = true;
    c.watch_lock = false;
    c.cycles = 4096;
    const pll::FracRun r = pll::frac_cold_start(p, c);
    if (!r.recorded || !(r.lp.fc > 0)) return "no record: " + r.lock.verdict();
    if (!(r.freq_err_ppm <= 1)) return fmt("mean fout off by %.4g ppm", r.freq_err_ppm, 0);
    const double lin = pll::quant_line_ps(p, r.lp, 8, 2);
    if (!(std::fabs(r.jitter_ps / lin - 1) < 0.3)) return fmt("quantisation %.4g ps, linear %.4g ps", r.jitter_ps, lin);
    return "";
}

// The Verilated modulator drives the divider (pll_ctrl's P, S and step through the loop's fb
// edges): a cold start with N' = 16 and F = 0.01 written (hand-estimated parameters); 4 us after
// the loop closes, the mean fout over 4096 fb cycles is 16.01 fref within 1 ppm, and phsel took
// steps (the fb periods are not all whole ring periods).
std::string frac_verilated_mean() {
    pll::Params p = tt();
    p.set("pfd.wide_window_frac", 70e-12);
    pll::Loop loop(p);
    const long fw = std::lround(0.01 * 16777216.0);
    double t_close = -1;
    bool rec = false;
    std::vector<double> tfb, pfb;
    loop.on_ref_edge([&](const pll::Loop& l) {
        if (t_close < 0 && l.pins().en_pump) t_close = l.time();
    });
    loop.on_fb_edge([&](const pll::Loop& l) {
        if (rec && tfb.size() <= 4096) {
            tfb.push_back(l.time());
            pfb.push_back(l.ring_phase());
        }
    });
    loop.release_reset(0);
    loop.write_reg(0.1e-6, 0x0, 16);
    loop.write_reg(0.11e-6, 0x5, static_cast<int>(fw & 0xff));
    loop.write_reg(0.12e-6, 0x6, static_cast<int>((fw >> 8) & 0xff));
    loop.write_reg(0.13e-6, 0x7, static_cast<int>((fw >> 16) & 0xff));
    loop.run_until(20e-6, [&](const pll::Loop& l) { return t_close >= 0 && l.time() > t_close + 4e-6; });
    if (t_close < 0) return "the loop never closed";
    rec = true;
    loop.run_until(loop.time() + 4200 * 4e-9);
    if (tfb.size() <= 4096) return "fewer than 4097 fb edges";
    int frac_periods = 0;
    for (size_t k = 1; k < pfb.size(); ++k) {
        const double d = pfb[k] - pfb[k - 1];
        if (std::fabs(d - std::round(d)) > 0.06) ++frac_periods;
    }
    const double fout = (pfb.back() - pfb.front()) / (tfb.back() - tfb.front());
    const double err = std::fabs(fout / (16.01 * 250e6) - 1) * 1e6;
    if (!(err <= 1)) return fmt("mean fout off by %.4g ppm", err, 0);
    if (frac_periods == 0) return "no fb period with phsel's steps";
    return "";
}

// ---------------------------------------------------------------- PFD
// wide (pfd.wide_window = 25 ps in the hand-estimated set): a 40 ps one-sided pulse sets the latch,
// which the output takes at the falling reference edge; a 10 ps error leaves it low. The pair's
// theta is t_fb - t_ref, and the reset comes pfd.reset (45 ps) after the later edge.
std::string pfd_wide() {
    pll::Pfd pfd(tt());
    pfd.set_en(true);
    pfd.ref_edge(0);
    pfd.fb_edge(40e-12);
    if (std::fabs(pfd.reset_at - 85e-12) > 1e-18) return fmt("reset at %.4g s (expected %.4g)", pfd.reset_at, 85e-12);
    pll::Pfd::Pair pr = pfd.reset(pfd.reset_at);
    if (std::fabs(pr.theta - 40e-12) > 1e-18) return fmt("theta %.4g s (expected %.4g)", pr.theta, 40e-12);
    pfd.ref_fall(2e-9);
    if (!pfd.wide) return "wide low after a 40 ps error";
    pfd.fb_edge(3.99e-9);
    pfd.ref_edge(4e-9);
    pr = pfd.reset(pfd.reset_at);
    if (std::fabs(pr.theta + 10e-12) > 1e-18) return fmt("theta %.4g s (expected %.4g)", pr.theta, -10e-12);
    pfd.ref_fall(6e-9);
    if (pfd.wide) return "wide high after a 10 ps error";
    pfd.set_en(false);
    pfd.ref_edge(8e-9);
    if (pfd.up) return "up set with en low";
    return "";
}

// ---------------------------------------------------------------- the event loop, no logic
// The first cycle of the replay's phase step, against its closed form. A linear ring (band 5:
// f = 4.75 GHz + 5 GHz/V (vctrl - 0.35 V)), flat pump currents (20 uA at code 40), no leakage,
// The hand-estimated set for a manual step: band 5 a straight line through 4.75 GHz at 0.35 V
// (5 GHz/V), no leakage, and the pump's tables flat at `unit` A a code (Iup = Idn = code x unit at
// every vctrl, as the tables at codes 20, 40, 63 give it).
pll::Params step_set(double unit) {
    pll::Params p = tt();
    p.set("lpf.leak", 0.0);
    for (const char* k : {"cp.iup.c", "cp.idn.c"})
        for (int c : {20, 40, 63}) p.set(std::string(k) + std::to_string(c), std::vector<double>(5, c * unit));
    std::vector<double> f;
    for (double v : p.list("ring.vctrl")) f.push_back(4.75e9 + 5e9 * (v - 0.35));
    p.set(pll::ring_key(25, 5), f);
    return p;
}

// A manual loop on step_set at vctrl 0.35 V (both nodes), band 5, code 40, N 19, pump off; the
// reference's grid edge 1 (5 ns) moved to 3.8 ns, 200 ps before fb's first edge (4.000 ns).
void step_start(pll::Loop& loop, pll::Pins& pins) {
    loop.set_state(0.35, 0.35);
    pins.band = 5;
    pins.code = 40;
    pins.pre = 0;
    pins.en_pump = false;
    pins.p = 4;
    pins.s = 3;
    loop.set_pins(pins);
    loop.ref_phase_step(0, 3.8e-9 - 5e-9);
}

// vctrl = 0.35 V on both nodes: the ring runs at f0 = 4.75 GHz, so the divider's first fb edge
// would come at N/f0 = 4.000 ns; the reference's is put 200 ps before it (3.8 ns). From the
// reference edge up alone drives I into the filter, so (lpf.hpp, released)
//   dv(tau) = I/(C1 + C2) [tau + R (C1 - Cs)(1 - exp(-tau/(R Cs)))]
// and the ring gains Kvco int_0^T dv, so fb comes at T after the reference edge where
//   f0 T + Kvco J(T) = f0 x 200 ps,  J(T) = I/(C1 + C2) [T^2/2 + R (C1 - Cs)(T - R Cs (1 - exp(-T/(R Cs))))]
// (Newton on T below; about 198.8 ps). theta(0) = T.
std::string first_cycle_closed_form() {
    pll::Loop loop(step_set(0.5e-6), pll::Loop::Control::Manual);
    pll::Pins pins;
    step_start(loop, pins);
    loop.run_until(3.3e-9);
    pins.en_pump = true;
    loop.set_pins(pins);
    loop.run_until(6e-9);
    if (loop.phase_errors().empty()) return "no PFD pair";
    const double th = loop.phase_errors()[0].theta, t_ref = loop.phase_errors()[0].t_ref;
    const double f0 = 4.75e9, K = 5e9, I = 20e-6, R = 12e3, C1 = 7e-12, C2 = 0.35e-12, Cs = C1 * C2 / (C1 + C2);
    auto J = [&](double T) {
        return I / (C1 + C2) * (T * T / 2 + R * (C1 - Cs) * (T - R * Cs * (1 - std::exp(-T / (R * Cs)))));
    };
    auto dJ = [&](double T) { return I / (C1 + C2) * (T + R * (C1 - Cs) * (1 - std::exp(-T / (R * Cs)))); };
    double T = 200e-12;
    for (int i = 0; i < 20; ++i) T -= (f0 * T + K * J(T) - f0 * 200e-12) / (f0 + K * dJ(T));
    if (std::fabs(t_ref - 3.8e-9) > 1e-18) return fmt("reference edge at %.6g s (expected %.6g)", t_ref, 3.8e-9);
    if (std::fabs(th - T) > 1e-15) return fmt("theta(0) %.6f ps, closed form %.6f ps", th * 1e12, T * 1e12);
    return "";
}

// Reference edges moved one by one (Loop::ref_edge_shifts), with the pump's currents at zero so that
// vctrl holds: the ring at 0.35 V runs at 4.75 GHz, fb every N/f0 = 4.000 ns = Tref from 4.000 ns,
// the reference's edge 1 put 200 ps before it (3.8 ns) and then moved by 0, +15, -15 ps, the rest on
// the grid: theta(k) = t_fb - t_ref = 200, 185, 215, 200, 200 ps and t_ref(k) = 3.8 ns + k Tref + shift.
std::string ref_edge_shifts_one_by_one() {
    pll::Loop loop(step_set(0.0), pll::Loop::Control::Manual);
    pll::Pins pins;
    step_start(loop, pins);
    loop.ref_edge_shifts(3.8e-9 - 1e-9, {0.0, 15e-12, -15e-12});
    loop.run_until(3.3e-9);
    pins.en_pump = true;
    loop.set_pins(pins);
    loop.run_until(3.8e-9 + 4.5 * 4e-9);
    const auto& e = loop.phase_errors();
    const double shift[5] = {0, 15e-12, -15e-12, 0, 0};
    if (e.size() < 5) return fmt("%g PFD pairs (expected %g)", static_cast<double>(e.size()), 5.0);
    for (int k = 0; k < 5; ++k) {
        const double tr = 3.8e-9 + k * 4e-9 + shift[k];
        if (std::fabs(e[k].t_ref - tr) > 1e-16) return fmt("reference edge at %.6g s (expected %.6g)", e[k].t_ref, tr);
        if (std::fabs(e[k].theta - (200e-12 - shift[k])) > 1e-15)
            return fmt("theta %.6f ps (expected %.6f ps)", e[k].theta * 1e12, (200e-12 - shift[k]) * 1e12);
    }
    return "";
}

// ---------------------------------------------------------------- with the Verilated logic
// A cold start at N = 17 with the hand-estimated set locks within the 4 us budget, N reads back,
// and the ring ends at N fref (within 0.1 %).
std::string cold_start_n17() {
    const pll::Params p = tt();
    pll::Loop loop(p);
    loop.release_reset(0);
    loop.write_reg(0.1e-6, 0x0, 17);
    if (!loop.run_until(4e-6, [](const pll::Loop& l) { return l.pins().lock; })) return "no lock within 4 us";
    loop.run_until(loop.time() + 0.5e-6);
    if (loop.read_reg(0) != 17 || loop.n() != 17) return fmt("register N %g, divider N %g", loop.read_reg(0), loop.n());
    if (std::fabs(loop.ring_freq() / (17 * 250e6) - 1) > 1e-3) return fmt("ring %.6g Hz, lock time %.3g s", loop.ring_freq(), loop.lock_time());
    return "";
}

// ---------------------------------------------------------------- parameters file
std::string params_fail(const std::string& file, const std::string& expect) {
    try {
        pll::Params::load(cases + "/" + file);
    } catch (const std::runtime_error& e) {
        const std::string what = e.what();
        if (what.find(expect) == std::string::npos) return "error does not name " + expect + ": " + what;
        return "";
    }
    return file + " loaded";
}

// The replay's step from the hand-estimated set: theta(0) is the 200 ps step (less the phase the
// ring gains while up runs before fb, about 1 ps), the loop takes it up and settles to its static
// offset (under 3 ps) within 0.5 us, and the ring ends at N fref.
std::string replay_settles(const std::string& pllmodel) {
    const std::string cmd = pllmodel + " replay " + cases + "/model_params_tt.txt " + cases + "/model_step.txt";
    FILE* f = popen(cmd.c_str(), "r");
    if (!f) return "cannot run " + cmd;
    char line[256];
    std::vector<double> th;
    bool speed = false;
    while (std::fgets(line, sizeof line, f)) {
        int k;
        double v;
        if (std::sscanf(line, "theta %d %lf", &k, &v) == 2) th.push_back(v);
        if (std::string(line).rfind("model_speed_s = ", 0) == 0) speed = true;
    }
    const int rc = pclose(f);
    if (rc != 0 || th.size() != 125 || !speed) return "exit " + std::to_string(rc) + ", " + std::to_string(th.size()) + " rows";
    if (std::fabs(th[0] - 200) > 3) return fmt("theta(0) %.3f ps, expected about 200 (%g)", th[0], 0);
    for (size_t k = 115; k < th.size(); ++k)
        if (std::fabs(th[k]) > 3) return fmt("theta(%g) %.3f ps after 0.5 us", k, th[k]);
    return "";
}

// A parameters file with a missing key: pllmodel corner prints no figure and exits non-zero.
std::string corner_refuses(const std::string& pllmodel) {
    const std::string cmd = pllmodel + " corner " + cases + "/model_params_missing.txt 2>/dev/null";
    FILE* f = popen(cmd.c_str(), "r");
    if (!f) return "cannot run " + cmd;
    char line[256];
    std::string out;
    while (std::fgets(line, sizeof line, f)) out += line;
    const int rc = pclose(f);
    if (rc == 0) return "exit 0";
    if (out.find(" = ") != std::string::npos) return "printed a figure: " + out;
    return "";
}

// ---------------------------------------------------------------- the replay's keys only
// The replay reads only its own keys (params.hpp): vdd, fref, temp, ring.vctrl and the replay's
// band at temp, cp.vctrl and the pump's tables at its code (or at 20 40 63), the clamp, pfd.reset,
// the filter and its leakage. Files written from the hand-estimated set (model_params_tt.txt) to
// a temporary folder: the set cut to those keys (band 12 at 25 C, the step's), the same with the
// pump's tables at the step's code 31 only (linear between 20 and 40, as the model interpolates),
// and the cut set less one key the replay reads.

// pllmodel replay PARAMS STEP: exit status, theta rows and the stdout/stderr text
struct ReplayRun {
    int rc = -1;
    std::vector<double> theta;
    std::string out;
};
ReplayRun run_replay(const std::string& pllmodel, const std::string& params) {
    ReplayRun r;
    const std::string cmd = pllmodel + " replay " + params + " " + cases + "/model_step.txt 2>&1";
    FILE* f = popen(cmd.c_str(), "r");
    if (!f) return r;
    char line[512];
    while (std::fgets(line, sizeof line, f)) {
        int k;
        double v;
        if (std::sscanf(line, "theta %d %lf", &k, &v) == 2) r.theta.push_back(v);
        r.out += line;
    }
    r.rc = pclose(f);
    return r;
}

// The hand-estimated set as text, each line kept if keep(key) says so.
std::string cut_params(const std::function<bool(const std::string&)>& keep) {
    FILE* f = std::fopen((cases + "/model_params_tt.txt").c_str(), "r");
    if (!f) throw std::runtime_error("cannot read model_params_tt.txt");
    std::string text;
    char line[4096];
    while (std::fgets(line, sizeof line, f)) {
        std::string l = line, key = l.substr(0, l.find('='));
        key.erase(key.find_last_not_of(" \t\r\n") + 1);
        if (l[0] == '#' || l.find('=') == std::string::npos || keep(key)) text += l;
    }
    std::fclose(f);
    return text;
}

// A file in a temporary folder of its own, removed with the object.
struct TmpFile {
    std::string dir, path;
    TmpFile(const std::string& name, const std::string& text) {
        char d[] = "/tmp/model_test.XXXXXX";
        if (!mkdtemp(d)) throw std::runtime_error("no temporary folder");
        dir = d;
        path = dir + "/" + name;
        FILE* f = std::fopen(path.c_str(), "w");
        if (!f) throw std::runtime_error("cannot write " + path);
        std::fputs(text.c_str(), f);
        std::fclose(f);
    }
    ~TmpFile() {
        std::remove(path.c_str());
        rmdir(dir.c_str());
    }
};

bool replay_key(const std::string& k) {
    for (const char* r : {"corner", "vdd", "fref", "temp", "ring.vctrl", "ring.f.t25.b12", "cp.vctrl", "cp.iup.c20",
                          "cp.idn.c20", "cp.iup.c40", "cp.idn.c40", "cp.iup.c63", "cp.idn.c63", "cp.clamp_lo",
                          "cp.clamp_hi", "cp.q0", "pfd.reset", "lpf.r", "lpf.c1", "lpf.c2", "lpf.leak"})
        if (k == r) return true;
    return false;
}

// The cut set runs and gives the complete set's theta(k) exactly; `corner` still refuses it.
std::string replay_only_keys(const std::string& pllmodel) {
    const ReplayRun full = run_replay(pllmodel, cases + "/model_params_tt.txt");
    const TmpFile tf("replay_params.txt", cut_params(replay_key));
    const std::string cut = tf.path;
    const ReplayRun r = run_replay(pllmodel, cut);
    if (r.rc != 0 || r.theta.size() != 125 || r.out.find("model_speed_s = ") == std::string::npos)
        return "exit " + std::to_string(r.rc) + ", " + std::to_string(r.theta.size()) + " rows: " + r.out.substr(0, 200);
    if (full.theta.size() != r.theta.size()) return "the complete set gave " + std::to_string(full.theta.size()) + " rows";
    for (size_t k = 0; k < r.theta.size(); ++k)
        if (r.theta[k] != full.theta[k]) return fmt("theta(%g) %.4f ps, complete set's differs", k, r.theta[k]);
    const std::string cmd = pllmodel + " corner " + cut + " 2>/dev/null";
    FILE* f = popen(cmd.c_str(), "r");
    if (!f) return "cannot run " + cmd;
    char line[256];
    std::string out;
    while (std::fgets(line, sizeof line, f)) out += line;
    if (pclose(f) == 0 || out.find(" = ") != std::string::npos) return "corner took the replay's keys only";
    return "";
}

// The static phase offset that the pump's switching charge makes (design review R-30): with up and
// dn matched (Iup = Idn = code x 0.5 uA at every vctrl, 15.5 uA at the step's code 31), no leakage
// and cp.q0 = -0.1 fC a reset, the charge a cycle Icp theta + q0 is zero at theta = -q0 / Icp =
// 6.452 ps: the replay's 200 ps step settles there (within 0.1 ps over the last ten cycles); with
// cp.q0 = +0.1 fC at -6.452 ps.
std::string replay_carries_offset(const std::string& pllmodel) {
    for (double q0 : {-0.1e-15, 0.1e-15}) {
        std::string text = cut_params([](const std::string& k) {
            return k.rfind("cp.iup.", 0) != 0 && k.rfind("cp.idn.", 0) != 0 && k != "cp.q0" && k != "lpf.leak";
        });
        char buf[512];
        std::snprintf(buf, sizeof buf,
                      "cp.iup.c20 = 10e-6 10e-6 10e-6 10e-6 10e-6\ncp.idn.c20 = 10e-6 10e-6 10e-6 10e-6 10e-6\n"
                      "cp.iup.c40 = 20e-6 20e-6 20e-6 20e-6 20e-6\ncp.idn.c40 = 20e-6 20e-6 20e-6 20e-6 20e-6\n"
                      "cp.iup.c63 = 31.5e-6 31.5e-6 31.5e-6 31.5e-6 31.5e-6\ncp.idn.c63 = 31.5e-6 31.5e-6 31.5e-6 31.5e-6 31.5e-6\n"
                      "lpf.leak = 0\ncp.q0 = %.6g\n", q0);
        text += buf;
        const TmpFile tf("offset_params.txt", text);
        const ReplayRun r = run_replay(pllmodel, tf.path);
        if (r.rc != 0 || r.theta.size() != 125) return "exit " + std::to_string(r.rc) + ": " + r.out.substr(0, 200);
        const double expect = -q0 / 15.5e-6 * 1e12;
        for (size_t k = 115; k < r.theta.size(); ++k)
            if (std::fabs(r.theta[k] - expect) > 0.1) return fmt("theta(%g) %.4f ps", k, r.theta[k]) + fmt(", expected %.4f ps (by %g)", expect, q0);
    }
    return "";
}

// The pump's tables at the step's code only: theta(k) as the complete set's, within 1e-6 ps.
std::string replay_code_table(const std::string& pllmodel) {
    const pll::Params p = tt();
    std::string text = cut_params([](const std::string& k) { return replay_key(k) && k.rfind("cp.i", 0) != 0; });
    for (const char* k : {"cp.iup.c", "cp.idn.c"}) {
        const auto& a = p.list(std::string(k) + "20");
        const auto& b = p.list(std::string(k) + "40");
        text += std::string(k) + "31 =";
        for (size_t i = 0; i < a.size(); ++i) {
            char buf[64];
            std::snprintf(buf, sizeof buf, " %.17g", a[i] + (b[i] - a[i]) * 11 / 20);
            text += buf;
        }
        text += "\n";
    }
    const ReplayRun full = run_replay(pllmodel, cases + "/model_params_tt.txt");
    const TmpFile tf("replay_params.txt", text);
    const ReplayRun r = run_replay(pllmodel, tf.path);
    if (r.rc != 0 || r.theta.size() != 125 || full.theta.size() != 125)
        return "exit " + std::to_string(r.rc) + ", " + std::to_string(r.theta.size()) + " rows: " + r.out.substr(0, 200);
    for (size_t k = 0; k < r.theta.size(); ++k)
        if (std::fabs(r.theta[k] - full.theta[k]) > 1e-6) return fmt("theta(%g) %.6f ps differs", k, r.theta[k]);
    return "";
}

// The cut set less one key the replay reads: no figure, a non-zero exit, the key named.
std::string replay_missing(const std::string& pllmodel, const std::string& key) {
    const TmpFile tf("replay_params.txt", cut_params([&](const std::string& k) { return replay_key(k) && k != key; }));
    const ReplayRun r = run_replay(pllmodel, tf.path);
    if (r.rc == 0) return "exit 0 without " + key;
    if (r.out.find(" = ") != std::string::npos) return "printed a figure without " + key;
    if (r.out.find("missing key " + key) == std::string::npos) return "error does not name " + key + ": " + r.out;
    return "";
}

// ---------------------------------------------------------------- the far ends' tables
// The ring's tables at the far ends of 0..105 C may hold some bands only (params.hpp). The
// hand-estimated set less band 7 at 105 C and at 0 C loads; band 7 at 25 C is its own table's
// point at VM (0.35 V, the fourth point); wherever band 7 needs a far end (at 105, 60, 10 and 0 C,
// and beyond the range) f and Kvco throw, naming the missing key; band 8 at 65 C, halfway between
// 25 and 105 C, is the mean of its two table points at VM, exactly as the complete set gives it.
std::string ring_far_band_missing() {
    const pll::Params p = pll::Params::parse(
        cut_params([](const std::string& k) { return k != "ring.f.t105.b7" && k != "ring.f.t0.b7"; }), "cut set");
    const pll::Params full = tt();
    const pll::Ring ring(p), ring_full(full);
    const double vm = 0.35;
    const double f7 = full.list("ring.f.t25.b7").at(3);
    if (std::fabs(ring.f(vm, 7, 25) / f7 - 1) > 1e-12) return fmt("band 7 at 25 C: %.9g Hz, table %.9g Hz", ring.f(vm, 7, 25), f7);
    for (double t : {105.0, 60.0, 10.0, 0.0, -5.0, 110.0}) {
        const std::string key = t > 25 ? "ring.f.t105.b7" : "ring.f.t0.b7";
        for (bool slope : {false, true}) {
            try {
                const double x = slope ? ring.kvco(vm, 7, t) : ring.f(vm, 7, t);
                return fmt("band 7 at %g C gave %.6g", t, x);
            } catch (const std::runtime_error& e) {
                if (std::string(e.what()).find("missing key " + key) == std::string::npos)
                    return "error does not name " + key + ": " + e.what();
            }
        }
    }
    const double a = full.list("ring.f.t25.b8").at(3), b = full.list("ring.f.t105.b8").at(3);
    const double f65 = ring.f(vm, 8, 65);
    if (std::fabs(f65 / (0.5 * (a + b)) - 1) > 1e-12) return fmt("band 8 at 65 C: %.9g Hz, by hand %.9g Hz", f65, 0.5 * (a + b));
    if (f65 != ring_full.f(vm, 8, 65) || ring.kvco(0.30, 8, 65) != ring_full.kvco(0.30, 8, 65))
        return fmt("band 8 at 65 C: %.9g Hz, the complete set %.9g Hz", f65, ring_full.f(vm, 8, 65));
    return "";
}

// The check of the parameters: a band missing at the corner's temperature is an error that names
// it; a far end's table of another length than ring.vctrl is one too.
std::string params_ring_bands() {
    try {
        pll::Params::parse(cut_params([](const std::string& k) { return k != "ring.f.t25.b7"; }), "cut set");
        return "loaded without ring.f.t25.b7";
    } catch (const std::runtime_error& e) {
        if (std::string(e.what()).find("missing key ring.f.t25.b7") == std::string::npos)
            return std::string("error does not name ring.f.t25.b7: ") + e.what();
    }
    try {
        pll::Params::parse(cut_params([](const std::string& k) { return k != "ring.f.t105.b7"; }) +
                               "ring.f.t105.b7 = 3.4e9 3.5e9 3.6e9\n",
                           "cut set");
        return "loaded a three-point ring.f.t105.b7";
    } catch (const std::runtime_error& e) {
        if (std::string(e.what()).find("ring.f.t105.b7 has 3 values") == std::string::npos)
            return std::string("error does not name ring.f.t105.b7: ") + e.what();
    }
    return "";
}

// pllmodel PARGS: exit status and the stdout/stderr text
std::pair<int, std::string> run_pllmodel(const std::string& pllmodel, const std::string& args) {
    const std::string cmd = pllmodel + " " + args + " 2>&1";
    FILE* f = popen(cmd.c_str(), "r");
    if (!f) return {-1, "cannot run " + cmd};
    std::string out;
    char line[1024];
    while (std::fgets(line, sizeof line, f)) out += line;
    return {pclose(f), out};
}

// pllmodel bands on the hand-estimated set (with the keys of the three frequency-modulation lines
// that corner reads, as fm_lines_by_hand sets them): corner on the set whose far-end tables hold
// only those bands runs to the end and prints the drift figures; with N = 14's band also missing
// at 105 C it prints no figure, exits non-zero and names that table.
std::string bands_enough_for_corner(const std::string& pllmodel) {
    const std::string fm =
        "noise.tail.kl = 30e9\nnoise.fm.f = 1e4 1e6 1e9\nnoise.tail.s = 4e-10 4e-14 4e-20\n"
        "noise.vtoi.s = 1e-14 2.5e-16 2.5e-16\nnoise.load.kp = -13e9\nnoise.load.s = 1e-15 1.2e-17 1.2e-17\n";
    const TmpFile all("bands_params.txt", cut_params([](const std::string&) { return true; }) + fm);
    const auto listed = run_pllmodel(pllmodel, "bands " + all.path);
    const auto at = listed.second.find("\nbands =");
    int first = -1;
    if (listed.first != 0 || at == std::string::npos || std::sscanf(listed.second.c_str(), "note: N 14 band %d", &first) != 1)
        return "bands: exit " + std::to_string(listed.first) + ": " + listed.second.substr(0, 300);
    std::vector<int> bands;
    {
        std::istringstream in(listed.second.substr(at + 8, listed.second.find('\n', at + 1) - at - 8));
        int b;
        while (in >> b) bands.push_back(b);
    }
    if (bands.empty() || std::find(bands.begin(), bands.end(), first) == bands.end())
        return "bands: no list, or N 14's band not in it: " + listed.second.substr(0, 300);
    for (int b : bands)
        if (b < 0 || b > 15) return "bands: band " + std::to_string(b);
    auto far_keep = [&](int drop) {
        return [&bands, drop](const std::string& k) {
            int t, b;
            char tail;
            if (std::sscanf(k.c_str(), "ring.f.t%d.b%d%c", &t, &b, &tail) != 2 || t == 25) return true;
            if (t == 105 && b == drop) return false;
            return std::find(bands.begin(), bands.end(), b) != bands.end();
        };
    };
    const TmpFile cut("cut_params.txt", cut_params(far_keep(-1)) + fm);
    const auto run = run_pllmodel(pllmodel, "corner " + cut.path);
    for (const char* fig : {"bw_min_mhz", "drift_pct", "kvco_drift_pct", "drift_fail"})
        if (run.first != 0 || ("\n" + run.second).find("\n" + std::string(fig) + " = ") == std::string::npos)
            return "corner on the far ends' listed bands: exit " + std::to_string(run.first) + ", no " + fig + ": " +
                   run.second.substr(0, 300);
    const TmpFile less("less_params.txt", cut_params(far_keep(first)) + fm);
    const auto fail = run_pllmodel(pllmodel, "corner " + less.path);
    const std::string key = "ring.f.t105.b" + std::to_string(first);
    if (fail.first == 0 || fail.second.find(" = ") != std::string::npos || fail.second.find("missing key " + key) == std::string::npos)
        return "corner without " + key + ": exit " + std::to_string(fail.first) + ": " + fail.second.substr(0, 300);
    return "";
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: model_test CASES_DIR PLLMODEL\n");
        return 2;
    }
    cases = argv[1];
    const std::string pllmodel = argv[2];
    check("filter_step_closed_form", filter_step);
    check("filter_preset_rk4", filter_preset);
    check("filter_clamp_hi", filter_clamp);
    check("loop_gain_by_hand", loop_gain_by_hand);
    check("fm_lines_by_hand", fm_lines_by_hand);
    check("divider_counts_12_23", divider_counts);
    check("pfd_wide_and_reset", pfd_wide);
    check("frac_divider_commanded", frac_divider_commanded);
    check("fracmod_known", fracmod_known);
    check("spectrum_known", spectrum_known);
    check("spur_finder_both_orders", spur_finder_both_orders);
    check("mean_freq_err_known", mean_freq_err_known);
    check("worst_both_orders", worst_both_orders);
    check("frac_word_known", frac_word_known);
    check("tap_patterns_at_limit", tap_patterns_at_limit);
    check("lock_watch_known", lock_watch_known);
    check("window_follows_frac_en", window_follows_frac_en);
    check("frac_cold_start_16_01", frac_cold_start_16_01);
    check("frac_verilated_mean_16_01", frac_verilated_mean);
    check("first_cycle_closed_form", first_cycle_closed_form);
    check("ref_edge_shifts_one_by_one", ref_edge_shifts_one_by_one);
    check("cold_start_n17_logic", cold_start_n17);
    check("params_loads", [] { tt(); return std::string(); });
    check("params_missing_key", [] { return params_fail("model_params_missing.txt", "missing key lpf.c2"); });
    check("params_garbled_value", [] { return params_fail("model_params_garbled.txt", "not a number"); });
    check("params_garbled_line", [] { return params_fail("model_params_noeq.txt", "not `key = value`"); });
    check("replay_settles", [&] { return replay_settles(pllmodel); });
    check("corner_refuses_missing_key", [&] { return corner_refuses(pllmodel); });
    check("replay_carries_offset", [&] { return replay_carries_offset(pllmodel); });
    check("replay_only_its_keys", [&] { return replay_only_keys(pllmodel); });
    check("replay_code_table_only", [&] { return replay_code_table(pllmodel); });
    check("replay_missing_lpf_leak", [&] { return replay_missing(pllmodel, "lpf.leak"); });
    check("replay_missing_band_table", [&] { return replay_missing(pllmodel, "ring.f.t25.b12"); });
    check("replay_missing_pfd_reset", [&] { return replay_missing(pllmodel, "pfd.reset"); });
    check("ring_far_band_missing", ring_far_band_missing);
    check("params_ring_bands", params_ring_bands);
    check("bands_enough_for_corner", [&] { return bands_enough_for_corner(pllmodel); });
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
