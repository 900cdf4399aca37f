// linear.cpp: the loop linearised at a lock point (fc, PM) and the random-jitter estimate.
//
// Open-loop gain (architecture, "Loop budget"):
//   L(s) = Icp/(2 pi) Z(s) 2 pi Kvco/(s N) exp(-s Tref/2)
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),  Cs = C1 C2 / (C1 + C2)
// so that, with w = 2 pi f,
//   |L(jw)|   = Icp Kvco / (N w^2 (C1 + C2)) sqrt(1 + (w R C1)^2) / sqrt(1 + (w R Cs)^2)
//   arg L(jw) = -180 deg + atan(w R C1) - atan(w R Cs) - w Tref/2
// fc is where |L| = 1 (|L| falls monotonically in f), PM = 180 deg + arg L(j 2 pi fc).
//
// Random jitter, an estimate: each source's phase noise at the output, shaped by the same L
// (G = L, H = G/(1 + G)), integrated from 100 kHz to 125 MHz. Every device's noise is in exactly
// one line (definitions, model.rj_ps every line; design review R-19): a source common to all four
// tails or referred to vctrl is frequency modulation through its measured gain, never read through
// the ISF's mean.
//   ring      L_free(f) (fout/fo)^2 |1/(1 + G)|^2: the ring's own devices, its buffers' and loads'
//             (ISF x .noise, noise.ring; the common sources below taken out of it by the bench)
//   tail      Kl^2 S_l(f) / (2 f^2) (fout/fo)^2 |1/(1 + G)|^2: the tails' gate line (the filter
//             resistor Rtf with bias's noise through the diode and the filter), S_l = noise.tail.s
//             in V^2/Hz on the line, moving all four tails at once through the line's df/dv Kl
//             (noise.tail.kl at noise.fo)
//   load      Kp^2 S_p(f) / (2 f^2) (fout/fo)^2 |1/(1 + G)|^2: the loads' gate line vbp, the
//             replica half-stage's own noise (noise.load.s, V^2/Hz) moving every load at once
//             through the line's df/dv Kp (noise.load.kp at noise.fo)
//   vtoi      Kvco^2 S_v(f) / (2 f^2) |1/(1 + G)|^2: the V-to-I and its mirror, S_v = noise.vtoi.s
//             in V^2/Hz referred to vctrl, through the lock point's Kvco
//   pump      (2 pi/Icp)^2 S_cp(f)/2 |N H|^2, S_cp = noise.cp.s (code/noise.cp.code) pfd.reset/Tref
//   R         4 k T R |2 pi Kvco/s C1/(C1 + C2 + s R C1 C2)|^2 / 2 |1/(1 + G)|^2
//   reference 10^(noise.ref/10) |N H|^2,    divider/PFD/refbuf  10^(noise.div/10) |N H|^2
//   rj = sqrt(int 2 L(f) df) / (2 pi fout) each; buffers add noise.buf; the total is the RSS.
// noise_at() gives the same terms at one offset (the table of pllmodel noise); the buffers' white
// jitter appears there as the flat L(f) that integrates to noise.buf over the band.
#include <cmath>
#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

#include "cp.hpp"
#include "pll_model.hpp"
#include "ring.hpp"

namespace pll {

namespace {
const double kPi = 3.14159265358979323846;
const double kB = 1.380649e-23;
using cd = std::complex<double>;

struct Gain {
    double icp, kvco, n, r, c1, c2, tref;
    cd at(double f) const {
        const cd s(0, 2 * kPi * f);
        const double cs = c1 * c2 / (c1 + c2);
        const cd z = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * cs));
        return icp / (2 * kPi) * z * 2.0 * kPi * kvco / (s * n) * std::exp(-s * tref / 2.0);
    }
    double mag(double f) const {
        const double w = 2 * kPi * f, cs = c1 * c2 / (c1 + c2);
        return icp * kvco / (n * w * w * (c1 + c2)) * std::sqrt(1 + std::pow(w * r * c1, 2)) /
               std::sqrt(1 + std::pow(w * r * cs, 2));
    }
    double phase_deg(double f) const {
        const double w = 2 * kPi * f, cs = c1 * c2 / (c1 + c2);
        return -180.0 + (std::atan(w * r * c1) - std::atan(w * r * cs) - w * tref / 2) * 180.0 / kPi;
    }
};

Gain gain_of(const Params& p, const LoopPoint& lp) {
    return Gain{lp.icp, lp.kvco, lp.nf > 0 ? lp.nf : static_cast<double>(lp.n), p.get("lpf.r"), p.get("lpf.c1"), p.get("lpf.c2"),
                1.0 / p.get("fref")};
}

double interp_loglog(const std::vector<double>& x, const std::vector<double>& y, double xv, bool db) {
    // y in dB (db) is interpolated linearly against log f; else log y against log f
    auto val = [&](size_t i) { return db ? y[i] : std::log(std::max(y[i], 1e-300)); };
    double r;
    if (xv <= x.front()) {
        r = val(0);
    } else if (xv >= x.back()) {
        r = val(x.size() - 1);
    } else {
        size_t i = 1;
        while (xv > x[i]) ++i;
        const double t = (std::log(xv) - std::log(x[i - 1])) / (std::log(x[i]) - std::log(x[i - 1]));
        r = val(i - 1) + t * (val(i) - val(i - 1));
    }
    return db ? std::pow(10.0, r / 10) : std::exp(r);
}
}  // namespace

