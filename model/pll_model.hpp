// pll_model.hpp: the public interface of the megrim-phase loop model (architecture, "Model").
//
// An event-driven model of the charge-pump loop around the Verilated logic `pll_ctrl`: reference
// edges, the PFD's set and reset, the pump into the loop filter (solved in closed form between
// events), the ring's phase f(vctrl, band, T) integrated to the pulse-swallow divider's pclk and fb
// edges, and the logic clocked by clk_ref and pclk, driving band, code, pre, en_pump, bfast, P and S.
// Parameters come from a parameters file fitted at one corner (params.hpp lists and explains every
// key). Times are in seconds from the model's t = 0: the supply and the bias enable; the filter
// starts at 0 V, the reference's rising edges are at (k + 1/4) Tref. Only the ring depends on the
// temperature (its tables at the measured ends, interpolated between them); the pump, PFD and
// filter keep their values of the corner's temperature. bfast moves no frequency (the tail
// filter passes DC); it enters only the jitter estimate's sources.
//
// How a bench links (model/model.mk defines the variables; the top Makefile includes it):
//   compile with   $(MODEL_CPPFLAGS)               (-Imodel)
//   link with      $(MODEL_LIBS) $(MODEL_LDLIBS)   (build/model/libpllmodel.a, the Verilated
//                                                   pll_ctrl's archives in build/model/vl, -pthread)
//   and make the bench's binary depend on $(MODEL_LIBS).
// A bench needs only this header; the Verilated classes stay inside the library.
//
// Fractional mode (frac.hpp): under Control::Logic the Verilated pll_ctrl is clocked by fb too
// and, with frac_en high, its own modulator drives the divider (P and S at the reload, step[2:0]
// one fb edge later), each fb period 8 (N' + c) + a eighths of the ring's period, each tap delayed
// by its spacing error (set_tap_errors); the pfd's `wide` window is pfd.wide_window_frac while
// frac_en is high. set_frac() puts a FracSource of the caller's in the logic's place.
//
// Example: a cold start at N = 17, the register written at 0.1 us, run until lock or 10 us:
//   pll::Params p = pll::Params::load("model/fits/tt.txt");
//   pll::Loop loop(p);
//   loop.write_reg(0.1e-6, 0x0, 17);
//   bool locked = loop.run_until(10e-6, [](const pll::Loop& l) { return l.pins().lock; });
//   pll::LoopPoint lp = loop.lock_point();   // fc, PM at the present band, code, vctrl
#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "params.hpp"

namespace pll {

class FracSource;  // divider.hpp: one fb cycle's count and steps a call

// The logic's outputs as the analog blocks see them (and the register read port).
struct Pins {
    int band = 0;          // band[3:0]
    int code = 0;          // code[5:0]
    int pre = 2;           // pre[1:0]: 0 released, 1 VL, 2 VM, 3 VH
    int p = 4;             // p[2:0]: program count
    int s = 3;             // s[1:0]: swallow count (N = 4P + S)
    bool en_pump = false;  // pump on (pfd `en`)
    bool bfast = true;     // ring's tail-gate filter bypassed
    bool rstb_div = true;  // low: divider held in reset (no fb; pclk runs on at /4)
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;
    bool ref_lost = false;
    int rdata = 0;         // rdata[7:0] at the present addr
};

// One completed PFD pair: theta = t_fb - t_ref of the fb and reference edges that it paired
// (positive: fb late, the pump's up pulse), s; vctrl at the reference edge.
struct PhaseError {
    double t_ref;
    double theta;
    double vctrl;
};

// The loop linearised at a lock point:
//   L(jw) = Icp/(2 pi) Z(jw) 2 pi Kvco/(jw N) exp(-jw Tref/2),
//   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),  Cs = C1 C2 / (C1 + C2),
// Kvco the local slope df/dvctrl at the lock vctrl, Icp the mean of Iup and Idn there.
struct LoopPoint {
    int n = 0, band = 0, code = 0;
    double nf = 0;      // fractional mode: the division N.F that L uses in place of n (0: n)
    double vctrl = 0, temp = 0;
    double fout = 0;    // ring frequency at (vctrl, band, temp), Hz
    double kvco = 0;    // Hz/V
    double icp = 0;     // A
    double fc = 0;      // unity-gain frequency of L, Hz (0 if |L| never crosses 1)
    double pm_deg = 0;  // 180 + arg L(j 2 pi fc), degrees
};

// The random-jitter estimate (labelled an estimate everywhere it is printed): each source's
// phase noise shaped by the same L, integrated 100 kHz..125 MHz, sigma = sqrt(int 2 L df)/(2 pi fout).
struct JitterEstimate {
    double ring_ps = 0, tail_ps = 0, load_ps = 0, vtoi_ps = 0, cp_ps = 0, r_ps = 0, ref_ps = 0, div_ps = 0, buf_ps = 0;
    double rj_ps = 0;  // RSS of the above
};

// fc and PM at (n, band, code, vctrl, temp); throws if a needed key is missing.
LoopPoint linearise(const Params& p, int n, int band, int code, double vctrl, double temp);
// The same at a fractional division nf (N.F; lp.n its nearest integer, lp.nf = nf).
LoopPoint linearise_nf(const Params& p, double nf, int band, int code, double vctrl, double temp);
// The linear estimate of the fractional quantisation line, ps (step T/k, MASH order m; linear.cpp).
double quant_line_ps(const Params& p, const LoopPoint& lp, int k, int m);
// The jitter estimate at a linearised lock point.
JitterEstimate jitter(const Params& p, const LoopPoint& lp);
// The same sources' L(f) at the output at offset f (ratios, not dB), in the order of
// noise_sources(): ring, tail, load, vtoi, pump, R, ref, div, buf (linear.cpp); throws without fc.
const std::vector<std::string>& noise_sources();
std::vector<double> noise_at(const Params& p, const LoopPoint& lp, double f);

class Loop {
public:
    // Control::Logic: the Verilated pll_ctrl drives the pins. Control::Manual: the caller's
    // set_pins() does (no logic: the loop bench's replay and the model's own tests).
    enum class Control { Logic, Manual };

