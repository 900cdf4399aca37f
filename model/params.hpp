// params.hpp: the loop model's parameters file, fitted at one corner from block runs.
//
// Format: one `key = value` a line; `#` starts a comment; values in SI units (V, A, s, ohm, F, Hz,
// C for temperatures, dBc/Hz for phase noise); a list is space-separated numbers. `corner` is a
// word, every other value is numbers. A line that is not a comment, blank or `key = value` with a
// well-formed value is an error, and so is a key given twice. Every key listed below is required
// (the two fractional keys say when they are read): a missing one makes load() fail (the model
// never takes a default in its place).
//
// Keys (the interfaces of the project, "Model parameters file"; the noise keys are the model's):
//   corner                 the corner's name (tt, ss, ff)
//   vdd                    supply, V
//   fref                   reference frequency, Hz (250e6)
//   temp                   the corner's temperature, C
//   temp_far               the other end of 0..105 C: 105 if temp < 52.5, else 0
//   temp_far2              only when temp is neither 0 nor 105 (tt at 25 C): the second end (0)
//   ring.vctrl             vctrl points of the ring's table, V (e.g. 0.25 .. 0.75 x VDD)
//   ring.f.t<T>.b<B>       ring frequency at those points, Hz, band B, T each measured
//                          temperature as an integer: at temp every band 0..15; at temp_far and
//                          temp_far2 (if given) any of them, the model bench writing only the bands
//                          that the drift figures and cases read (pllmodel bands). A query of the
//                          ring that needs a band's table at a temperature that lacks it throws
//                          (ring.hpp): no default, no interpolation over bands or from one end
//   cp.vctrl               vctrl points of the pump's tables, V
//   cp.iup.c<C>            source (up) current into vctrl at those points, A, C = 20, 40, 63
//   cp.idn.c<C>            sink (dn) current out of vctrl, A (a positive number), C = 20, 40, 63
//   cp.clamp_lo            vctrl clamp, lower level, V (0.25 VDD in the design)
//   cp.clamp_hi            vctrl clamp, upper level, V (0.75 VDD)
//   pfd.reset              reset pulse at zero phase error (up and dn both on), s
//   cp.q0                  net charge into vctrl of one PFD reset at zero phase error, C, signed
//                          (positive raises vctrl): the pump's switching beyond its current tables
//                          (charge injection, feedthrough, the dump node's error, the difference of
//                          the two reset pulses), measured with the pfd driving the pump at one code
//                          and vctrl; the static phase offset is -cp.q0 / Icp (design review R-30)
//   pfd.wide_window        least one-sided error that sets `wide`, s
//   pfd.wide_window_frac   the same with frac_en high (the pfd's fractional window, design review
//                          F-2), s. Read when the Verilated logic first raises frac_en, not by
//                          load(): an integer run does not need it, and a fractional run without
//                          it fails
//   taps.err               optional: the divider taps' spacing errors, eight values in s (tap j
//                          later than j T/8 by the j-th); when present the fractional figures
//                          use them in place of the stated patterns (frac.hpp)
//   lpf.r                  R, ohm
//   lpf.c1                 C1, F
//   lpf.c2                 C2, F
//   lpf.leak               released leakage into vctrl at VM, A, signed (positive raises vctrl)
//   lpf.ladder_r           source resistance of a preset tap into vctrl and into the R-C1 node, ohm
//   bias.start             bias_ok delay after the bias enable, s
// Random-jitter sources (an estimate; each a free-running or input-referred spectrum):
//   noise.fo               carrier at which noise.ring and noise.tail.kl were measured, Hz; the ring's
//                          spectra are scaled to the lock frequency fout by (fout / noise.fo)^2
//   noise.foff             offsets of the ring's spectra, Hz (ascending; interpolated log-log,
//                          held at the ends)
//   noise.ring             free-running ring phase noise at those offsets, dBc/Hz: the ring's own
//                          devices, its buffers and loads (ISF x .noise), without the sources common
//                          to all tails (the tails' gate line, bias, the V-to-I and its mirror),
//                          which are frequency modulation below (design review R-19)
//   noise.tail.kl          df/dv of the tails' gate line at noise.fo, Hz/V
//   noise.fm.f             frequencies of the three spectra below, Hz (ascending)
//   noise.tail.s           the noise on the tails' gate line (filter resistor, bias, diode), V^2/Hz:
//                          frequency modulation through noise.tail.kl
//   noise.load.kp          df/dv of the loads' gate line vbp at noise.fo, Hz/V
//   noise.load.s           the replica half-stage's own noise on vbp, V^2/Hz: frequency modulation
//                          through noise.load.kp
//   noise.vtoi.s           the V-to-I and its mirror referred to vctrl, V^2/Hz: frequency modulation
//                          through the lock point's Kvco (these are read by the jitter
//                          estimate only, which fails without them)
//   noise.cp.f             frequencies of the pump's noise, Hz (ascending)
//   noise.cp.s             the pump's noise current with both currents steered into vctrl, A^2/Hz
//                          (.noise), at code noise.cp.code; scaled in proportion to the code and
//                          on for pfd.reset of each reference period
//   noise.cp.code          the code at which noise.cp.s was measured
//   noise.ref              reference floor, dBc/Hz (-150 by the specification)
//   noise.div              divider, PFD and reference buffer, a floor referred to the reference
//                          input, dBc/Hz
//   noise.buf              the phase buffers' added jitter, s rms (after the loop: not shaped)
// The filter resistor's noise is 4 k T R at the corner's temperature (no key).
//
// The replay (pllmodel replay: the loop bench's phase step from preset codes, no logic) reads
// fewer keys: vdd, fref, temp, ring.vctrl and the ring's table of the replay's band at temp
// (ring.f.t<temp>.b<band>), cp.vctrl and the pump's tables at the replay's code (cp.iup.c<code>,
// cp.idn.c<code>; or the three codes 20 40 63), cp.clamp_lo, cp.clamp_hi, cp.q0, pfd.reset, lpf.r,
// lpf.c1, lpf.c2, lpf.leak. for_replay() checks those only (check() then checks the same) and
// completes the keys that the loop's blocks load but a replay never reads, so that no use of them
// can pass unseen: the other bands' tables at temp NaN (the band is fixed; a table at another
// temperature is not completed, and the ring throws if one is asked for), the pump's tables at 20 40 63
// in proportion to the code from the code's own (exact at the code, the only one run),
// lpf.ladder_r and pfd.wide_window NaN (a replay sets no preset and reads no `wide`), bias.start
// +inf (no logic reads bias_ok). The noise keys are not loaded by the loop.
#pragma once

