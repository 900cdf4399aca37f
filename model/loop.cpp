// loop.cpp: the event-driven loop (pll_model.hpp): the blocks, and the one loop of events.
//
// Events: reference edges (rising at (k + 1/4) Tref, falling at (k + 3/4) Tref, k = 0, 1, ...),
// the PFD's reset (which also delivers the pump's switching charge cp.q0 into vctrl), pclk edges as the logic sees them, the stimulus' own times (rst_n, bias_ok,
// the ring's scaling windows) and two that the analog state makes: the ring reaching the divider's
// next pclk edge (rising or falling; fb with the rising one that ends the count) and the filter
// meeting or leaving the clamp. Between two events every input of the filter is constant, so the
// filter is advanced in closed form (lpf.cpp) and the ring's phase by the integral of f over that
// closed-form vctrl(t). The pump's current is taken at the interval's start, and an interval with
// the pump on is cut at kPumpStep so that Iup(vctrl) and Idn(vctrl) follow vctrl.
#include <algorithm>
#include <array>
#include <cmath>
#include <deque>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>

#include "cp.hpp"
#include "divider.hpp"
#include "logic.hpp"
#include "lpf.hpp"
#include "pfd.hpp"
#include "pll_model.hpp"
#include "ring.hpp"

namespace pll {

namespace {
const double kInf = std::numeric_limits<double>::infinity();
const double kPumpStep = 100e-12;   // longest interval with the pump on (its current follows vctrl)
const double kPiece = 0.25e-9;      // longest piece of the phase integral's quadrature
const double kEps = 1e-18;          // events closer than this are simultaneous

// 4-point Gauss-Legendre on [0, 1]: nodes and weights
const double kGx[4] = {0.0694318442029737, 0.3300094782075719, 0.6699905217924281, 0.9305681557970263};
const double kGw[4] = {0.1739274225687269, 0.3260725774312731, 0.3260725774312731, 0.1739274225687269};
}  // namespace

struct Loop::Impl {
    const Loop& self;
    Params P;
    Control control;
    Lpf lpf;
    Cp cp;
    Ring ring;
    Divider div;
    Pfd pfd;
    std::unique_ptr<Logic> logic;

    const double Tref, vdd, leak, bias_start, q0;
    double bias_extra = 0;

    // state
    double t = 0;     // now
    double phi = 0;   // the ring's phase, cycles
    double temp;      // C
    bool started = false;
    LogicIn in;
    Pins pins;        // what the logic (or the caller) drives
    bool frozen = false;
    int band_f = 0, code_f = 0;

    // stimulus
    double t_release = 0;
    std::vector<std::pair<double, double>> resets, stops;
    struct Write {
        double t;
        int addr, data;
    };
    std::deque<Write> writes;
    double step_t = kInf, step = 0;
    long shift_k0 = 0;            // grid index of the first shifted rising edge
    std::vector<double> shifts;   // its shift and the following ones'
    struct Window {
        double t0, t1, factor;
    };
    std::vector<Window> scales;
    double ramp_t0 = kInf, ramp_t1 = kInf, ramp_from = 0, ramp_to = 0;
    double pj_offset = 0, pj_sigma = 0, last_seen = -kInf;
    std::mt19937_64 rng;
    std::normal_distribution<double> gauss{0.0, 1.0};
    std::deque<std::pair<double, bool>> seen;  // pclk edges for the logic: time, level
    std::vector<double> marks;                 // stimulus times (rst_n, bias_ok, scale windows)
    bool marks_sorted = false;

    // reference: the next edge
    long k_ref = 0;
    bool ref_rise_next = true;

    // records
    std::vector<PhaseError> errs;
    double t_lock = -1;
    bool lock_prev = false;
    std::vector<std::function<void(const Loop&)>> callbacks, fb_callbacks;
    bool frac = false;     // the divider driven by a FracSource of the caller
    bool frac_en = false;  // the Verilated logic's frac_en
    const double window_int;
    double window_frac = -1;  // pfd.wide_window_frac once read