LoopPoint linearise(const Params& p, int n, int band, int code, double vctrl, double temp) {
    return linearise_nf(p, n, band, code, vctrl, temp);
}

LoopPoint linearise_nf(const Params& p, double nf, int band, int code, double vctrl, double temp) {
    const int n = static_cast<int>(std::lround(nf));
    Ring ring(p);
    Cp cp(p);
    LoopPoint lp;
    lp.n = n;
    if (nf != n) lp.nf = nf;
    lp.band = band;
    lp.code = code;
    lp.vctrl = vctrl;
    lp.temp = temp;
    lp.fout = ring.f(vctrl, band, temp);
    lp.kvco = ring.kvco(vctrl, band, temp);
    // Icp: the mean of the two currents at the lock vctrl
    lp.icp = 0.5 * (cp.iup(vctrl, code) + cp.idn(vctrl, code));
    lp.fc = 0;
    lp.pm_deg = 0;
    if (!(lp.kvco > 0) || !(lp.icp > 0) || n <= 0) return lp;  // no unity gain of a negative loop
    const Gain g = gain_of(p, lp);
    // |L| falls with f: bisect log f between 1 Hz and fref
    double lo = 1, hi = p.get("fref");
    if (g.mag(lo) < 1 || g.mag(hi) > 1) return lp;
    for (int i = 0; i < 200; ++i) {
        const double m = std::sqrt(lo * hi);
        (g.mag(m) > 1 ? lo : hi) = m;
        if (hi / lo < 1 + 1e-12) break;
    }
    lp.fc = std::sqrt(lo * hi);
    lp.pm_deg = 180.0 + g.phase_deg(lp.fc);
    return lp;
}

namespace {
// The estimate's sources at one lock point: L(f) of each at the output (a ratio, not dB), in the
// order of noise_sources(); buf is the flat equivalent of noise.buf over f1..f2.
struct Sources {
    static constexpr int kN = 9;
    static constexpr double f1 = 100e3, f2 = 125e6;
    Gain g;
    double r, c1, c2, kt, n, fscale, cp_scale, lref, ldiv, kl, kp, fout, lbuf;
    const std::vector<double>&foff, &lring, &cpf, &cps, &fmf, &stail, &sload, &svtoi;
    double icp, kvco;
    Sources(const Params& p, const LoopPoint& lp)
        : g(gain_of(p, lp)),
          r(p.get("lpf.r")),
          c1(p.get("lpf.c1")),
          c2(p.get("lpf.c2")),
          kt(kB * (p.get("temp") + 273.15)),
          n(lp.nf > 0 ? lp.nf : lp.n),
          fscale(std::pow(lp.fout / p.get("noise.fo"), 2)),
          cp_scale(lp.code / p.get("noise.cp.code") * p.get("pfd.reset") * p.get("fref")),
          lref(std::pow(10.0, p.get("noise.ref") / 10)),
          ldiv(std::pow(10.0, p.get("noise.div") / 10)),
          kl(p.get("noise.tail.kl")),
          kp(p.get("noise.load.kp")),
          fout(lp.fout),
          lbuf(std::pow(2 * kPi * lp.fout * p.get("noise.buf"), 2) / (2 * (f2 - f1))),
          foff(p.list("noise.foff")),
          lring(p.list("noise.ring")),
          cpf(p.list("noise.cp.f")),
          cps(p.list("noise.cp.s")),
          fmf(p.list("noise.fm.f")),
          stail(p.list("noise.tail.s")),
          sload(p.list("noise.load.s")),
          svtoi(p.list("noise.vtoi.s")),
          icp(lp.icp),
          kvco(lp.kvco) {
        if (!std::isfinite(kl) || !std::isfinite(kp))
            throw std::runtime_error("noise.tail.kl, noise.load.kp: not a gain");
        if (fmf.size() < 2 || stail.size() != fmf.size() || sload.size() != fmf.size() || svtoi.size() != fmf.size())
            throw std::runtime_error("noise.fm.f, noise.tail.s, noise.load.s, noise.vtoi.s: not spectra of one length >= 2");
        for (size_t i = 0; i < fmf.size(); ++i)
            if (!(fmf[i] > 0) || (i > 0 && !(fmf[i] > fmf[i - 1])) || !(stail[i] >= 0) || !(sload[i] >= 0) ||
                !(svtoi[i] >= 0))
                throw std::runtime_error("noise.fm.f, noise.tail.s, noise.load.s, noise.vtoi.s: frequencies not ascending or a spectrum below 0");
    }
    void at(double f, double* l) const {
        const cd G = g.at(f);
        const double hv = std::norm(1.0 / (1.0 + G));      // |1/(1 + G)|^2: ring-referred sources
        const double hin = std::norm(n * G / (1.0 + G));  // |N H|^2: input-referred sources
        const cd s(0, 2 * kPi * f);
        const cd gr = 2 * kPi * kvco / s * c1 / (c1 + c2 + s * r * c1 * c2);
        l[0] = interp_loglog(foff, lring, f, true) * fscale * hv;
        l[1] = kl * kl * interp_loglog(fmf, stail, f, false) / (2 * f * f) * fscale * hv;
        l[2] = kp * kp * interp_loglog(fmf, sload, f, false) / (2 * f * f) * fscale * hv;
        l[3] = kvco * kvco * interp_loglog(fmf, svtoi, f, false) / (2 * f * f) * hv;
        l[4] = std::pow(2 * kPi / icp, 2) * interp_loglog(cpf, cps, f, false) * cp_scale / 2 * hin;
        l[5] = 4 * kt * r * std::norm(gr) / 2 * hv;
        l[6] = lref * hin;
        l[7] = ldiv * hin;
        l[8] = (f >= f1 && f <= f2) ? lbuf : 0;
    }
};
}  // namespace

