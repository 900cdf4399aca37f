// ring.hpp: the ring oscillator's frequency f(vctrl, band, T) as fitted at the corner (spice/vco.sp).
//
// Each band's table ring.f.t<T>.b<B> at the points ring.vctrl is interpolated by a monotone cubic
// (Fritsch-Carlson), so that its slope, the local Kvco = df/dvctrl, is continuous; beyond the
// table's ends the end slope continues. Between the measured temperatures T1 < T2:
//   f(v, band, T) = f(v, band, T1) + (T - T1)/(T2 - T1) (f(v, band, T2) - f(v, band, T1)),
// held at the ends outside them; at a measured temperature its own table alone. A table at a far
// end of 0..105 C may hold only the bands that the drift cases read, and a query that needs a
// band's table where it is missing throws. The ring's phase (in cycles) integrates the frequency:
//   phi(t) = phi(t0) + integral from t0 to t of f(vctrl(t'), band, T) dt'.
// The tail-gate filter (bfast) passes DC: it does not move f, only the noise (jitter estimate).
#pragma once

#include <string>
#include <vector>

#include "params.hpp"

namespace pll {

class Ring {
public:
    explicit Ring(const Params& p);
    double f(double vctrl, int band, double temp) const;     // Hz
    double kvco(double vctrl, int band, double temp) const;  // Hz/V, local slope

private:
    struct Curve {  // one band at one temperature: points and the cubic's slopes there (none if not measured)
        std::string key;
        std::vector<double> f, m;
        double at(const std::vector<double>& v, double x, double* slope) const;
    };
    std::vector<double> v_;      // ring.vctrl
    std::vector<double> temps_;  // ascending
    std::vector<std::vector<Curve>> curve_;  // [temperature][band]
    double eval(double vctrl, int band, double temp, bool slope) const;
    const Curve& curve(size_t i, int band, double temp) const;
};

}  // namespace pll
