// trim_div_bench: rtl/trim_div.sv at the sequencer's widths against round(K0 N.F / dcount).
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vtrim_div.h"
#include "verilated.h"

namespace {

constexpr uint64_t kK0 = 428;  // pll_ctrl's K0
constexpr uint64_t kOne = uint64_t(1) << 24;
constexpr int kCycles = 15;    // QW at NUMW 38, DENW 12, FRACTION_BITS 24
constexpr int kDcountMax = 4095;

class Divider {
public:
    Divider() : ctx_(new VerilatedContext), dut_(new Vtrim_div(ctx_.get(), "trim_div")) {
        dut_->clk = 0;
        dut_->rst_n = 0;
        dut_->start = 0;
        dut_->eval();
        dut_->rst_n = 1;
        dut_->eval();
    }

    // the quotient of K0 x word over dcount, and the cycles from start to done
    uint64_t divide(uint64_t word, int dcount, int& cycles) {
        dut_->num = kK0 * word;
        dut_->den = dcount;
        dut_->start = 1;
        clock();
        dut_->start = 0;
        for (cycles = 1; cycles <= 2 * kCycles; ++cycles) {
            clock();
            if (dut_->done) break;
        }
        return dut_->quo;
    }

private:
    void clock() {
        dut_->clk = 1;
        dut_->eval();
        dut_->clk = 0;
        dut_->eval();
    }
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vtrim_div> dut_;
};

// round(K0 W / (dcount 2^24)), halves up
uint64_t expected(uint64_t word, int dcount) {
    const uint64_t d = uint64_t(dcount);
    return (2 * kK0 * word + d * kOne) / (2 * d * kOne);
}

int failures = 0;

// one case: every (word, dcount) pair given, quotient and cycle count
void run_case(Divider& div, const std::string& name, const std::vector<uint64_t>& words,
              const std::vector<int>& dcounts, bool integer_rule) {
    long pairs = 0, wrong = 0, late = 0;
    std::string first;
    for (uint64_t w : words) {
        for (int d : dcounts) {
            int cycles = 0;
            const uint64_t q = div.divide(w, d, cycles);
            // the integer rule: round(K0 N / dcount) as the integer logic computed it
            const uint64_t e = integer_rule ? (2 * kK0 * (w >> 24) + d) / (2 * uint64_t(d)) : expected(w, d);
            ++pairs;
            if (cycles != kCycles) ++late;
            if (q != e) {
                if (!wrong) {
                    char b[160];
                    std::snprintf(b, sizeof b, "word 0x%llx dcount %d: %llu against %llu",
                                  (unsigned long long)w, d, (unsigned long long)q, (unsigned long long)e);
                    first = b;
                }
                ++wrong;
            }
        }
    }
    if (wrong || late) {
        ++failures;
        std::printf("case %s: FAIL %ld of %ld pairs wrong (first: %s), %ld not done in %d cycles\n",
                    name.c_str(), wrong, pairs, first.c_str(), late, kCycles);
    } else {
        std::printf("case %s: pass (%ld pairs, done in %d cycles)\n", name.c_str(), pairs, kCycles);
    }
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Divider div;

    std::vector<int> every;
    for (int d = 1; d <= kDcountMax; ++d) every.push_back(d);

    // integer words: the former integer division's result, every N and dcount
    std::vector<uint64_t> integers;
    for (uint64_t n = 14; n <= 19; ++n) integers.push_back(n * kOne);
    run_case(div, "integer", integers, every, true);

    // the fractional set and the halves, which tie at dcount = K0
    std::vector<uint64_t> set;
    for (double nf : {14.01, 14.03, 14.06, 14.0625, 15.99, 16.01, 16.5, 17.3, 18.97, 18.999})
        set.push_back(uint64_t(nf * double(kOne) + 0.5));
    for (uint64_t n = 14; n <= 18; ++n) {
        set.push_back(n * kOne + (kOne >> 10));
        set.push_back((n + 1) * kOne - (kOne >> 10));
        set.push_back(n * kOne + kOne / 2);
        set.push_back(n * kOne + 1);
        set.push_back((n + 1) * kOne - 1);
    }
    run_case(div, "fraction_set", set, every, false);

    // fixed-seed random words and dcounts
    std::mt19937_64 rng(20240611);
    std::vector<uint64_t> words;
    for (int i = 0; i < 2000; ++i) words.push_back(14 * kOne + rng() % (5 * kOne + 1));
    std::vector<int> dcounts;
    for (int i = 0; i < 64; ++i) dcounts.push_back(1 + int(rng() % kDcountMax));
    run_case(div, "fraction_random", words, dcounts, false);

    std::printf("failures = %d\n", failures);
    return failures ? 1 : 0;
}
