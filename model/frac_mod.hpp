// frac_mod.hpp: the model's own MASH 1-1 modulator with LSB dither (architecture, "Fractional-N and
// spread-spectrum mode", Division), the source of the fractional divider's commands until the
// Verilated frac_mod (rtl/) drives P, S and step[2:0] through the logic; the same FracSource
// interface (divider.hpp), so that one replaces the other.
//
// The word W = N.F: N' the integer part, F' the 24-bit fraction. f3 = F'[23:21] goes to the output
// directly; the other 21 bits x = F'[20:0] drive two cascaded 21-bit accumulators (M = 2^21):
//   s1[n] = s1[n-1] + x + d[n],   c1[n] = carry of s1 (s1 mod M kept)
//   s2[n] = s2[n-1] + s1[n],      c2[n] = carry of s2
//   y[n]  = c1[n] + c2[n] - c2[n-1]            in {-1, 0, 1, 2}
// d[n] in {0, 1} the pseudo-random LSB dither (a 23-bit maximal LFSR, x^23 + x^18 + 1, from a fixed
// seed; reset() restarts it, so the spurs repeat). The output in eighths of the ring period:
//   m[n] = f3 + y[n],  c = floor(m / 8) in {-1, 0, 1},  a = m mod 8 in 0..7,
// and the fb cycle's command is count N' + c, steps a: 8 (N' + c) + a = 8 N' + m eighths. The
// mean of y is (x + 1/2)/M with the dither (its mean 1/2 LSB); the residual frequency offset is
// (1/2) 2^-24 / N.F at most, under 0.003 ppm at 14.
#pragma once

#include <cstdint>
#include <stdexcept>

#include "divider.hpp"

namespace pll {

class Mash11 : public FracSource {
public:
    static constexpr std::uint32_t kSeed = 0x2a5b3c;  // the LFSR's fixed, nonzero seed
    static constexpr int kBits = 21;
    static constexpr std::uint32_t kM = 1u << kBits;

    // n_int = N' (12..19), frac24 = F' (0..2^24 - 1); dither on or off (the known-answer tests).
    Mash11(int n_int, std::uint32_t frac24, bool dither = true) : n_(n_int), f_(frac24 & 0xffffff), dither_(dither) {
        if (n_int < 13 || n_int > 19) throw std::runtime_error("Mash11: N' outside 13..19");
        reset();
    }
    // The word nearest N.F (W = N.F to 24 fraction bits).
    static Mash11 from_word(double nf, bool dither = true) {
        const int ni = static_cast<int>(nf);
        const double fr = nf - ni;
        std::uint32_t f = static_cast<std::uint32_t>(fr * 16777216.0 + 0.5);
        if (f >= 16777216u) f = 16777215u;
        return Mash11(ni, f, dither);
    }
    void reset() {
        s1_ = s2_ = 0;
        c2_prev_ = 0;
        lfsr_ = kSeed;
    }
    // One fb cycle: the modulator's m, then the command.
    int next_m() {
        const std::uint32_t x = f_ & (kM - 1), f3 = f_ >> kBits;
        const std::uint32_t d = dither_ ? dither_bit() : 0;
        s1_ += x + d;
        const int c1 = static_cast<int>(s1_ >> kBits);
        s1_ &= kM - 1;
        s2_ += s1_;
        const int c2 = static_cast<int>(s2_ >> kBits);
        s2_ &= kM - 1;
        const int y = c1 + c2 - c2_prev_;
        c2_prev_ = c2;
        return static_cast<int>(f3) + y;
    }
    FracCommand next() override {
        const int m = next_m();
        const int c = m >= 8 ? 1 : (m < 0 ? -1 : 0);  // floor(m / 8), m in -1..9
        return FracCommand{n_ + c, m - 8 * c};
    }
    // The word it divides by: N' + F' / 2^24 (the dither's half LSB on top: mean_ratio()).
    double word() const { return n_ + f_ / 16777216.0; }
    double mean_ratio() const { return word() + (dither_ ? 0.5 / 16777216.0 : 0.0); }

private:
    int n_;
    std::uint32_t f_;
    bool dither_;
    std::uint32_t s1_ = 0, s2_ = 0, lfsr_ = kSeed;
    int c2_prev_ = 0;
    std::uint32_t dither_bit() {  // x^23 + x^18 + 1, Fibonacci form
        const std::uint32_t b = ((lfsr_ >> 22) ^ (lfsr_ >> 17)) & 1u;
        lfsr_ = ((lfsr_ << 1) | b) & 0x7fffff;
        return b;
    }
};

}  // namespace pll
