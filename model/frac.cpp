// frac.cpp: the fractional mode's cases and figures (frac.hpp).
#include "frac.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <ctime>
#include <stdexcept>

namespace pll {

namespace {
const double kPi = 3.14159265358979323846;
const double kLockBy = 4e-6;   // lock deadline after the loop closes; the record starts there
const double kHold = 100e-6;   // lock held after it rises
const double kStartup = 20e-6; // longest calibration before the loop closes
const int kSeg = 4096;         // Welch segment: 61 kHz bins at 250 MHz
const int kFreqCycles = 4096;  // fb cycles of the mean frequency

void fft(std::vector<std::complex<double>>& a) {
    const size_t n = a.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    for (size_t len = 2; len <= n; len <<= 1) {
        const std::complex<double> w = std::polar(1.0, -2 * kPi / static_cast<double>(len));
        for (size_t i = 0; i < n; i += len) {
            std::complex<double> wk = 1;
            for (size_t k = 0; k < len / 2; ++k) {
                const std::complex<double> u = a[i + k], v = a[i + k + len / 2] * wk;
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
                wk *= w;
            }
        }
    }
}

bool finite_all(const std::vector<double>& v) {
    return std::all_of(v.begin(), v.end(), [](double x) { return std::isfinite(x); });
}
}  // namespace

FracWord frac_word(double nf) {
    if (!(nf >= 14.0 && nf <= 19.0)) throw std::runtime_error("frac: N.F outside 14.0..19.0");
    FracWord w;
    w.n = static_cast<int>(std::floor(nf));
    const double f = std::round((nf - w.n) * 16777216.0);
    if (f >= 16777216.0) {  // rounds up to the next integer
        ++w.n;
        w.f = 0;
    } else {
        w.f = static_cast<std::uint32_t>(f);
    }
    if (w.n == 19 && w.f != 0) throw std::runtime_error("frac: N.F above 19.0");
    return w;
}

std::vector<double> frac_set() {
    std::vector<double> s = {14.01, 14.03, 14.06, 14.0625, 15.99, 16.01, 16.5, 17.3, 18.97, 18.999};
    for (int k = 14; k <= 18; ++k) {
        s.push_back(k + 1.0 / 1024);
        s.push_back(k + 1 - 1.0 / 1024);
    }
    return s;
}

std::vector<TapPattern> tap_patterns(const Params& p) {
    if (p.has("taps.err")) {
        const std::vector<double>& e = p.list("taps.err");
        if (e.size() != 8 || !finite_all(e)) throw std::runtime_error("params: taps.err needs eight numbers");
        return {TapPattern{"taps.err", e}};
    }
    TapPattern late{"tap 4 late 3 ps", std::vector<double>(8, 0.0)};
    late.err[4] = 3e-12;
    TapPattern alt{"alternating +/-1.5 ps", std::vector<double>(8, 0.0)};
    for (int j = 0; j < 8; ++j) alt.err[j] = (j % 2 == 0 ? 1.5e-12 : -1.5e-12);
    return {late, alt};
}

double adjacent_spacing_max(const std::vector<double>& err) {
    if (err.size() != 8) throw std::runtime_error("adjacent_spacing_max: eight tap errors needed");
    double m = 0;
    for (int j = 0; j < 8; ++j) m = std::max(m, std::fabs(err[(j + 1) % 8] - err[j]));
    return m;
}

// ---------------------------------------------------------------- lock
LockWatch::LockWatch(double fref)
    : tref_(1 / fref), lock_by_(std::lround(kLockBy * fref)), hold_(std::lround(kHold * fref)) {}

void LockWatch::ref_edge(double t, bool en_pump, bool lock, bool lol) {
    if (t_close_ < 0) {
        if (!en_pump) return;
        t_close_ = t;
    }
    if (t_lock_ < 0) {
        if (lock && since_close_ <= lock_by_) {
            t_lock_ = t;
            lol_ = lol_ || lol;
        }
        ++since_close_;
        return;
    }
    if (since_lock_ < hold_) {
        ++since_lock_;
        drop_ = drop_ || !lock;
        lol_ = lol_ || lol;
    }
}

bool LockWatch::done() const {
    if (t_close_ < 0) return false;
    if (t_lock_ < 0) return since_close_ > lock_by_;
    return since_lock_ >= hold_;
}

bool LockWatch::pass() const { return t_lock_ >= 0 && since_lock_ >= hold_ && !drop_ && !lol_; }

std::string LockWatch::verdict() const {
    char buf[160];
    if (t_close_ < 0) return "FAIL: the loop never closed";
    if (t_lock_ < 0)
        return since_close_ > lock_by_ ? "FAIL: no lock within 4 us of closing" : "FAIL: the run ended before the lock deadline";
    std::snprintf(buf, sizeof buf, "lock %.3f us after closing", (t_lock_ - t_close_) * 1e6);
    std::string s = buf;
    if (since_lock_ < hold_) {
        std::snprintf(buf, sizeof buf, ", watched %.1f of 100 us", since_lock_ * tref_ * 1e6);
        return "FAIL: " + s + buf;
    }
    if (drop_ || lol_) return "FAIL: " + s + (drop_ ? ", dropped" : "") + (lol_ ? ", LOL" : "");
    return "pass: " + s + ", held 100 us, no LOL";
}

// ---------------------------------------------------------------- the run
Params matched_pump(const Params& p0) {
    Params p = p0;
    for (const char* code : {"20", "40", "63"}) {
        const auto up = p.list(std::string("cp.iup.c") + code), dn = p.list(std::string("cp.idn.c") + code);
        if (up.size() != dn.size()) throw std::runtime_error("matched_pump: the pump's tables differ in length");
        std::vector<double> m(up.size());
        for (size_t i = 0; i < up.size(); ++i) m[i] = 0.5 * (up[i] + dn[i]);
        p.set(std::string("cp.iup.c") + code, m);
        p.set(std::string("cp.idn.c") + code, m);
    }
    return p;
}

double mean_freq_err_ppm(const std::vector<double>& t, const std::vector<double>& phi, double target) {
    if (t.size() != phi.size() || t.size() < 2 || !finite_all(t) || !finite_all(phi) || !(target > 0))
        throw std::runtime_error("mean_freq_err_ppm: no two edges with times and phases");
    const double dt = t.back() - t.front();
    if (!(dt > 0)) throw std::runtime_error("mean_freq_err_ppm: the edges are not in time order");
    // mean f = (phi_last - phi_first) / (t_last - t_first)
    return std::fabs((phi.back() - phi.front()) / dt / target - 1) * 1e6;
}

FracRun frac_cold_start(const Params& p0, const FracCase& c) {
    const std::clock_t c0 = std::clock();
    const Params p = c.pump_matched ? matched_pump(p0) : p0;
    const double fref = p.get("fref"), tref = 1 / fref;
    FracRun r;
    r.word = frac_word(c.nf);
    r.lock = LockWatch(fref);
    const long lock_by = std::lround(kLockBy * fref);

    Loop loop(p);
    loop.set_tap_errors(c.tap_err);
    loop.release_reset(0);
    loop.write_reg(0.10e-6, 0x0, r.word.n);
    loop.write_reg(0.11e-6, 0x5, static_cast<int>(r.word.f & 0xff));
    loop.write_reg(0.12e-6, 0x6, static_cast<int>((r.word.f >> 8) & 0xff));
    loop.write_reg(0.13e-6, 0x7, static_cast<int>((r.word.f >> 16) & 0xff));
    if (r.word.f == 0) loop.write_reg(0.14e-6, 0x8, 1);

    // the record: from lock_by reference edges after the closing one
    long since_close = -1;
    bool rec = false;
    std::vector<double> xr, tfb, pfb;
    double vsum = 0;
    xr.reserve(c.cycles);
    loop.on_ref_edge([&](const Loop& l) {
        const Pins pn = l.pins();
        r.lock.ref_edge(l.time(), pn.en_pump, pn.lock, pn.lol);
        if (!r.lock.closed()) return;
        if (++since_close == lock_by) rec = true;
        if (rec && static_cast<int>(xr.size()) < c.cycles) {
            xr.push_back(l.ring_phase());
            vsum += l.vctrl();
        }
    });
    loop.on_fb_edge([&](const Loop& l) {
        if (rec && static_cast<int>(tfb.size()) <= kFreqCycles) {
            tfb.push_back(l.time());
            pfb.push_back(l.ring_phase());
        }
    });
    auto complete = [&] { return static_cast<int>(xr.size()) >= c.cycles && static_cast<int>(tfb.size()) > kFreqCycles; };
    const double t_max = kStartup + kLockBy + kHold + (c.cycles + kFreqCycles) * tref;
    loop.run_until(t_max, [&](const Loop&) { return complete() && (!c.watch_lock || r.lock.done()); });
    r.cpu_s = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    if (!complete()) return r;

    r.recorded = true;
    const double nf = r.word.value();
    r.freq_err_ppm = mean_freq_err_ppm(tfb, pfb, nf * fref);
    std::vector<double> th(xr.size());
    for (size_t k = 0; k < xr.size(); ++k) th[k] = 2 * kPi * xr[k];  // the fit inside takes out f t
    const FracSpectrum sp = phase_spectrum(th, fref, kSeg);
    r.jitter_ps = band_jitter_ps(sp, nf * fref, 100e3, 125e6);
    r.spur_dbc = largest_spur_dbc(sp, 100e3, &r.spur_f);
    const Pins pn = loop.pins();
    r.lp = linearise_nf(p, nf, pn.band, pn.code, vsum / c.cycles, loop.temp());
    return r;
}

FracSpectrum phase_spectrum(const std::vector<double>& x, double fs, int seg) {
    const size_t n = x.size();
    if (seg < 64 || (seg & (seg - 1)) != 0) throw std::runtime_error("phase_spectrum: the segment is not a power of 2 from 64");
    if (n < static_cast<size_t>(seg)) throw std::runtime_error("phase_spectrum: record shorter than a segment");
    if (!finite_all(x) || !(fs > 0)) throw std::runtime_error("phase_spectrum: a sample or the rate is not a number");
    // a linear fit against the sample index taken out
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t k = 0; k < n; ++k) {
        sx += k;
        sy += x[k];
        sxx += static_cast<double>(k) * k;
        sxy += k * x[k];
    }
    const double b = (n * sxy - sx * sy) / (n * sxx - sx * sx), a = (sy - b * sx) / n;
    std::vector<double> r(n);
    for (size_t k = 0; k < n; ++k) r[k] = x[k] - a - b * k;
    std::vector<double> w(seg);
    double w2 = 0;
    for (int k = 0; k < seg; ++k) {
        w[k] = 0.5 - 0.5 * std::cos(2 * kPi * k / seg);
        w2 += w[k] * w[k];
    }
    FracSpectrum sp;
    sp.f.resize(seg / 2 + 1);
    sp.s.assign(seg / 2 + 1, 0.0);
    int nseg = 0;
    for (size_t s0 = 0; s0 + seg <= n; s0 += seg / 2) {
        std::vector<std::complex<double>> a2(seg);
        double mean = 0;
        for (int k = 0; k < seg; ++k) mean += r[s0 + k];
        mean /= seg;
        for (int k = 0; k < seg; ++k) a2[k] = (r[s0 + k] - mean) * w[k];
        fft(a2);
        for (int k = 0; k <= seg / 2; ++k) sp.s[k] += std::norm(a2[k]) * ((k == 0 || k == seg / 2) ? 1.0 : 2.0) / (fs * w2);
        ++nseg;
    }
    for (int k = 0; k <= seg / 2; ++k) {
        sp.s[k] /= nseg;
        sp.f[k] = fs * k / seg;
    }
    return sp;
}

