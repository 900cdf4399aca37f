// budget: the random-jitter budget of the loop, an estimate (architecture, "Jitter, spacing and
// power budgets"; design review DR-8).
//
// Reads the ring's impulse sensitivity and noise from a run of benches/noise.sh (noise_isf.pts:
// "ISF k tau h v0..v7", h = dphi/dq in rad/C at tau = t/T; psd_K.txt: frequency and S_i in A^2/Hz,
// the short-circuit noise current into ph0 at bias point K, every device; psd_rtf_K.txt: the part
// of it from the tail-gate filter's resistor Rtf alone) and integrates, from f1 to f2, the phase
// noise of each source shaped by the loop:
//   ring   L(f) = [ M <h^2 S_w> + Mc <h sqrt(S_fl(f))>^2 ] / (2 (2 pi f)^2) |1/(1 + G)|^2
//          S_w = S_r at the white frequency fw (default f0: the noise that folds down from the
//          harmonics), S_fl(f) = S_r(f) - S_w the slow part (flicker, and the bias lines' noise),
//          S_r = S_i - S_rtf: every device of the ring, its bias and loads but Rtf.
//          M = 8 phase nodes with independent noise; Mc = 8 takes the slow part as independent
//          node to node too, Mc = 64 as common to all eight (the bias lines' share is common).
//   Rtf    L(f) = Mc <h sqrt(S_rtf(f))>^2 / (2 (2 pi f)^2) |1/(1 + G)|^2: the filter resistor's
//          4kTR on the tails' gate line, slow noise like the bias lines' (design review R-16).
//          This route weighs it by the ISF's mean, which is close to zero for a kick into one
//          node; the line's noise moves all four tails at once, which is frequency modulation:
//   Rtf FM L(f) = Kl^2 4 k T Rtf / (1 + (f/fp)^2) / (2 f^2) |1/(1 + G)|^2, fp = 1/(2 pi Rtf Ctf),
//          Kl = df/dv of the line (keys kvline, rtf, ctf; printed when kvline > 0).
//   pump   L(f) = (2 pi / Icp)^2 S_cp / 2 |N G/(1 + G)|^2, S_cp = d S_on(f): S_on from the pump's
//          .noise with both currents steered into vctrl (DIR/cp_on.txt, benches/noise_cp.sh), on for
//          the fraction d of each cycle (the PFD's reset pulse); without that file a hand estimate
//          S_on = 2 x 4 k T gamma gm (1 + fcp/f), gm = 10 Icp/V
//   R      L(f) = 4 k T R |2 pi Kvco/s C1/(C1 + C2 + s R C1 C2)|^2 / 2 |1/(1 + G)|^2
//   ref    L(f) = 10^(Lref/10) |N G/(1 + G)|^2
// with G(s) = Icp Z(s) Kvco/(s N) exp(-s Tref/2), Z(s) = (1 + s R C1)/(s (C1 + C2)(1 + s R Cs)),
// Cs = C1 C2/(C1 + C2). Jitter: sigma_t = sqrt(int 2 L(f) df)/(2 pi f0).
// Usage: budget DIR f0 Kvco [key=value ...] (keys below); prints a table, one source a line.
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using cd = std::complex<double>;
static const double kPi = 3.14159265358979323846;
static const double kB = 1.380649e-23;

struct Point {
    double tau = 0, h = 0;
    std::vector<double> f, s, srtf;  // srtf: Rtf's share of s, at the same frequencies
};

static double interp_loglog(const std::vector<double>& x, const std::vector<double>& y, double xv) {
    if (xv <= x.front()) return y.front();
    if (xv >= x.back()) return y.back();
    for (size_t i = 1; i < x.size(); ++i) {
        if (xv <= x[i]) {
            double a = std::log(x[i - 1]), b = std::log(x[i]);
            double ya = std::log(std::max(y[i - 1], 1e-60)), yb = std::log(std::max(y[i], 1e-60));
            double t = (std::log(xv) - a) / (b - a);
            return std::exp(ya + t * (yb - ya));
        }
    }
    return y.back();
}

static std::vector<Point> read_points(const std::string& dir) {
    std::vector<Point> pts;
    std::ifstream in(dir + "/noise_isf.pts");
    if (!in) {
        std::fprintf(stderr, "budget: cannot read %s/noise_isf.pts\n", dir.c_str());
        std::exit(1);
    }
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string tag;
        int k;
        Point p;
        if (!(ls >> tag >> k >> p.tau >> p.h) || tag != "ISF") continue;
        std::ifstream ps(dir + "/psd_" + std::to_string(k) + ".txt");
        double f, s;
        while (ps >> f >> s) {
            p.f.push_back(f);
            p.s.push_back(s);
        }
        if (p.f.size() < 10) {
            std::fprintf(stderr, "budget: spectrum of point %d is missing or short\n", k);
            std::exit(1);
        }
        std::ifstream pr(dir + "/psd_rtf_" + std::to_string(k) + ".txt");
        while (pr >> f >> s) p.srtf.push_back(s);
        if (p.srtf.size() != p.f.size()) {
            std::fprintf(stderr, "budget: Rtf spectrum of point %d is missing or does not match\n", k);
            std::exit(1);
        }
        for (size_t i = 0; i < p.f.size(); ++i) p.s[i] = std::max(p.s[i] - p.srtf[i], 0.0);
        pts.push_back(p);
    }
    if (pts.size() < 20) {
        std::fprintf(stderr, "budget: %zu bias points, need at least 20\n", pts.size());
        std::exit(1);
    }
    return pts;
}

