// lpf.cpp: closed-form solution of the loop filter between events (equations in lpf.hpp).
#include "lpf.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace pll {

Lpf::Lpf(const Params& p)
    : R(p.get("lpf.r")), C1(p.get("lpf.c1")), C2(p.get("lpf.c2")), Rl(p.get("lpf.ladder_r")),
      Vlo(p.get("cp.clamp_lo")), Vhi(p.get("cp.clamp_hi")) {}

void Lpf::free_solution(double tau, const Drive& d, double& vv, double& uu) const {
    if (!d.preset) {
        // Released: the charge Q = C2 v + C1 u grows with the current, and the difference d = v - u
        // relaxes through R with the series capacitance Cs = C1 C2 / (C1 + C2):
        //   Q(tau) = Q0 + I tau
        //   d(tau) = d_inf + (d0 - d_inf) exp(-tau / (R Cs)),   d_inf = I R C1 / (C1 + C2)
        //   v = (Q + C1 d) / (C1 + C2),   u = (Q - C2 d) / (C1 + C2)
        const double Cs = C1 * C2 / (C1 + C2);
        const double Q = C2 * v + C1 * u + d.i * tau;
        const double dinf = d.i * R * C1 / (C1 + C2);
        const double dd = dinf + (v - u - dinf) * std::exp(-tau / (R * Cs));
        vv = (Q + C1 * dd) / (C1 + C2);
        uu = (Q - C2 * dd) / (C1 + C2);
        return;
    }
    // Preset: x' = A x + b with x = (v, u),
    //   A = [ -(1/R + gv)/C2    1/(R C2)        ]     b = [ (I + gv Vt)/C2 ]
    //       [  1/(R C1)        -(1/R + gu)/C1   ]         [  gu Vt / C1    ]
    // A is invertible, so x(tau) = x_inf + exp(A tau) (x0 - x_inf), x_inf = -A^-1 b, and for the
    // 2x2 matrix with real eigenvalues l1 != l2 (an RC network) Sylvester's formula gives
    //   exp(A tau) = [exp(l1 tau) (A - l2 I) - exp(l2 tau) (A - l1 I)] / (l1 - l2).
    const double g = 1.0 / Rl;
    const double a = -(1.0 / R + g) / C2, b = 1.0 / (R * C2), c = 1.0 / (R * C1), e = -(1.0 / R + g) / C1;
    const double b0 = (d.i + g * d.vt) / C2, b1 = g * d.vt / C1;
    const double det = a * e - b * c, tr = a + e;
    const double disc = std::sqrt(std::max(tr * tr / 4 - det, 0.0));
    const double l1 = tr / 2 + disc, l2 = tr / 2 - disc;
    // x_inf = -A^-1 b
    const double vi = -(e * b0 - b * b1) / det, ui = -(-c * b0 + a * b1) / det;
    const double x0 = v - vi, x1 = u - ui;
    const double e1 = std::exp(l1 * tau), e2 = std::exp(l2 * tau);
    const double k = 1.0 / (l1 - l2);
    // exp(A tau) x = k [e1 (A - l2 I) x - e2 (A - l1 I) x]
    const double ax0 = a * x0 + b * x1, ax1 = c * x0 + e * x1;
    vv = vi + k * (e1 * (ax0 - l2 * x0) - e2 * (ax0 - l1 * x0));
    uu = ui + k * (e1 * (ax1 - l2 * x1) - e2 * (ax1 - l1 * x1));
}

void Lpf::clamped_solution(double tau, const Drive& d, double& uu) const {
    // v held at Vc: C1 du/dt = (Vc - u)/R - gu (u - Vt), so u relaxes to
    //   u_inf = (Vc/R + gu Vt) / (1/R + gu) with the time constant C1 / (1/R + gu).
    const double vc = clamped > 0 ? Vhi : Vlo;
    const double g = d.preset ? 1.0 / Rl : 0.0;
    const double uinf = (vc / R + g * d.vt) / (1.0 / R + g);
    uu = uinf + (u - uinf) * std::exp(-tau * (1.0 / R + g) / C1);
}

double Lpf::push(double uu, const Drive& d) const {
    // the current that the clamped node takes from the clamp: I - (Vc - u)/R - gv (Vc - Vt)
    const double vc = clamped > 0 ? Vhi : Vlo;
    const double g = d.preset ? 1.0 / Rl : 0.0;
    return d.i - (vc - uu) / R - g * (vc - d.vt);
}

