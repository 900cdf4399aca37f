// frac.hpp: the fractional mode's cases and figures (definitions, model.frac_*).
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "pll_model.hpp"

namespace pll {

// The word a user writes: N' and the 24-bit F nearest N.F (14.0..19.0; 19 only with F = 0).
struct FracWord {
    int n = 0;
    std::uint32_t f = 0;
    double value() const { return n + f / 16777216.0; }
};
FracWord frac_word(double nf);

// The set of N.F of every fractional figure (design review F-7): the busy fractions at both ends,
// the limit-cycle case 14.0625, 16.5, 17.3, and k + 2^-10, k + 1 - 2^-10 for k = 14..18.
std::vector<double> frac_set();

// Tap spacing errors, s (tap j later than j T/8 by err[j]).
struct TapPattern {
    std::string name;
    std::vector<double> err;
};
// taps.err where the parameters have it; else two stated patterns at the specification's
// phase-spacing limit (3 ps between adjacent taps): tap 4 late by 3 ps, and +1.5 ps on the even
// taps with -1.5 ps on the odd ones.
std::vector<TapPattern> tap_patterns(const Params& p);
// The greatest abs(err[j + 1] - err[j]) over the eight adjacent pairs, 7 to 0 included.
double adjacent_spacing_max(const std::vector<double>& err);

// The lock judgement of a case (F-1, F-2): lock must rise within 4 us of the loop closing (the
// first reference edge with en_pump high) and then neither fall nor meet LOL over the next 100 us.
// Both spans are counted in reference cycles at fref.
class LockWatch {
public:
    explicit LockWatch(double fref);
    void ref_edge(double t, bool en_pump, bool lock, bool lol);
    bool closed() const { return t_close_ >= 0; }
    bool locked() const { return t_lock_ >= 0; }
    // enough edges seen to judge
    bool done() const;
    bool pass() const;
    std::string verdict() const;
    double t_close() const { return t_close_; }

private:
    double tref_;
    long lock_by_, hold_;
    double t_close_ = -1, t_lock_ = -1;
    long since_close_ = 0, since_lock_ = 0;
    bool drop_ = false, lol_ = false;
};

// The worst of a figure over the set and the case that set it (the first of equals).
struct Worst {
    double value;
    std::string where;
    void more(double v, const std::string& at) {
        if (v > value) {
            value = v;
            where = at;
        }
    }
    void less(double v, const std::string& at) {
        if (v < value) {
            value = v;
            where = at;
        }
    }
};

struct FracCase {
    double nf = 0;
    std::vector<double> tap_err = std::vector<double>(8, 0.0);
    bool pump_matched = false;  // Iup and Idn both their mean (the quantisation line alone)
    bool watch_lock = true;     // run on to 100 us after lock for the lock judgement
    int cycles = 16384;         // reference cycles recorded
};

struct FracSpectrum {
    std::vector<double> f, s;  // Hz, one-sided rad^2/Hz
};

struct FracRun {
    FracWord word;
    bool recorded = false;      // the loop closed and the record is complete
    LoopPoint lp;
    double freq_err_ppm = 0;
    double jitter_ps = 0;       // the event-driven run's output jitter, 100 kHz..125 MHz
    double spur_dbc = -300;     // its largest tone
    double spur_f = 0;          // where, Hz
    LockWatch lock{250e6};
    double cpu_s = 0;
};

// A case is a cold start under Control::Logic, started as a user would start the mode: reset
// released at t = 0, N' written (0x0) at 0.1 us, then F (0x5, 0x6, 0x7) and, for an integer N.F,
// frac_en (0x8), all inside the start-up wait. The logic calibrates and closes the loop, its own
// modulator drives P, S and step[2:0] (design review F-9), and the pfd's window follows frac_en.
// From 4 us after the loop closes (the lock deadline) the run records the ring's phase at 4097 fb
// edges and at `cycles` rising reference edges, and vctrl at the latter:
//   freq_err_ppm  abs(mean fout over 4096 fb cycles / (N.F fref) - 1) x 1e6, N.F the word written
//   spectrum      theta_k = 2 pi phi(t_k) at the reference edges, Welch (phase_spectrum)
//   jitter_ps     sqrt(int S df over 100 kHz..125 MHz) / (2 pi fout), as model.rj_ps integrates
//   spur_dbc      the largest tone from 100 kHz up; sampled at fref, the reference's own spur
//                 folds onto DC and is not among them
//   lp            L at the logic's band and code, the record's mean vctrl and N.F (linearise_nf)
FracRun frac_cold_start(const Params& p, const FracCase& c);
// The parameters with the pump's tables matched: Iup = Idn = their mean at every point and code.
Params matched_pump(const Params& p);
// abs(mean f / target - 1) x 1e6 over the cycles between the first and the last edge, from the
// edges' times t (s) and the ring's phase there (cycles).
double mean_freq_err_ppm(const std::vector<double>& t, const std::vector<double>& phi, double target);
// Welch spectrum of a phase sequence (rad) sampled at fs; a linear fit is taken out first.
FracSpectrum phase_spectrum(const std::vector<double>& x, double fs, int seg);
double band_jitter_ps(const FracSpectrum& sp, double fout, double f1, double f2);
// The largest tone from f1 up: a local peak's power above the median of its 41 neighbours, summed
// over the Hann main lobe (5 bins), as a single sideband against the carrier, 10 log10(P / 2) dBc;
// its offset in *where.
double largest_spur_dbc(const FracSpectrum& sp, double f1, double* where);

}  // namespace pll
