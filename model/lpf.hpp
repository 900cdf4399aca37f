// lpf.hpp: the loop filter (spice/lpf.sp) with the pump's vctrl clamp, solved in closed form.
//
// Network: C2 from vctrl (v) to ground; R from vctrl to the R-C1 node (u); C1 from u to ground.
// A preset ties both v and u to the ladder tap Vt through the ladder's source resistance Rl
// (design review DR-5: one tap drives both nodes). With a constant current I into vctrl:
//   C2 dv/dt = I - (v - u)/R - gv (v - Vt)
//   C1 du/dt =     (v - u)/R - gu (u - Vt)           gv = gu = 1/Rl while a preset is on, else 0
// The pump's clamp (cp.clamp_lo, cp.clamp_hi) holds v at its level while the current into vctrl
// would carry v past it; then only u moves:
//   C1 du/dt = (Vc - u)/R - gu (u - Vt)
// It engages where v reaches a level from inside the range (an event of the loop); a node that
// starts outside it (the filter at 0 V at power-up) moves freely until it is inside.
#pragma once

#include "params.hpp"

namespace pll {

class Lpf {
public:
    // What drives the filter over one interval between events (held constant over it).
    struct Drive {
        double i = 0;         // current into vctrl, A (pump plus released leakage)
        bool preset = false;  // a ladder tap is on
        double vt = 0;        // the tap's voltage, V
    };

    explicit Lpf(const Params& p);

    // vctrl at tau seconds into an interval with drive d, from the present state (no change).
    double v_at(double tau, const Drive& d) const;
    // Advances the state by tau with drive d (tau no later than the next mode change).
    void step(double tau, const Drive& d);
    // Time from now until the clamp engages or releases under drive d, searched up to horizon;
    // a number > horizon if none.
    double next_mode_change(const Drive& d, double horizon) const;
    // Changes the clamp's state if it engages or releases now (call at a mode change or event).
    void update_clamp(const Drive& d);
    // A charge q delivered into vctrl at once (the pump's switching charge at a PFD reset):
    // v += q / C2, the R-C1 node unchanged; held at its level while the clamp holds v, and never
    // carried past a clamp level from inside.
    void inject(double q);

    double v = 0;      // vctrl, V
    double u = 0;      // the R-C1 node, V
    int clamped = 0;   // 0 free, -1 held at clamp_lo, +1 held at clamp_hi

    const double R, C1, C2, Rl, Vlo, Vhi;

private:
    // The free network's solution x(tau) = E(tau) x0 + F(tau) b (see lpf.cpp).
    void free_solution(double tau, const Drive& d, double& vv, double& uu) const;
    void clamped_solution(double tau, const Drive& d, double& uu) const;
    // Current the clamped node would take from the clamp: positive means v would rise.
    double push(double uu, const Drive& d) const;
};

}  // namespace pll