double Lpf::v_at(double tau, const Drive& d) const {
    if (clamped) return clamped > 0 ? Vhi : Vlo;
    double vv, uu;
    free_solution(tau, d, vv, uu);
    return vv;
}

void Lpf::step(double tau, const Drive& d) {
    if (tau <= 0) return;
    if (clamped) {
        clamped_solution(tau, d, u);
        v = clamped > 0 ? Vhi : Vlo;
        return;
    }
    double vv, uu;
    free_solution(tau, d, vv, uu);
    // a crossing of a clamp level is an event, so a step from inside ends at most a rounding
    // error past it; a node outside the clamp's range (a start at 0 V) is left alone
    if (v >= Vlo && v <= Vhi) vv = std::min(std::max(vv, Vlo), Vhi);
    v = vv;
    u = uu;
}

void Lpf::inject(double q) {
    if (clamped) return;
    const double vv = v + q / C2;
    v = (v >= Vlo && v <= Vhi) ? std::min(std::max(vv, Vlo), Vhi) : vv;
}

void Lpf::update_clamp(const Drive& d) {
    if (clamped) {
        const double pu = push(u, d);
        if ((clamped > 0 && pu < 0) || (clamped < 0 && pu > 0)) clamped = 0;
        return;
    }
    // the clamp engages where v has reached its level from inside (kAt: rounding)
    const double kAt = 1e-9;
    if (std::fabs(v - Vhi) <= kAt) {
        clamped = 1;
        if (push(u, d) < 0) clamped = 0;  // the current already turns it back
    } else if (std::fabs(v - Vlo) <= kAt) {
        clamped = -1;
        if (push(u, d) > 0) clamped = 0;
    }
}

double Lpf::next_mode_change(const Drive& d, double horizon) const {
    const double none = std::numeric_limits<double>::infinity();
    if (horizon <= 0) return none;
    if (clamped) {
        // push(tau) = p_inf + (p0 - p_inf) exp(-tau/tu): its zero, if it comes, is the release
        const double g = d.preset ? 1.0 / Rl : 0.0;
        const double tu = C1 / (1.0 / R + g);
        const double vc = clamped > 0 ? Vhi : Vlo;
        const double uinf = (vc / R + g * d.vt) / (1.0 / R + g);
        const double p0 = push(u, d), pinf = push(uinf, d);
        const bool holding = clamped > 0 ? p0 >= 0 : p0 <= 0;
        if (!holding) return 0;
        if ((clamped > 0 && pinf >= 0) || (clamped < 0 && pinf <= 0)) return none;
        const double r = (p0 - pinf) / (-pinf);
        return r > 1 ? tu * std::log(r) : 0;
    }
    // free: the first time v leaves [Vlo, Vhi] (a sum of at most two exponentials and a ramp:
    // sampled, with the released curve's one extremum added, then bisected); none while v is
    // still outside the range (a start below it)
    if (v < Vlo || v > Vhi) return none;
    auto outside = [&](double t) {
        const double vv = v_at(t, d);
        return vv > Vhi || vv < Vlo;
    };
    std::vector<double> ts;
    const int n = 16;
    for (int i = 1; i <= n; ++i) ts.push_back(horizon * i / n);
    if (!d.preset && d.i != 0) {
        // v'(tau) = [I - C1 (d0 - d_inf)/(R Cs) exp(-tau/(R Cs))] / (C1 + C2) = 0
        const double Cs = C1 * C2 / (C1 + C2), td = R * Cs;
        const double dinf = d.i * R * C1 / (C1 + C2);
        const double q = d.i * td / (C1 * (v - u - dinf));
        if (q > 0 && q < 1) {
            const double te = -td * std::log(q);
            if (te > 0 && te < horizon) ts.push_back(te);
        }
    }
    std::sort(ts.begin(), ts.end());
    double lo = 0;
    for (double t : ts) {
        if (outside(t)) {
            double hi = t;
            for (int k = 0; k < 60 && hi - lo > 1e-16; ++k) {
                const double m = 0.5 * (lo + hi);
                (outside(m) ? hi : lo) = m;
            }
            return hi;
        }
        lo = t;
    }
    return none;
}

}  // namespace pll