    Impl(const Loop& owner, const Params& p, Control c)
        : self(owner), P(p), control(c), lpf(p), cp(p), ring(p), pfd(p), Tref(1.0 / p.get("fref")),
          vdd(p.get("vdd")), leak(p.get("lpf.leak")), bias_start(p.get("bias.start")), q0(p.get("cp.q0")),
          temp(p.get("temp")), window_int(p.get("pfd.wide_window")) {
        P.check();
        if (control == Control::Logic) logic = make_logic();
    }

    // ---------------------------------------------------------------- inputs of the blocks
    int band() const { return frozen ? band_f : pins.band; }
    int code() const { return frozen ? code_f : pins.code; }
    bool rst_n_at(double tt) const {
        if (tt < t_release) return false;
        for (auto& r : resets)
            if (tt >= r.first && tt < r.second) return false;
        return true;
    }
    bool bias_ok_at(double tt) const { return tt >= bias_start + bias_extra; }
    double scale_at(double tt) const {
        double s = 1;
        for (auto& w : scales)
            if (tt >= w.t0 && tt < w.t1) s *= w.factor;
        return s;
    }
    double temp_at(double tt) const {
        if (tt < ramp_t0) return temp;
        if (tt >= ramp_t1) return ramp_to;
        return ramp_from + (ramp_to - ramp_from) * (tt - ramp_t0) / (ramp_t1 - ramp_t0);
    }
    // What drives the filter now: the pump while the PFD holds up or dn (pump on), the released
    // leakage, or a preset tap (pre: 1 VL = 0.30 VDD, 2 VM = 0.50 VDD, 3 VH = 0.70 VDD).
    Lpf::Drive drive() const {
        Lpf::Drive d;
        d.i = pfd.en() ? cp.out(pfd.up, pfd.dn, lpf.v, code()) : 0.0;
        const int pre = pins.pre & 3;
        d.preset = pre != 0;
        if (!d.preset) d.i += leak;
        static const double tap[4] = {0, 0.30, 0.50, 0.70};
        d.vt = tap[pre] * vdd;
        return d;
    }

    // ---------------------------------------------------------------- the ring's phase
    // dphi/dt = s f(vctrl(t), band, T): the integral over [0, tau] of the interval, by 4-point
    // Gauss-Legendre on pieces no longer than kPiece.
    double rate(double tau, const Lpf::Drive& d, double sc) const {
        return std::max(0.0, sc * ring.f(lpf.v_at(tau, d), band(), temp));
    }
    double phase_gain(double tau, const Lpf::Drive& d, double sc) const {
        if (tau <= 0) return 0;
        const int n = std::max(1, static_cast<int>(std::ceil(tau / kPiece)));
        const double h = tau / n;
        double sum = 0;
        for (int k = 0; k < n; ++k)
            for (int j = 0; j < 4; ++j) sum += kGw[j] * rate((k + kGx[j]) * h, d, sc);
        return sum * h;
    }
    // The time into the interval at which the phase has gained dphi, or kInf if not by horizon.
    double time_to_phase(double dphi, double horizon, const Lpf::Drive& d, double sc) const {
        if (dphi <= 0) return 0;
        if (phase_gain(horizon, d, sc) < dphi) return kInf;
        double lo = 0, hi = horizon;
        const double r0 = rate(0, d, sc);
        double tau = r0 > 0 ? std::min(dphi / r0, horizon) : 0.5 * horizon;
        for (int it = 0; it < 60; ++it) {
            const double g = phase_gain(tau, d, sc) - dphi;
            if (g < 0) lo = tau; else hi = tau;
            if (std::fabs(g) < 1e-10 || hi - lo < 1e-17) break;
            const double r = rate(tau, d, sc);
            double next = r > 0 ? tau - g / r : 0.5 * (lo + hi);
            if (!(next > lo && next < hi)) next = 0.5 * (lo + hi);
            tau = next;
        }
        return tau;
    }

