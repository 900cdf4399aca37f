// cp.cpp: the pump's current tables (cp.hpp).
#include "cp.hpp"

#include <string>

namespace pll {

namespace {
const int kCodes[3] = {20, 40, 63};

// linear between the table's points, held at its ends
double table(const std::vector<double>& x, const std::vector<double>& y, double xv) {
    if (xv <= x.front()) return y.front();
    if (xv >= x.back()) return y.back();
    size_t i = 1;
    while (xv > x[i]) ++i;
    return y[i - 1] + (y[i] - y[i - 1]) * (xv - x[i - 1]) / (x[i] - x[i - 1]);
}
}  // namespace

Cp::Cp(const Params& p) : v_(p.list("cp.vctrl")) {
    for (int c : kCodes) {
        up_.push_back(p.list("cp.iup.c" + std::to_string(c)));
        dn_.push_back(p.list("cp.idn.c" + std::to_string(c)));
    }
}

double Cp::current(const std::vector<std::vector<double>>& t, double vctrl, int code) const {
    const double i20 = table(v_, t[0], vctrl), i40 = table(v_, t[1], vctrl), i63 = table(v_, t[2], vctrl);
    if (code <= kCodes[0]) return i20 * code / kCodes[0];  // Icp in proportion to the code below the table
    if (code <= kCodes[1]) return i20 + (i40 - i20) * (code - kCodes[0]) / (kCodes[1] - kCodes[0]);
    return i40 + (i63 - i40) * (code - kCodes[1]) / (kCodes[2] - kCodes[1]);
}

}  // namespace pll
