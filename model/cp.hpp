// cp.hpp: the charge pump's currents (spice/cp.sp) as fitted at the corner.
//
// Iup(vctrl, code) and Idn(vctrl, code) are the tables cp.iup.c<C> and cp.idn.c<C> at cp.vctrl,
// linear in vctrl between points (held at the ends) and linear in the code between the measured
// codes 20, 40 and 63 (below 20 in proportion to the code: Icp = code x 2 Iunit). The current into
// vctrl while the PFD holds up or dn:
//   up alone   +Iup      dn alone   -Idn      both (the reset pulse)   Iup - Idn      en low   0
#pragma once

#include <vector>

#include "params.hpp"

namespace pll {

class Cp {
public:
    explicit Cp(const Params& p);
    double iup(double vctrl, int code) const { return current(up_, vctrl, code); }
    double idn(double vctrl, int code) const { return current(dn_, vctrl, code); }
    // The current into vctrl for the PFD's outputs.
    double out(bool up, bool dn, double vctrl, int code) const {
        return (up ? iup(vctrl, code) : 0.0) - (dn ? idn(vctrl, code) : 0.0);
    }

private:
    std::vector<double> v_;
    std::vector<std::vector<double>> up_, dn_;  // one table a measured code
    double current(const std::vector<std::vector<double>>& t, double vctrl, int code) const;
};

}  // namespace pll