#include <map>
#include <string>
#include <vector>

namespace pll {

class Params {
public:
    // Reads a parameters file; throws std::runtime_error naming the file and line (garbled line,
    // repeated key) or the first required key that is missing.
    // With check false only the format is checked (other files of the same format: the replay's
    // step file).
    static Params load(const std::string& path, bool check = true);
    // Parses text in the file's format (`where` names it in errors); the same checks as load().
    static Params parse(const std::string& text, const std::string& where, bool check = true);

    // Values. get() of a key that is not there throws (never a default).
    const std::vector<double>& list(const std::string& key) const;
    double get(const std::string& key) const;  // a single value; a list of other length throws
    bool has(const std::string& key) const { return values_.count(key) != 0; }
    const std::string& corner() const { return corner_; }

    // Programmatic overrides (benches): set a key, scale every number of every key that starts
    // with prefix, or tilt the ring's tables about VM: f'(v) = f(VM) + k (f(v) - f(VM)) for every
    // band and temperature (k = 0 gives Kvco = 0, k < 0 a negative Kvco, small k a tiny Kvco).
    void set(const std::string& key, const std::vector<double>& v);
    void set(const std::string& key, double v) { set(key, std::vector<double>{v}); }
    void scale(const std::string& prefix, double factor);
    void tilt_ring(double k);

    // The measured temperatures of the ring's tables (temp, then temp_far and temp_far2 where
    // present; check() requires temp_far).
    std::vector<double> temps() const;
    // Throws unless every required key is present and every list has its expected length (the
    // ring's table at temp for every band, at the far ends for the bands that are given).
    void check() const;
    // The same for the replay's keys only (listed above), at one band and one pump code.
    void check_replay(int band, int code) const;
    // check_replay(band, code), then the completion above; from then on check() checks the
    // replay's keys only (a Params for the replay; `corner` never takes one).
    void for_replay(int band, int code);
    // Throws naming the first of these keys that is missing.
    void require(const std::vector<std::string>& keys) const;

    const std::map<std::string, std::vector<double>>& all() const { return values_; }

private:
    std::string corner_;
    std::map<std::string, std::vector<double>> values_;
    int replay_band_ = -1, replay_code_ = -1;  // set by for_replay()
};

// The ring table's key for a temperature (rounded to an integer) and band.
std::string ring_key(double temp, int band);

}  // namespace pll
