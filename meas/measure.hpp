// One function per measurement of pllmeas. Times are in seconds, levels in volts; each function
// throws MeasError when the data cannot give the figure.
#pragma once

#include "cross.hpp"

#include <string>
#include <vector>

using Samples = std::vector<double>;

// Rising (or falling) crossing times inside the window; at least min_edges of them.
std::vector<double> edge_times(const Samples& t, const Samples& v, double level, bool fall,
                               const Window& w, int min_edges);

// Mean frequency in Hz between the first and the last rising crossing in the window, over at
// least min_cycles full cycles.
double mean_frequency(const Samples& t, const Samples& v, double level, int min_cycles, const Window& w);

// Each rising ref crossing in the window paired with the nearest rising fb crossing of the record;
// err = t_fb - t_ref over the last "last" pairs.
struct PhaseError {
    double max_abs;  // s
    double mean;     // s, signed: positive when fb lags ref
};
PhaseError phase_error(const Samples& t, const Samples& ref, const Samples& fb, double level, int last,
                       const Window& w);

// Greatest |c - n| over the intervals between consecutive rising fb crossings in the window, c the
// rising clk crossings in [fb_i, fb_i+1); at least min_intervals intervals.
int count_error(const Samples& t, const Samples& clk, const Samples& fb, double level, int n,
                int min_intervals, const Window& w);

// Output periods (rising to rising, in the window) that are exactly n input periods.
struct Ratio {
    bool ok;  // "periods" consecutive output periods of n input periods each were found
    int bad;  // output periods that were not n input periods
};
Ratio ratio_check(const Samples& t, const Samples& in, const Samples& out, double level, int n,
                  int periods, const Window& w);

// Runt excursions (leave a rail by more than 10 % of vdd, return to it without crossing 50 %),
// plus, when expect_crossings >= 0, the 50 % crossings beyond expect_crossings.
int glitch_count(const Samples& t, const Samples& v, double vdd, long expect_crossings, const Window& w);

// Amplitude of the Fourier component at freq (Hz), over the largest whole number of its periods that
// ends at the end of the window; mean removed (with detrend, the least-squares straight line),
// trapezoid integration.
double tone_amplitude(const Samples& t, const Samples& v, double freq, const Window& w, bool detrend = false);

// Time integral (trapezoid) and time average over the window, which must lie inside the data.
double time_integral(const Samples& t, const Samples& v, const Window& w);
double time_mean(const Samples& t, const Samples& v, const Window& w);

// Reference spur from the control voltage's ripple (definitions, loop.spur_dbc):
// 20 log10(kvco A / (2 fref)), A the Fourier component of vctrl at fref over the window (as
// tone_amplitude, with or without the trend removed), kvco the ring's local slope in Hz/V.
double spur_dbc(const Samples& t, const Samples& vctrl, double fref, double kvco, const Window& w,
                bool detrend = false);

// Net charge that the pump put on the filter over [a, b], from the two capacitor voltages:
// C1 (vrc(b) - vrc(a)) + C2 (vctrl(b) - vctrl(a)); both times must lie inside the record.
double pump_charge(const Samples& t, const Samples& vctrl, const Samples& vrc, double c1, double c2, double a,
                   double b);

// Sign of the loop (definitions, loop.sign_ok; design review R-11). Three spans of the record, each
// from a quiet point between pump events to another: base (the reference aligned, in lock), late
// (the reference shifted late: fb leads, the pump must remove charge) and early (it must add).
// In each span q is the net pump charge (as pump_charge) and e the sum over the rising REF
// crossings in the span of err = t_fb - t_ref (fb the nearest rising FB crossing of the record).
// The late and early figures are taken relative to lock, per reference edge of the base span:
//   q_net = q - n q_base / n_base,   q_exp = icp (e - n e_base / n_base)
// (n the span's reference edges): q_exp is the charge that a pump of current icp gives for the
// phase errors that the run really had. ok when q_exp_late < 0 < q_exp_early and each q_net is at
// least half its q_exp in the same direction: a pump at a tenth of its current, a reset that
// ends both pulses at the first edge (an OR for an AND) or a swapped pump gives false.
struct SignSpan {
    double from, to;
};
struct SignResult {
    double q_late, q_early;          // C, net of the base
    double q_exp_late, q_exp_early;  // C
    bool ok;
};
SignResult sign_check(const Samples& t, const Samples& vctrl, const Samples& vrc, const Samples& ref,
                      const Samples& fb, double level, double c1, double c2, double icp, SignSpan base,
                      SignSpan late, SignSpan early);

// Tuning bands: frequencies in GHz at vctrl = VL, VM, VH.
struct Band {
    std::string name;
    double f_vl, f_vm, f_vh;
};
struct Overlap {
    double min_pct;  // least shared span of adjacent bands over the smaller span, x 100
    double fmin;     // least f(VL)
    double fmax;     // greatest f(VH)
};
std::vector<Band> read_bands(const std::string& path);
Overlap band_overlap(std::vector<Band> bands);

// Phase spacing: sigs[0..M-1] are the phases in order; spacing_k is the mean over >= min_cycles
// cycles of the rising edge of phase k+1 minus that of phase k (phase M is phase 0 one period later);
// returns the greatest |spacing_k - period/M| in seconds.
double spacing_error(const Samples& t, const std::vector<const Samples*>& sigs, double level, double period,
                     int min_cycles, const Window& w);