    // ---------------------------------------------------------------- the logic
    void apply(const Pins& p) {
        pins = p;
        pfd.set_en(p.en_pump);
        div.set(p.p, p.s, p.rstb_div);
        if (p.lock && !lock_prev && t_lock < 0 && t >= t_release) t_lock = t;
        lock_prev = p.lock;
    }
    void eval_logic() {
        if (control != Control::Logic) return;
        in.rst_n = rst_n_at(t);
        in.bias_ok = bias_ok_at(t);
        in.wide = pfd.wide;
        apply(logic->eval(in));
        follow_frac_en(logic->frac_pins().frac_en);
    }
    // The pfd's window follows frac_en (F-2). The fractional window is read when the logic first
    // raises frac_en, so that a parameters file without it fails every fractional run and no other.
    void follow_frac_en(bool on) {
        if (on == frac_en) return;
        frac_en = on;
        if (on && window_frac < 0) {
            if (!P.has("pfd.wide_window_frac"))
                throw std::runtime_error("params: missing key pfd.wide_window_frac (the logic raised frac_en at " +
                                         std::to_string(t * 1e6) + " us)");
            window_frac = P.get("pfd.wide_window_frac");
            if (!(window_frac > 0)) throw std::runtime_error("params: pfd.wide_window_frac must be positive");
        }
        pfd.set_window(on ? window_frac : window_int);
    }

    void start() {
        if (started) return;
        started = true;
        rng.seed(rng_seed);
        marks.push_back(t_release);
        marks.push_back(bias_start + bias_extra);
        marks_sorted = false;
        div.start(phi, pins.p, pins.s, pins.rstb_div);
        if (control == Control::Logic) {
            // a clean asynchronous reset: rst_n high, then low, then as the stimulus says
            in.rst_n = true;
            logic->eval(in);
            in.rst_n = false;
            logic->eval(in);
            eval_logic();
            div.start(phi, pins.p, pins.s, pins.rstb_div);
        } else {
            apply(pins);
        }
    }
    std::uint64_t rng_seed = 1;

    // ---------------------------------------------------------------- the reference
    double ref_time(long k, bool rise) const {
        double g = (k + (rise ? 0.25 : 0.75)) * Tref;
        if (g >= step_t) g += step;
        if (k >= shift_k0 && k - shift_k0 < static_cast<long>(shifts.size())) g += shifts[k - shift_k0];
        return g;
    }
    bool stopped(double tt) const {
        for (auto& s : stops)
            if (tt >= s.first && tt < s.second) return true;
        return false;
    }
    // The next reference edge at or after now (skipping the cycles whose rising edge is stopped).
    double next_ref(bool& rise) {
        for (;;) {
            const double tr = ref_time(k_ref, true), tf = ref_time(k_ref, false);
            if (ref_rise_next) {
                if (tr < t - kEps || stopped(tr) || tr < 0) {  // a lost cycle
                    ++k_ref;
                    continue;
                }
                rise = true;
                return tr;
            }
            if (tf < t - kEps) {
                ref_rise_next = true;
                ++k_ref;
                continue;
            }
            rise = false;
            return tf;
        }
    }

    // ---------------------------------------------------------------- advancing
    void advance(double tau, const Lpf::Drive& d, double sc) {
        if (tau <= 0) return;
        phi += phase_gain(tau, d, sc);
        lpf.step(tau, d);
        t += tau;
        temp = temp_at(t);
    }

    void push_seen(bool level) {
        double ts = t;
        if (pj_sigma > 0 || pj_offset > 0) ts = t + std::max(0.0, pj_offset + pj_sigma * gauss(rng));
        ts = std::max(ts, last_seen);
        last_seen = ts;
        if (control == Control::Logic) seen.emplace_back(ts, level);
    }

    void ring_edge() {
        const bool rise = div.next_is_rise();
        if (frac || frac_en) div.set_ring_freq(scale_at(t) * ring.f(lpf.v, band(), temp));
        const bool fb = div.edge();
        push_seen(rise);
        if (fb) {
            pfd.fb_edge(t);
            if (control == Control::Logic && !frac) {
                // the fb domain of the logic (frac_mod): clocked by this edge; its step[2:0] is
                // phsel's for the fb cycle that begins here, its P and S the divider's next reload's
                in.fb = true;
                eval_logic();
                if (frac_en) div.add_steps(logic->frac_pins().step);
            }
            for (auto& cb : fb_callbacks) cb(self);
        } else if (!rise && in.fb) {  // fb falls with the pclk edge after it
            in.fb = false;
            eval_logic();
        }
    }

