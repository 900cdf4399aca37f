// ring.cpp: the ring's fitted tuning curves (ring.hpp).
#include "ring.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace pll {

Ring::Ring(const Params& p) : v_(p.list("ring.vctrl")), temps_(p.temps()) {
    std::sort(temps_.begin(), temps_.end());
    const size_t n = v_.size();
    for (double t : temps_) {
        std::vector<Curve> bands;
        for (int b = 0; b < 16; ++b) {
            Curve c;
            c.key = ring_key(t, b);
            if (!p.has(c.key)) {
                bands.push_back(c);
                continue;
            }
            c.f = p.list(c.key);
            if (c.f.size() != n) throw std::runtime_error("ring: table length of " + c.key);
            // Fritsch-Carlson slopes: secants s_k; m_k = 0 where the secants change sign, else the
            // weighted harmonic mean; the ends by the three-point formula, limited the same way.
            std::vector<double> h(n - 1), s(n - 1);
            for (size_t k = 0; k + 1 < n; ++k) {
                h[k] = v_[k + 1] - v_[k];
                s[k] = (c.f[k + 1] - c.f[k]) / h[k];
            }
            c.m.assign(n, 0.0);
            if (n == 2) {
                c.m[0] = c.m[1] = s[0];
            } else {
                for (size_t k = 1; k + 1 < n; ++k) {
                    if (s[k - 1] * s[k] > 0) {
                        const double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
                        c.m[k] = (w1 + w2) / (w1 / s[k - 1] + w2 / s[k]);
                    }
                }
                auto end = [](double h0, double h1, double s0, double s1) {
                    double m = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
                    if (m * s0 <= 0) return 0.0;
                    if (s0 * s1 <= 0 && std::fabs(m) > 3 * std::fabs(s0)) return 3 * s0;
                    return m;
                };
                c.m[0] = end(h[0], h[1], s[0], s[1]);
                c.m[n - 1] = end(h[n - 2], h[n - 3], s[n - 2], s[n - 3]);
            }
            bands.push_back(c);
        }
        curve_.push_back(bands);
    }
}

double Ring::Curve::at(const std::vector<double>& v, double x, double* slope) const {
    const size_t n = v.size();
    if (x <= v.front()) {
        *slope = m.front();
        return f.front() + m.front() * (x - v.front());
    }
    if (x >= v.back()) {
        *slope = m.back();
        return f.back() + m.back() * (x - v.back());
    }
    size_t k = 1;
    while (x > v[k] && k + 1 < n) ++k;
    // cubic Hermite on [v_{k-1}, v_k]
    const double h = v[k] - v[k - 1], t = (x - v[k - 1]) / h;
    const double t2 = t * t, t3 = t2 * t;
    const double h00 = 2 * t3 - 3 * t2 + 1, h10 = t3 - 2 * t2 + t, h01 = -2 * t3 + 3 * t2, h11 = t3 - t2;
    const double d00 = (6 * t2 - 6 * t) / h, d10 = 3 * t2 - 4 * t + 1, d01 = (-6 * t2 + 6 * t) / h, d11 = 3 * t2 - 2 * t;
    *slope = d00 * f[k - 1] + d10 * m[k - 1] + d01 * f[k] + d11 * m[k];
    return h00 * f[k - 1] + h10 * h * m[k - 1] + h01 * f[k] + h11 * h * m[k];
}

const Ring::Curve& Ring::curve(size_t i, int band, double temp) const {
    const Curve& c = curve_[i][band];
    if (c.f.empty()) {
        char at[40];
        std::snprintf(at, sizeof at, "%g", temp);
        throw std::runtime_error("ring: missing key " + c.key + " (band " + std::to_string(band) + " at " +
                                 std::to_string(std::lround(temps_[i])) + " C), asked at " + at + " C");
    }
    return c;
}

double Ring::eval(double vctrl, int band, double temp, bool slope) const {
    band = std::min(std::max(band, 0), 15);
    double s1, s2;
    size_t i = 0;
    if (temp <= temps_.front()) {
        double f = curve(0, band, temp).at(v_, vctrl, &s1);
        return slope ? s1 : f;
    }
    if (temp >= temps_.back()) {
        double f = curve(temps_.size() - 1, band, temp).at(v_, vctrl, &s1);
        return slope ? s1 : f;
    }
    while (temp > temps_[i + 1]) ++i;
    if (temp == temps_[i + 1]) {
        double f = curve(i + 1, band, temp).at(v_, vctrl, &s1);
        return slope ? s1 : f;
    }
    const double w = (temp - temps_[i]) / (temps_[i + 1] - temps_[i]);
    const double f1 = curve(i, band, temp).at(v_, vctrl, &s1), f2 = curve(i + 1, band, temp).at(v_, vctrl, &s2);
    return slope ? s1 + w * (s2 - s1) : f1 + w * (f2 - f1);
}

double Ring::f(double vctrl, int band, double temp) const { return eval(vctrl, band, temp, false); }
double Ring::kvco(double vctrl, int band, double temp) const { return eval(vctrl, band, temp, true); }

}  // namespace pll