const std::vector<std::string>& noise_sources() {
    static const std::vector<std::string> names = {"ring", "tail", "load", "vtoi", "pump", "R", "ref", "div", "buf"};
    return names;
}

std::vector<double> noise_at(const Params& p, const LoopPoint& lp, double f) {
    if (!(lp.fc > 0)) throw std::runtime_error("noise_at: no unity-gain frequency at this lock point");
    const Sources src(p, lp);
    std::vector<double> l(Sources::kN);
    src.at(f, l.data());
    return l;
}

JitterEstimate jitter(const Params& p, const LoopPoint& lp) {
    JitterEstimate je;
    if (!(lp.fc > 0)) return je;
    const Sources src(p, lp);
    const int steps = 4000, ns = 8;  // the buffers' jitter is noise.buf itself, not integrated
    double var[ns] = {}, prev[Sources::kN] = {}, fprev = 0, l[Sources::kN];
    for (int i = 0; i <= steps; ++i) {
        const double f = Sources::f1 * std::pow(Sources::f2 / Sources::f1, static_cast<double>(i) / steps);
        src.at(f, l);
        if (i > 0)
            for (int j = 0; j < ns; ++j) var[j] += (f - fprev) * (l[j] + prev[j]);  // int 2 L df, trapezoid
        fprev = f;
        for (int j = 0; j < ns; ++j) prev[j] = l[j];
    }
    auto ps = [&](double v) { return std::sqrt(v) / (2 * kPi * lp.fout) * 1e12; };
    je.ring_ps = ps(var[0]);
    je.tail_ps = ps(var[1]);
    je.load_ps = ps(var[2]);
    je.vtoi_ps = ps(var[3]);
    je.cp_ps = ps(var[4]);
    je.r_ps = ps(var[5]);
    je.ref_ps = ps(var[6]);
    je.div_ps = ps(var[7]);
    je.buf_ps = p.get("noise.buf") * 1e12;
    double tot = 0;
    for (double x : {je.ring_ps, je.tail_ps, je.load_ps, je.vtoi_ps, je.cp_ps, je.r_ps, je.ref_ps, je.div_ps, je.buf_ps})
        tot += x * x;
    je.rj_ps = std::sqrt(tot);
    return je;
}

}  // namespace pll

namespace pll {

// The linear estimate of the fractional mode's quantisation line (architecture, "Fractional-N and
// spread-spectrum mode"): a MASH of order m whose step is T/K, its error white with variance 1/12
// of a step at fref, reaches the output's phase through the closed loop H = G/(1 + G):
//   S(f) = (2 pi / K)^2 / (12 fref) |2 sin(pi f / fref)|^(2 (m - 1)) |H(f)|^2   rad^2/Hz, two-sided,
// integrated 100 kHz..125 MHz on both sides: sigma = sqrt(2 int S df) / (2 pi fout).
double quant_line_ps(const Params& p, const LoopPoint& lp, int k, int m) {
    if (!(lp.fc > 0)) throw std::runtime_error("quant_line_ps: no unity-gain frequency at this lock point");
    const Gain g = gain_of(p, lp);
    const double fref = p.get("fref"), f1 = 100e3, f2 = 125e6;
    const int steps = 4000;
    double var = 0, prev = 0, fprev = 0;
    for (int i = 0; i <= steps; ++i) {
        const double f = f1 * std::pow(f2 / f1, static_cast<double>(i) / steps);
        const cd G = g.at(f);
        const double h2 = std::norm(G / (1.0 + G));
        const double s = std::pow(2 * kPi / k, 2) / (12 * fref) * std::pow(2 * std::sin(kPi * f / fref), 2 * (m - 1)) * h2;
        if (i > 0) var += (f - fprev) * (s + prev);  // 2 int S df, trapezoid
        fprev = f;
        prev = s;
    }
    return std::sqrt(var) / (2 * kPi * lp.fout) * 1e12;
}

}  // namespace pll