    void ref_edge(bool rise) {
        if (rise) {
            pfd.ref_edge(t);  // the PFD sees the edge before the logic's outputs change
            in.clk_ref = true;
            if (!writes.empty() && writes.front().t <= t + kEps && rst_n_at(t)) {
                in.wr = true;
                in.addr = writes.front().addr;
                in.wdata = writes.front().data;
                writes.pop_front();
            }
            eval_logic();
            in.wr = false;
            ref_rise_next = false;  // this cycle's falling edge comes next
            for (auto& cb : callbacks) cb(self);
        } else {
            pfd.ref_fall(t);
            in.clk_ref = false;
            eval_logic();
            ref_rise_next = true;
            ++k_ref;
        }
    }

    void run(double t_end, const std::function<bool(const Loop&)>* cond, bool* met) {
        start();
        if (!marks_sorted) {
            std::sort(marks.begin(), marks.end());
            marks_sorted = true;
        }
        while (t < t_end) {
            bool rise = false;
            const double t_ref = next_ref(rise);
            double t_mark = kInf;
            for (double m : marks)
                if (m > t + kEps) {
                    t_mark = m;
                    break;
                }
            const double t_seen = seen.empty() ? kInf : seen.front().first;
            double t_fix = std::min({t_ref, pfd.reset_at, t_seen, t_mark, t_end});
            const Lpf::Drive d = drive();
            if (pfd.en() && (pfd.up || pfd.dn)) t_fix = std::min(t_fix, t + kPumpStep);
            const double sc = scale_at(t);
            // the filter's own event: the clamp engages or releases
            lpf.update_clamp(d);
            double t_mode = t + lpf.next_mode_change(d, t_fix - t);
            if (t_mode <= t + kEps) t_mode = kInf;  // no progress to be made: leave it to the next event
            const double horizon = std::min(t_fix, t_mode);
            // the ring's event: the divider's next pclk edge
            const double tau = time_to_phase(div.next_edge() - phi, horizon - t, d, sc);
            if (t + tau < horizon) {
                advance(tau, d, sc);
                phi = div.next_edge();
                ring_edge();
                continue;
            }
            advance(horizon - t, d, sc);
            t = horizon;
            if (horizon == t_mode) {
                lpf.update_clamp(drive());
                continue;
            }
            // fixed events due now
            if (t_fix == pfd.reset_at) {
                const Pfd::Pair pr = pfd.reset(t);
                if (pr.done) errs.push_back(PhaseError{pr.t_ref, pr.theta, lpf.v});
                // the pump's switching charge of this reset (cp.q0), beyond its current tables
                lpf.inject(q0);
                lpf.update_clamp(drive());
            }
            while (!seen.empty() && seen.front().first <= t + kEps) {
                in.pclk = seen.front().second;
                seen.pop_front();
                eval_logic();
            }
            if (t_fix == t_mark) eval_logic();
            if (t_fix == t_ref) {
                ref_edge(rise);
                if (rise && cond && (*cond)(self)) {
                    *met = true;
                    return;
                }
            }
        }
    }
};

Loop::Loop(const Params& p, Control control) : impl_(new Impl(*this, p, control)) {}
Loop::~Loop() = default;

void Loop::release_reset(double t_release) {
    impl_->t_release = t_release;
    impl_->marks.push_back(t_release);
    impl_->marks_sorted = false;
}
void Loop::assert_reset(double t0, double t1) {
    impl_->resets.emplace_back(t0, t1);
    impl_->marks.insert(impl_->marks.end(), {t0, t1});
    impl_->marks_sorted = false;
}
void Loop::write_reg(double t, int addr, int data) {
    impl_->writes.push_back(Impl::Write{t, addr, data});
    std::stable_sort(impl_->writes.begin(), impl_->writes.end(),
                     [](const Impl::Write& a, const Impl::Write& b) { return a.t < b.t; });
}
void Loop::stop_ref(double t0, double t1) { impl_->stops.emplace_back(t0, t1); }
void Loop::ref_phase_step(double t, double step) {
    impl_->step_t = t;
    impl_->step = step;
}
void Loop::ref_edge_shifts(double t, const std::vector<double>& shifts) {
    impl_->shifts.clear();
    long k = 0;
    while (impl_->ref_time(k, true) < t) ++k;
    impl_->shift_k0 = k;
    impl_->shifts = shifts;
}
void Loop::delay_bias_ok(double extra) {
    impl_->bias_extra = extra;
    impl_->marks.push_back(impl_->bias_start + extra);
    impl_->marks_sorted = false;
}
void Loop::pclk_jitter(double offset, double sigma, std::uint64_t seed) {
    impl_->pj_offset = offset;
    impl_->pj_sigma = sigma;
    impl_->rng_seed = seed;
    impl_->rng.seed(seed);
}
void Loop::scale_ring(double t0, double t1, double factor) {
    impl_->scales.push_back(Impl::Window{t0, t1, factor});
    impl_->marks.insert(impl_->marks.end(), {t0, t1});
    impl_->marks_sorted = false;
}
void Loop::ramp_temp(double t0, double t1, double temp_end) {
    impl_->ramp_from = impl_->temp_at(t0);
    impl_->temp = impl_->temp_at(impl_->t);
    impl_->ramp_t0 = t0;
    impl_->ramp_t1 = std::max(t1, t0);
    impl_->ramp_to = temp_end;
}
void Loop::freeze_codes(bool on) {
    if (on && !impl_->frozen) {
        impl_->band_f = impl_->pins.band;
        impl_->code_f = impl_->pins.code;
    }
    impl_->frozen = on;
}
void Loop::set_pins(const Pins& pins) {
    if (impl_->control != Control::Manual) return;
    if (impl_->started) {
        impl_->apply(pins);
    } else {
        impl_->pins = pins;
    }
}
void Loop::set_state(double vctrl, double vrc) {
    impl_->lpf.v = vctrl;
    impl_->lpf.u = vrc;
    impl_->lpf.clamped = 0;
}
void Loop::on_ref_edge(std::function<void(const Loop&)> cb) { impl_->callbacks.push_back(std::move(cb)); }

void Loop::on_fb_edge(std::function<void(const Loop&)> cb) { impl_->fb_callbacks.push_back(std::move(cb)); }
void Loop::set_frac(FracSource* src) {
    impl_->frac = src != nullptr;
    impl_->div.set_frac(src);
}
void Loop::set_tap_errors(const std::vector<double>& err) {
    if (err.size() != 8) throw std::runtime_error("set_tap_errors: eight tap errors needed");
    std::array<double, 8> e{};
    for (int j = 0; j < 8; ++j) e[j] = err[j];
    impl_->div.set_tap_errors(e);
}
double Loop::wide_window() const { return impl_->pfd.window(); }
bool Loop::frac_en() const { return impl_->frac_en; }
double Loop::ring_phase() const { return impl_->phi; }

void Loop::run_until(double t) { impl_->run(t, nullptr, nullptr); }
bool Loop::run_until(double t_max, const std::function<bool(const Loop&)>& cond) {
    bool met = false;
    impl_->run(t_max, &cond, &met);
    if (!met && cond(*this)) met = true;
    return met;
}

double Loop::time() const { return impl_->t; }
Pins Loop::pins() const { return impl_->pins; }
int Loop::n() const { return impl_->div.n(); }
double Loop::vctrl() const { return impl_->lpf.v; }
double Loop::vrc() const { return impl_->lpf.u; }
double Loop::temp() const { return impl_->temp; }
bool Loop::bias_ok() const { return impl_->bias_ok_at(impl_->t); }
bool Loop::wide() const { return impl_->pfd.wide; }
double Loop::ring_freq() const {
    return impl_->scale_at(impl_->t) * impl_->ring.f(impl_->lpf.v, impl_->band(), impl_->temp);
}
int Loop::read_reg(int addr) const {
    if (impl_->control != Control::Logic || !impl_->started) return -1;
    LogicIn probe = impl_->in;
    probe.addr = addr;
    const int r = impl_->logic->eval(probe).rdata;
    impl_->logic->eval(impl_->in);
    return r;
}
const std::vector<PhaseError>& Loop::phase_errors() const { return impl_->errs; }
double Loop::lock_time() const { return impl_->t_lock < 0 ? -1 : impl_->t_lock - impl_->t_release; }
LoopPoint Loop::lock_point() const {
    return linearise(impl_->P, impl_->div.n(), impl_->band(), impl_->code(), impl_->lpf.v, impl_->temp);
}
const Params& Loop::params() const { return impl_->P; }

}  // namespace pll
