// frac.cpp: the fractional mode's runs and figures (frac.hpp).
#include "frac.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <ctime>
#include <stdexcept>

#include "cp.hpp"
#include "frac_mod.hpp"
#include "ring.hpp"

namespace pll {

namespace {
const double kPi = 3.14159265358979323846;
const double kSettle = 3e-6;  // locked running before anything is recorded
const int kSeg = 4096;        // Welch segment: 61 kHz bins at 250 MHz
const int kFreqCycles = 4096; // fb cycles of the mean frequency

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

// The vctrl at which f(v, band, temp) = ft, bisected inside the clamp; NaN if the band cannot.
double lock_voltage(const Params& p, const Ring& ring, int band, double ft) {
    double lo = p.get("cp.clamp_lo"), hi = p.get("cp.clamp_hi");
    const double temp = p.get("temp");
    if ((ring.f(lo, band, temp) - ft) * (ring.f(hi, band, temp) - ft) > 0) return std::nan("");
    const bool rising = ring.f(hi, band, temp) > ring.f(lo, band, temp);
    for (int i = 0; i < 100; ++i) {
        const double m = 0.5 * (lo + hi);
        ((ring.f(m, band, temp) < ft) == rising ? lo : hi) = m;
    }
    return 0.5 * (lo + hi);
}
}  // namespace

double frac_fc_target(double nf) { return 8.0e6 * std::pow(nf / 19.0, 2.0 / 3.0); }

LoopPoint frac_lock_point(const Params& p, double nf) {
    const Ring ring(p);
    const double temp = p.get("temp"), vm = 0.5 * p.get("vdd"), ft = nf * p.get("fref");
    int band = -1;
    double best = 1e30;
    for (int b = 0; b < 16; ++b) {
        const double d = std::fabs(ring.f(vm, b, temp) - ft);
        if (d < best && std::isfinite(lock_voltage(p, ring, b, ft))) {
            best = d;
            band = b;
        }
    }
    if (band < 0) throw std::runtime_error("frac: no band reaches N.F fref inside the clamp");
    const double v0 = lock_voltage(p, ring, band, ft);
    const double target = frac_fc_target(nf);
    LoopPoint lp;
    double err = 1e30;
    for (int code = 20; code <= 63; ++code) {
        const LoopPoint l = linearise_nf(p, nf, band, code, v0, temp);
        if (l.fc > 0 && std::fabs(l.fc - target) < err) {
            err = std::fabs(l.fc - target);
            lp = l;
        }
    }
    if (!(lp.fc > 0)) throw std::runtime_error("frac: no trim code gives a unity-gain frequency");
    return lp;
}

FracSpectrum phase_spectrum(const std::vector<double>& x, double fs, int seg) {
    const size_t n = x.size();
    if (n < static_cast<size_t>(seg)) throw std::runtime_error("phase_spectrum: record shorter than a segment");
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

FracResult frac_run(const Params& p0, const FracCase& c) {
    const std::clock_t c0 = std::clock();
    Params p = p0;
    if (c.pump_matched) {
        for (const char* code : {"20", "40", "63"}) {
            const auto up = p.list(std::string("cp.iup.c") + code), dn = p.list(std::string("cp.idn.c") + code);
            std::vector<double> m(up.size());
            for (size_t i = 0; i < up.size(); ++i) m[i] = 0.5 * (up[i] + dn[i]);
            p.set(std::string("cp.iup.c") + code, m);
            p.set(std::string("cp.idn.c") + code, m);
        }
    }
    FracResult res;
    res.nf = c.nf;
    res.lp = frac_lock_point(p, c.nf);
    res.lin_qn_ps = quant_line_ps(p, res.lp, 8, 2);
    FracMod mash = FracMod::from_word(c.nf);
    const int n0 = static_cast<int>(c.nf);
    const Ring ring(p);
    const double tref = 1 / p.get("fref"), temp = p.get("temp");

    Loop loop(p, Loop::Control::Manual);
    loop.set_state(res.lp.vctrl, res.lp.vctrl);
    Pins pins;
    pins.band = res.lp.band;
    pins.code = res.lp.code;
    pins.pre = 0;
    pins.en_pump = false;
    pins.p = n0 >> 2;
    pins.s = n0 & 3;
    pins.rstb_div = true;
    loop.set_pins(pins);
    loop.set_frac(&mash);
    loop.set_tap_errors(c.tap_err);
    // the reference's first edge on the divider's first fb edge (N' ring cycles from t = 0)
    const double t_ref0 = n0 / ring.f(res.lp.vctrl, res.lp.band, temp);
    loop.ref_phase_step(0, t_ref0 - 1.25 * tref);
    loop.run_until(t_ref0 - 0.5e-9);
    pins.en_pump = true;
    loop.set_pins(pins);

    bool rec = false;
    std::vector<double> xr, tfb, pfb;
    xr.reserve(c.cycles);
    loop.on_ref_edge([&](const Loop& l) {
        if (rec && static_cast<int>(xr.size()) < c.cycles) xr.push_back(l.ring_phase());
    });
    loop.on_fb_edge([&](const Loop& l) {
        if (rec && static_cast<int>(tfb.size()) <= kFreqCycles) {
            tfb.push_back(l.time());
            pfb.push_back(l.ring_phase());
        }
    });
    loop.run_until(t_ref0 + kSettle);
    rec = true;
    loop.run_until(loop.time() + (std::max(c.cycles, kFreqCycles) + 4) * tref);
    if (static_cast<int>(xr.size()) < c.cycles || static_cast<int>(tfb.size()) <= kFreqCycles)
        throw std::runtime_error("frac: the run recorded fewer cycles than asked (lost lock?)");
    const double fout = (pfb.back() - pfb.front()) / (tfb.back() - tfb.front());
    res.freq_err_ppm = std::fabs(fout / (c.nf / tref) - 1) * 1e6;
    std::vector<double> th(xr.size());
    for (size_t k = 0; k < xr.size(); ++k) th[k] = 2 * kPi * xr[k];  // the fit inside takes out f t
    res.spec = phase_spectrum(th, 1 / tref, kSeg);
    res.jitter_ps = band_jitter_ps(res.spec, c.nf / tref, 100e3, 125e6);
    res.spur_dbc = largest_spur_dbc(res.spec, 100e3, &res.spur_f);
    res.cpu_s = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    return res;
}

}  // namespace pll