double band_jitter_ps(const FracSpectrum& sp, double fout, double f1, double f2) {
    if (sp.f.size() < 2 || sp.s.size() != sp.f.size() || !finite_all(sp.s) || !(fout > 0))
        throw std::runtime_error("band_jitter_ps: no spectrum");
    // the bins' powers, the edge bins in part
    const double df = sp.f[1] - sp.f[0];
    double var = 0;
    for (size_t k = 0; k < sp.f.size(); ++k) {
        const double lo = std::max(sp.f[k] - df / 2, f1), hi = std::min(sp.f[k] + df / 2, f2);
        if (hi > lo) var += sp.s[k] * (hi - lo);
    }
    return std::sqrt(var) / (2 * kPi * fout) * 1e12;
}

double largest_spur_dbc(const FracSpectrum& sp, double f1, double* where) {
    if (sp.f.size() < 45 || sp.s.size() != sp.f.size() || !finite_all(sp.s))
        throw std::runtime_error("largest_spur_dbc: no spectrum of 45 bins or more");
    const double df = sp.f[1] - sp.f[0];
    const int n = static_cast<int>(sp.f.size());
    double best = -300;
    for (int k = 2; k < n; ++k) {
        if (sp.f[k] < f1) continue;
        if (!(sp.s[k] >= sp.s[k - 1] && (k + 1 >= n || sp.s[k] >= sp.s[k + 1]))) continue;
        std::vector<double> nb;
        for (int j = std::max(1, k - 20); j <= std::min(n - 1, k + 20); ++j)
            if (std::abs(j - k) > 2) nb.push_back(sp.s[j]);
        std::nth_element(nb.begin(), nb.begin() + nb.size() / 2, nb.end());
        const double floor = nb[nb.size() / 2];
        double pw = 0;
        for (int j = std::max(1, k - 2); j <= std::min(n - 1, k + 2); ++j) pw += std::max(0.0, sp.s[j] - floor) * df;
        if (!(pw > 0)) continue;
        const double dbc = 10 * std::log10(pw / 2);
        if (dbc > best) {
            best = dbc;
            if (where) *where = sp.f[k];
        }
    }
    return best;
}

}  // namespace pll