int main(int argc, char** argv) {
    if (argc < 4) {
        std::fprintf(stderr, "usage: budget DIR f0_hz kvco_hz_per_v [key=value ...]\n");
        return 2;
    }
    std::string dir = argv[1];
    double f0 = std::atof(argv[2]), kv = std::atof(argv[3]);
    std::map<std::string, double> p = {
        {"icp", 20e-6}, {"r", 12e3}, {"c1", 7e-12}, {"c2", 7e-12 / 20}, {"n", 19}, {"fref", 250e6},
        {"temp", 298.15}, {"fw", 4.75e9}, {"m", 8}, {"mc", 8}, {"f1", 1e5}, {"f2", 125e6},
        // pump (a hand estimate until the pump's own .noise): white current noise of one source
        // 4kT gamma gm with gm = 10 I/V, gamma = 1, flicker corner fcp, on for d of each cycle
        {"cp_gm_per_i", 10}, {"cp_gamma", 1}, {"cp_fcorner", 1e6}, {"cp_duty", 45e-12 / 4e-9},
        {"lref_dbc", -150}, {"kvline", 0}, {"rtf", 800e3}, {"ctf", 2.75e-12}};
    for (int i = 4; i < argc; ++i) {
        std::string a = argv[i];
        auto e = a.find('=');
        if (e == std::string::npos || !p.count(a.substr(0, e))) {
            std::fprintf(stderr, "budget: unknown argument %s\n", a.c_str());
            return 2;
        }
        p[a.substr(0, e)] = std::atof(a.c_str() + e + 1);
    }
    if (!(f0 > 0) || !(kv > 0)) {
        std::fprintf(stderr, "budget: f0 and kvco must be positive\n");
        return 2;
    }
    auto pts = read_points(dir);
    // the pump's own .noise (benches/noise_cp.sh, both currents into vctrl) when it is there
    std::vector<double> cpf, cps;
    {
        std::ifstream in(dir + "/cp_on.txt");
        double f, s;
        while (in >> f >> s) {
            cpf.push_back(f);
            cps.push_back(s);
        }
    }
    const bool cp_measured = cpf.size() >= 10;
    const double icp = p["icp"], r = p["r"], c1 = p["c1"], c2 = p["c2"], n = p["n"];
    const double tref = 1 / p["fref"], kt = kB * p["temp"], m = p["m"];
    const double cs = c1 * c2 / (c1 + c2);

    // ring: white part and the DC of the ISF
    double hw = 0, hmean = 0, hrms = 0;
    std::vector<double> sw(pts.size());
    for (size_t k = 0; k < pts.size(); ++k) {
        sw[k] = interp_loglog(pts[k].f, pts[k].s, p["fw"]);
        hw += pts[k].h * pts[k].h * sw[k];
        hmean += pts[k].h;
        hrms += pts[k].h * pts[k].h;
    }
    hw /= pts.size();
    hmean /= pts.size();
    hrms = std::sqrt(hrms / pts.size());

    auto loop = [&](double f) {
        cd s(0, 2 * kPi * f);
        cd z = (1.0 + s * r * c1) / (s * (c1 + c2) * (1.0 + s * r * cs));
        return icp * z * kv / (s * n) * std::exp(-s * tref / 2.0);
    };
    const double scp1 = 4 * kt * p["cp_gamma"] * p["cp_gm_per_i"] * icp;
    double var[5] = {0, 0, 0, 0, 0};
    double fc = 0;
    const int steps = 4000;
    const double l1 = std::log(p["f1"]), l2 = std::log(p["f2"]);
    double prev_f = 0, prev_l[5] = {0, 0, 0, 0, 0};
    double var_fm = 0, prev_fm = 0;
    const double fpl = 1 / (2 * kPi * p["rtf"] * p["ctf"]);
    FILE* out = std::fopen((dir + "/budget_psd.txt").c_str(), "w");
    for (int i = 0; i <= steps; ++i) {
        double f = std::exp(l1 + (l2 - l1) * i / steps);
        cd g = loop(f);
        if (fc == 0 && std::abs(g) < 1) fc = f;
        double hv = std::norm(1.0 / (1.0 + g));
        double hin = std::norm(n * g / (1.0 + g));
        // ring
        double fl = 0;
        for (size_t k = 0; k < pts.size(); ++k) {
            double sf = interp_loglog(pts[k].f, pts[k].s, f) - sw[k];
            fl += pts[k].h * std::sqrt(std::max(sf, 0.0));
        }
        fl /= pts.size();
        double w2 = std::pow(2 * kPi * f, 2);
        double lring = (m * hw + p["mc"] * fl * fl) / (2 * w2) * hv;
        // pump
        double scp = cp_measured ? p["cp_duty"] * interp_loglog(cpf, cps, f)
                                 : p["cp_duty"] * 2 * scp1 * (1 + p["cp_fcorner"] / f);
        double lcp = std::pow(2 * kPi / icp, 2) * scp / 2 * hin;
        // filter resistor
        cd s(0, 2 * kPi * f);
        cd gr = 2 * kPi * kv / s * c1 / (c1 + c2 + s * r * c1 * c2);
        double lr = 4 * kt * r * std::norm(gr) / 2 * hv;
        // reference floor
        double lref = std::pow(10, p["lref_dbc"] / 10) * hin;
        // the tail-gate filter's resistor, through the ISF's mean like the ring's slow noise
        double frt = 0;
        for (size_t k = 0; k < pts.size(); ++k) frt += pts[k].h * std::sqrt(interp_loglog(pts[k].f, pts[k].srtf, f));
        frt /= pts.size();
        double lrtf = p["mc"] * frt * frt / (2 * w2) * hv;
        double l[5] = {lring, lcp, lr, lref, lrtf};
        double lfm = p["kvline"] * p["kvline"] * 4 * kt * p["rtf"] / (1 + (f / fpl) * (f / fpl)) / (2 * f * f) * hv;
        if (i > 0) var_fm += (f - prev_f) * (lfm + prev_fm);
        prev_fm = lfm;
        if (out) std::fprintf(out, "%.6e %.6e %.6e %.6e %.6e %.6e\n", f, lring, lcp, lr, lref, lrtf);
        if (i > 0)
            for (int j = 0; j < 5; ++j) var[j] += (f - prev_f) * (l[j] + prev_l[j]);  // 2 L df, trapezoid
        prev_f = f;
        for (int j = 0; j < 5; ++j) prev_l[j] = l[j];
    }
    if (out) std::fclose(out);
    const char* names[5] = {"ring (ISF + .noise)", cp_measured ? "pump (.noise x duty)" : "pump (hand estimate)",
                            "filter R (4kTR)", "reference floor", "tail filter Rtf"};
    double tot = 0;
    std::printf("loop: fc %.3g MHz (unity gain), f0 %.4g GHz, Kvco %.4g GHz/V, N %g, Icp %g uA\n", fc / 1e6,
                f0 / 1e9, kv / 1e9, n, icp * 1e6);
    std::printf("ring ISF: rms %.4g rad/fC, mean %.4g rad/fC over %zu points\n", hrms * 1e-15, hmean * 1e-15,
                pts.size());
    for (int j = 0; j < 5; ++j) {
        double sj = std::sqrt(var[j]) / (2 * kPi * f0) * 1e12;
        tot += sj * sj;
        std::printf("%-24s %.3f ps rms\n", names[j], sj);
    }
    std::printf("%-24s %.3f ps rms (RSS of the five above)\n", "estimated sources", std::sqrt(tot));
    if (p["kvline"] > 0) {
        double sfm = std::sqrt(var_fm) / (2 * kPi * f0) * 1e12;
        double srt = std::sqrt(var[4]) / (2 * kPi * f0) * 1e12;
        std::printf("%-24s %.3f ps rms (Kl %.3g GHz/V, pole %.3g kHz)\n", "tail filter Rtf, FM", sfm,
                    p["kvline"] / 1e9, fpl / 1e3);
        std::printf("%-24s %.3f ps rms (RSS with the FM line for Rtf)\n", "estimated sources",
                    std::sqrt(tot - srt * srt + sfm * sfm));
    }
    // free-running ring phase noise at 1 MHz and 10 MHz for the table
    for (double fo : {1e6, 10e6}) {
        double fl = 0;
        for (size_t k = 0; k < pts.size(); ++k) {
            double sf = interp_loglog(pts[k].f, pts[k].s, fo) - sw[k];
            fl += pts[k].h * std::sqrt(std::max(sf, 0.0));
        }
        fl /= pts.size();
        double lo = (m * hw + p["mc"] * fl * fl) / (2 * std::pow(2 * kPi * fo, 2));
        std::printf("ring free-running L(%g MHz) %.1f dBc/Hz\n", fo / 1e6, 10 * std::log10(lo));
    }
    return 0;
}
