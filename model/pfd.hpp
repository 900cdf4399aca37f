// pfd.hpp: the tri-state phase-frequency detector (spice/pfd.sp) with its fitted reset pulse and
// the latched `wide` flag.
//
// A rising reference edge sets up, a rising fb edge sets dn; an edge on a side already set does
// nothing. Once both are set, both reset pfd.reset later (the reset pulse: at zero error up and
// dn are both on for pfd.reset). en low holds the reset on: up and dn stay low, edges are lost.
// wide: a one-sided pulse (up & !dn or dn & !up) that lasts pfd.wide_window or longer sets a latch;
// at each falling reference edge the output takes the latch and the latch is cleared (it sets
// again at once if such a pulse is still running); so `wide` is stable across the rising edge at
// which the logic samples it.
#pragma once

#include <algorithm>
#include <limits>

#include "params.hpp"

namespace pll {

class Pfd {
public:
    explicit Pfd(const Params& p) : reset_(p.get("pfd.reset")), window_(p.get("pfd.wide_window")) {}

    bool up = false, dn = false;
    bool wide = false;  // the latched output
    static constexpr double never = std::numeric_limits<double>::infinity();
    double reset_at = never;  // time of the pending reset, or never

    // A completed pair: theta = t_fb - t_ref of the edges that set dn and up.
    struct Pair {
        bool done = false;
        double t_ref = 0, theta = 0;
    };

    void ref_edge(double t) {
        if (!en_ || up) return;
        up = true;
        t_up_ = t;
        if (dn) both(t);
    }
    void fb_edge(double t) {
        if (!en_ || dn) return;
        dn = true;
        t_dn_ = t;
        if (up) both(t);
    }
    // The reset at reset_at: returns the pair it completes.
    Pair reset(double) {
        Pair pr{true, t_up_, t_dn_ - t_up_};
        up = dn = false;
        reset_at = never;
        return pr;
    }
    void ref_fall(double t) {
        const bool running = one_sided() && t - one_sided_since() >= window_;
        wide = latch_ || running;
        latch_ = running;
    }
    void set_en(bool en) {
        if (en == en_) return;
        en_ = en;
        if (!en) {
            up = dn = false;
            reset_at = never;
        }
    }
    bool en() const { return en_; }
    // The window that sets `wide` from now on, s (the fractional window that frac_en selects, F-2).
    void set_window(double w) { window_ = w; }
    double window() const { return window_; }

private:
    const double reset_;
    double window_;
    bool en_ = false, latch_ = false;
    double t_up_ = 0, t_dn_ = 0;
    bool one_sided() const { return up != dn; }
    double one_sided_since() const { return up ? t_up_ : t_dn_; }
    void both(double t) {
        // the one-sided part ran from the first edge to this one
        if (t - (up && dn ? std::min(t_up_, t_dn_) : t) >= window_) latch_ = true;
        reset_at = t + reset_;
    }
};

}  // namespace pll
