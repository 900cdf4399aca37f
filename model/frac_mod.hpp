// frac_mod.hpp: the fractional modulator, a bit-exact copy of rtl/frac_mod.sv from the take of a
// fractional word on (tb/frac_mod_bench.cpp compares the two over 2^16 fb cycles; design review
// F-9; design note "frac_mod: the modulator's dither"). Each fb cycle's command, in the order the divider
// receives them from the RTL's P, S and step: first {N, 0} (the outputs at the take), then
// {N + c[k], a[k]} for k = 0, 1, ...
//
// The word W = N.F, F 24 bits. In units of 2^-22 eighths of the ring period, with the 23-bit LFSR
// (x^23 + x^18 + 1, seed 0x5A3C96, one step a cycle), v its top six bits and b its bit 0:
//   X[k]  = 2F + b + v           (2F alone when F[20:0] = 0: the MASH stays idle)
//   f3[k] = floor(X / 2^22) in 0..8,   x[k] = X mod 2^22
//   s1 = acc1 + x,  c1 its carry, acc1 <- s1 mod 2^22
//   s2 = acc2 + acc1(new), c2 its carry, acc2 <- s2 mod 2^22
//   y[k] = c1 + c2[k] - c2[k-1] in {-1, 0, 1, 2},   m[k] = f3 + y in -1..10
//   c = floor(m / 8) in {-1, 0, 1},  a = m mod 8,  the fb cycle lasts 8 (N + c) + a eighths.
// The dither's mean, b + v = 32, sets the mean of m to 8F + 2^-17 (F[20:0] != 0): a fixed frequency
// offset of 2^-17 / (8 N.F), 0.068 ppm at 14.0 and 0.050 ppm at 19.0 (mean_ratio()).
#pragma once

#include <cmath>
#include <cstdint>
#include <stdexcept>

#include "divider.hpp"

namespace pll {

class FracMod : public FracSource {
public:
    static constexpr std::uint32_t kSeed = 0x5A3C96;  // the RTL's LFSR_SEED
    static constexpr int kDitherBits = 6;             // the RTL's DITHER_BITS
    static constexpr int kAW = 22;                    // accumulator width
    static constexpr std::uint32_t kM = 1u << kAW;

    // n = N, f24 = F (0..2^24 - 1); N.F from 14.0 to 19.0 as the register block takes it.
    FracMod(int n, std::uint32_t f24) : n_(n), f_(f24 & 0xffffff) {
        if (n < 14 || n > 19 || (n == 19 && f_ != 0)) throw std::runtime_error("FracMod: N.F outside 14.0..19.0");
        reset();
    }
    // The word with the 24-bit F nearest the fraction of nf.
    static FracMod from_word(double nf) {
        int n = static_cast<int>(std::floor(nf));
        double fr = std::round((nf - n) * 16777216.0);
        if (fr >= 16777216.0) {
            ++n;
            fr = 0;
        }
        return FracMod(n, static_cast<std::uint32_t>(fr));
    }
    // The state at the take of the word (the RTL's reset and take).
    void reset() {
        acc1_ = acc2_ = 0;
        c2_d_ = 0;
        lfsr_ = kSeed;
        first_ = true;
    }
    FracCommand next() override {
        if (first_) {
            first_ = false;
            return FracCommand{n_, 0};
        }
        const int m = next_m();
        const int c = m >= 8 ? 1 : (m < 0 ? -1 : 0);
        return FracCommand{n_ + c, m - 8 * c};
    }
    // One modulated fb cycle: m in eighths (next() without its first command).
    int next_m() {
        std::uint32_t xd = 2 * f_;  // 26 bits at most
        if (f_ & 0x1fffff) xd += (lfsr_ >> (23 - kDitherBits)) + (lfsr_ & 1u);
        const std::uint32_t s1 = acc1_ + (xd & (kM - 1));
        const int c1 = static_cast<int>(s1 >> kAW);
        acc1_ = s1 & (kM - 1);
        const std::uint32_t s2 = acc2_ + acc1_;
        const int c2 = static_cast<int>(s2 >> kAW);
        acc2_ = s2 & (kM - 1);
        y_ = c1 + c2 - c2_d_;
        c2_d_ = c2;
        lfsr_ = ((lfsr_ << 1) | (((lfsr_ >> 22) ^ (lfsr_ >> 17)) & 1u)) & 0x7fffff;
        return static_cast<int>(xd >> kAW) + y_;
    }
    int last_y() const { return y_; }  // the MASH's y of the last next_m()
    int n() const { return n_; }
    std::uint32_t f24() const { return f_; }
    // The word it divides by, N + F / 2^24, and its long-run mean ratio (the dither's offset on top).
    double word() const { return n_ + f_ / 16777216.0; }
    double mean_ratio() const { return word() + ((f_ & 0x1fffff) ? 32.0 / (8.0 * kM) : 0.0); }

private:
    int n_;
    std::uint32_t f_;
    std::uint32_t acc1_ = 0, acc2_ = 0, lfsr_ = kSeed;
    int c2_d_ = 0, y_ = 0;
    bool first_ = true;
};

}  // namespace pll