    // Builds every block from p (copied); throws std::runtime_error on a missing key. The
    // temperature starts at p's `temp`; the filter starts at 0 V on both nodes unless set_state().
    explicit Loop(const Params& p, Control control = Control::Logic);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // ---- stimulus (call before running past the time given) ----
    // rst_n is low from t = 0 to t_release (default 0: high from the start), and low again
    // in every interval given to assert_reset.
    void release_reset(double t_release);
    void assert_reset(double t0, double t1);
    // A register write: wr high with addr and wdata for the first clk_ref rising edge at or
    // after t (if the reference is stopped, the first one after it returns).
    void write_reg(double t, int addr, int data);
    // The reference stops (held low) from t0 and returns at the first edge of its original grid
    // at or after t1.
    void stop_ref(double t0, double t1);
    // Every reference edge from t on is delayed by step (s; the replay's 200 ps phase step).
    void ref_phase_step(double t, double step);
    // The rising reference edges from the first one at or after t (on the grid as it stands,
    // ref_phase_step included) are moved by shifts[0], shifts[1], ... in turn (s; positive: later),
    // each falling edge with its rising one; the edges after the list keep the grid (the loop
    // bench's ten cycles: edges 15 ps late, then early).
    void ref_edge_shifts(double t, const std::vector<double>& shifts);
    // bias_ok rises at bias.start + extra after the bias enable at t = 0.
    void delay_bias_ok(double extra);
    // pclk edges as the logic sees them: delayed by offset + a normal draw of rms sigma, seeded;
    // a seen edge is never earlier than the ring's edge nor than the previous seen edge (so the
    // draw is truncated at -offset).
    void pclk_jitter(double offset, double sigma, std::uint64_t seed);
    // The ring's frequency times factor in [t0, t1) (a wrong recount in the band search).
    void scale_ring(double t0, double t1, double factor);
    // The temperature moves linearly from its value at t0 to temp_end at t1 (C), then stays.
    void ramp_temp(double t0, double t1, double temp_end);
    // Codes frozen: band and code as the analog sees them held at their present values while on.
    void freeze_codes(bool on);
    // Manual control: the pins the analog sees from now on (ignored under Control::Logic).
    void set_pins(const Pins& pins);
    // The filter's nodes now: vctrl and the R-C1 node (V).
    void set_state(double vctrl, double vrc);
    // Called after every reference rising edge has been handled (logic evaluated, PFD updated).
    void on_ref_edge(std::function<void(const Loop&)> cb);
    // Called at every fb edge (the PFD has seen it): the loop at that instant.
    void on_fb_edge(std::function<void(const Loop&)> cb);
    // Fractional mode: the divider's count and phsel's steps from src at every reload from now on
    // (the logic's P and S are not loaded meanwhile); nullptr returns to integer mode. The caller
    // keeps src alive. The divider's taps carry the spacing errors err (s, tap j later than
    // j T/8 by err[j]; zero unless set).
    void set_frac(FracSource* src);
    void set_tap_errors(const std::vector<double>& err);

    // ---- running ----
    void run_until(double t);
    // Runs until cond (checked after each reference rising edge and at t_max) holds or t_max;
    // returns whether cond held.
    bool run_until(double t_max, const std::function<bool(const Loop&)>& cond);

    // ---- reading ----
    double time() const;
    Pins pins() const;           // the logic's outputs (or the manual pins)
    int n() const;               // 4P + S of the divider's present count
    double vctrl() const;        // V
    double vrc() const;          // the R-C1 node, V
    double temp() const;         // C
    bool bias_ok() const;
    bool wide() const;           // the PFD's latched wide flag
    double wide_window() const;  // the PFD's window now, s (pfd.wide_window, or the fractional one)
    bool frac_en() const;        // the logic's frac_en as the analog sees it
    double ring_freq() const;    // Hz, now
    double ring_phase() const;   // the ring's phase since t = 0, cycles (tap 0)
    // A register as the logic's read port gives it now (rdata at addr; combinational, no clock):
    // 0x0 N, 0x1 status, 0x2 band, 0x3 code, 0x4 dcount. Under Control::Manual: -1.
    int read_reg(int addr) const;
    const std::vector<PhaseError>& phase_errors() const;
    // s from the reset release to the first rising edge of lock after it; negative if none yet.
    double lock_time() const;
    // The loop linearised at the present N, band, code, vctrl and temperature.
    LoopPoint lock_point() const;
    const Params& params() const;

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace pll
