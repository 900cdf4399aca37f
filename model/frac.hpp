// frac.hpp: the fractional mode's runs and figures (architecture, "Fractional-N and spread-spectrum
// mode" and "Model"; definitions, model.frac_*).
//
// A fractional run: the loop under Control::Manual (the logic has no fractional mode yet: its
// band, its trim and its lock detect are the model's here, each said where it is used), the
// divider driven event by event by a FracSource (the model's MASH 1-1, frac_mod.hpp), each fb
// period 8 (N' + c) + a eighths of the ring's own period and each tap delayed by its spacing error.
//   band      the band whose f(VM) is nearest N.F fref (as the search's last step picks it)
//   code      the fractional trim: the code 20..63 whose fc is nearest 8.0 MHz (N.F / 19)^(2/3)
//   start     vctrl and the R-C1 node at the lock voltage (f = N.F fref), the reference's first
//             edge on the divider's first fb edge; then kSettle of locked running before anything
//             is recorded
// Recorded: the ring's phase at every rising reference edge over `cycles` cycles, and at every fb
// edge (tap 0's phase: the selected tap's offset is in it). From them:
//   freq_err_ppm  abs(mean fout over 4096 fb cycles / (N.F fref) - 1) x 1e6, the mean being the
//                 ring's phase gained between the first and the 4097th fb edge over their time
//   spectrum      the output phase theta_k = 2 pi (phi(t_k) - fbar t_k), sampled at fref (a linear
//                 fit taken out), Welch: Hann segments of kSeg samples, half overlapping; one-sided
//                 S(f) in rad^2/Hz (= 2 L(f))
//   jitter_ps     sqrt(int S df over 100 kHz..125 MHz) / (2 pi fout), as model.rj_ps integrates
//   spur_dbc      the largest tone: over bins from 100 kHz up, a local peak's power above the
//                 median of its 41 neighbours, summed over the Hann main lobe (5 bins), as a single
//                 sideband relative to the carrier: 10 log10(P / 2)
#pragma once

#include <vector>

#include "pll_model.hpp"

namespace pll {

struct FracSpectrum {
    std::vector<double> f, s;  // Hz, one-sided rad^2/Hz
};

struct FracResult {
    double nf = 0;
    LoopPoint lp;               // the fractional lock point (band, trim code, lock vctrl), L with N.F
    double freq_err_ppm = 0;
    double jitter_ps = 0;       // the event-driven run's output jitter, 100 kHz..125 MHz
    double spur_dbc = -300;     // its largest tone
    double spur_f = 0;          // where, Hz
    double lin_qn_ps = 0;       // the linear estimate of the quantisation line at lp (K = 8, m = 2)
    FracSpectrum spec;
    double cpu_s = 0;
};

struct FracCase {
    double nf = 0;
    std::vector<double> tap_err = std::vector<double>(8, 0.0);  // s
    bool pump_matched = false;  // Iup and Idn both their mean (the quantisation line alone)
    int cycles = 16384;         // reference cycles recorded
    bool dither = true;
};

// The fractional trim's target: fc = 8.0 MHz x (N.F / 19)^(2/3).
double frac_fc_target(double nf);
// The band and trim code of N.F at the corner's temperature, and the lock point there.
LoopPoint frac_lock_point(const Params& p, double nf);
FracResult frac_run(const Params& p, const FracCase& c);
// Welch spectrum of a phase sequence (rad) sampled at fs; a linear fit is taken out first.
FracSpectrum phase_spectrum(const std::vector<double>& x, double fs, int seg);
double band_jitter_ps(const FracSpectrum& sp, double fout, double f1, double f2);
double largest_spur_dbc(const FracSpectrum& sp, double f1, double* where);

}  // namespace pll
