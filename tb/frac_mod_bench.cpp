// frac_mod_bench: the self-checking bench of rtl/frac_mod.sv alone (Verilator; run by `make test`).
//
// The bench drives the two clocks itself, alternating one clk_ref and one fb rising edge, and loads
// each word as the top does: the divider held in reset for four reference cycles with the word at
// the inputs, then released. From the fb edge at which `live` rises (the take) it reads each fb
// cycle's command: the count N + c = 4P + S of one edge and the steps a of the next (step is a one
// fb edge after its P and S). Every command of every case is compared with the model's bit-exact
// copy pll::FracMod (model/frac_mod.hpp): any difference fails the case. Cases, one line each
// (`case NAME ok|FAIL ...`), then `failures = N`:
//   mean    the sum of m = 8c + a over 2^20 cycles is 8F M plus the dither's offset (2^-17 eighths a
//           cycle when F[20:0] != 0) within 2 eighths of residue and 2^-22 eighths a cycle
//   range   N.F over a grid of 14.0..19.0 (N 14..18 with 70 fractions, 19.0 and 14.0 exactly),
//           4096 cycles each: the MASH's y in -1..2, N + c in 12..19, P 3..4, P >= S, step 0..7
//   repeat  one word, another, the first again, and the first after a divider reset alone: the
//           same 4096-cycle sequence each time
//   integer F = 0 with frac low: live stays low, step stays 0 over 2000 cycles
//   kat     the known-answer test: 2^16 commands from the take at 14.01, 14.0625, 16.5, 18.999,
//           19.0 and 14.0 (frac on), F = 2^-24 and 1 - 2^-24 and more, with the commands' FNV-1a
//           hash (model/tests/model_test.cpp holds two of them)
// Fixed seeds; limits by count.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "../model/frac_mod.hpp"
#include "Vfrac_mod.h"
#include "verilated.h"

namespace {

constexpr uint32_t kFOne = 1u << 24;

struct Edge {
    int p, s, step;
    bool live;
};

class Bench {
public:
    Bench() : ctx_(new VerilatedContext), dut_(new Vfrac_mod(ctx_.get(), "frac_mod")) {
        dut_->clk_ref = 0;
        dut_->fb = 0;
        dut_->rst_n = 0;
        dut_->rst_ref_n = 0;
        dut_->rstb_seq = 0;
        dut_->rstb_div = 0;
        dut_->n = 19;
        dut_->f = 0;
        dut_->frac = 0;
        dut_->eval();
        for (int i = 0; i < 3; ++i) ref_edge();
        dut_->rst_n = 1;
        dut_->rst_ref_n = 1;  // the top's reset synchroniser aside: released between edges
        dut_->eval();
        for (int i = 0; i < 3; ++i) ref_edge();
    }
    ~Bench() { dut_->final(); }

    void ref_edge() {
        dut_->clk_ref = 1;
        dut_->eval();
        dut_->clk_ref = 0;
        dut_->eval();
    }
    Edge fb_edge() {
        dut_->fb = 1;
        dut_->eval();
        Edge e{dut_->p, dut_->s, dut_->step, dut_->live != 0};
        dut_->fb = 0;
        dut_->eval();
        return e;
    }
    // One cycle of both clocks; returns the fb edge's outputs.
    Edge cycle() {
        ref_edge();
        return fb_edge();
    }

    // The divider held in reset for four reference cycles (fb stopped), then released at a
    // reference edge, as the sequencer does: rstb_div falls with rstb_seq, asynchronously.
    void divider_reset() {
        dut_->rstb_seq = 0;
        dut_->rstb_div = 0;
        dut_->eval();
        for (int i = 0; i < 4; ++i) ref_edge();
        dut_->rstb_seq = 1;
        ref_edge();
        dut_->rstb_div = 1;
        dut_->eval();
    }
    // A new word (the register block's outputs change while the divider is in reset).
    void load(int n, uint32_t f, bool frac) {
        dut_->rstb_seq = 0;
        dut_->rstb_div = 0;
        dut_->eval();
        ref_edge();
        dut_->n = n;
        dut_->f = f;
        dut_->frac = frac;
        divider_reset();
    }
    // After a release: the fb edges up to and including the one at which live rises (the take;
    // at most `limit`); true with that edge's outputs in *take, false if live never rose.
    bool wait_live(int limit, Edge* take) {
        for (int k = 1; k <= limit; ++k) {
            *take = cycle();
            if (take->live) return true;
        }
        return false;
    }

private:
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Vfrac_mod> dut_;
};

int failures = 0;

void report(const std::string& name, bool ok, const std::string& detail) {
    std::printf("case %-28s %s %s\n", name.c_str(), ok ? "ok" : "FAIL", detail.c_str());
    if (!ok) ++failures;
}

// Loads (n, f) (or, with reload false, only resets the divider), then takes `cycles` commands
// from the take on and compares each with pll::FracMod; records m = 8c + a of the modulated ones
// (all but the first, {N, 0}) and the ranges. `err` gets the first problem.
struct Run {
    std::vector<int> m;
    std::string err;
    int nc_min = 99, nc_max = -99, y_min = 99, y_max = -99;
    uint64_t hash = 1469598103934665603ull;  // FNV-1a over every command's (N + c, a)
};

Run run_word(Bench& b, int n, uint32_t f, bool frac, int cycles, bool reload = true) {
    Run r;
    if (reload) b.load(n, f, frac);
    else b.divider_reset();
    Edge prev;
    if (!b.wait_live(8, &prev)) {
        r.err = "live never rose";
        return r;
    }
    pll::FracMod model(n, f);
    char buf[200];
    for (int k = 0; k < cycles; ++k) {
        const Edge e = b.cycle();  // the next edge: its step is the a of prev's P and S
        const int nc = 4 * prev.p + prev.s;
        const pll::FracCommand want = model.next();
        for (int v : {nc, e.step}) {
            r.hash ^= static_cast<uint64_t>(v & 0xff);
            r.hash *= 1099511628211ull;
        }
        if (k > 0) {
            r.m.push_back(8 * (nc - n) + e.step);
            r.y_min = std::min(r.y_min, model.last_y());
            r.y_max = std::max(r.y_max, model.last_y());
        }
        r.nc_min = std::min(r.nc_min, nc);
        r.nc_max = std::max(r.nc_max, nc);
        if (r.err.empty()) {
            if (!e.live || !prev.live) {
                std::snprintf(buf, sizeof buf, "live fell at command %d", k);
                r.err = buf;
            } else if (nc != want.n || e.step != want.step) {
                std::snprintf(buf, sizeof buf, "command %d: logic N + c %d a %d, model %d %d", k, nc, e.step, want.n,
                              want.step);
                r.err = buf;
            } else if (nc < 12 || nc > 19 || prev.p < 3 || prev.p > 4 || prev.p < prev.s || e.step > 7) {
                std::snprintf(buf, sizeof buf, "command %d: P %d S %d (N + c = %d) step %d", k, prev.p, prev.s, nc, e.step);
                r.err = buf;
            } else if (k > 0 && (model.last_y() < -1 || model.last_y() > 2)) {
                std::snprintf(buf, sizeof buf, "command %d: y = %d", k, model.last_y());
                r.err = buf;
            }
        }
        prev = e;
    }
    return r;
}

std::string word_name(int n, uint32_t f) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.8f(F=0x%06x)", n + f / double(kFOne), f);
    return std::string(buf);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Bench b;
    char buf[256];

    // ------------------------------------------------ mean of m over 2^20 cycles
    {
        const int M = 1 << 20;
        struct W { int n; uint32_t f; };
        const std::vector<W> words = {
            {14, 1u}, {18, kFOne - 1}, {18, uint32_t(0.3 * kFOne)}, {16, kFOne / 8}, {15, kFOne / 2},
            {17, kFOne >> 10}, {14, 0x0F0F0Fu}, {17, 0xABCDEFu}};
        for (const W& w : words) {
            Run r = run_word(b, w.n, w.f, true, M + 1);  // the first command is {N, 0}
            long long sum = 0;
            for (int m : r.m) sum += m;
            // 8F eighths a cycle, and the dither's mean b + v = 32 in 2^-22 eighths when F[20:0] != 0
            const double offset = (w.f & 0x1fffffu) ? 32.0 / double(1u << 22) : 0.0;
            const double exact = double(M) * (double(w.f) / double(1u << 21) + offset);
            const double err = double(sum) - exact;
            const double tol = 2.0 + double(M) / double(1u << 22);
            const bool ok = r.err.empty() && std::fabs(err) <= tol;
            std::snprintf(buf, sizeof buf, "sum %lld, 8FM + offset %.6f, error %+.6f eighths (limit %.3f); offset %.4f ppm%s%s",
                          sum, exact, err, tol, offset / (8.0 * (w.n + w.f / double(kFOne))) * 1e6,
                          r.err.empty() ? "" : "; ", r.err.c_str());
            report("mean " + word_name(w.n, w.f), ok, buf);
        }
    }

    // ------------------------------------------------ range over N.F 14.0..19.0
    {
        std::mt19937 rng(20261223);
        std::vector<uint32_t> fs = {0u, 1u, 2u, kFOne - 1, kFOne - 2, kFOne / 2, kFOne / 8,
                                    kFOne >> 10};
        for (int f3 = 0; f3 < 8; ++f3) {  // the edges of each eighth
            fs.push_back(uint32_t(f3) << 21);
            fs.push_back((uint32_t(f3) << 21) | 1u);
            fs.push_back(((uint32_t(f3) + 1) << 21) - 1);
        }
        while (fs.size() < 70) fs.push_back(rng() & (kFOne - 1));
        int words = 0, bad = 0, nc_min = 99, nc_max = -99, y_min = 99, y_max = -99;
        std::string first;
        for (int n = 14; n <= 18; ++n) {
            for (uint32_t f : fs) {
                Run r = run_word(b, n, f, true, 4096);
                ++words;
                nc_min = std::min(nc_min, r.nc_min);
                nc_max = std::max(nc_max, r.nc_max);
                y_min = std::min(y_min, r.y_min);
                y_max = std::max(y_max, r.y_max);
                if (!r.err.empty()) {
                    ++bad;
                    if (first.empty()) first = word_name(n, f) + ": " + r.err;
                }
            }
        }
        std::snprintf(buf, sizeof buf, "%d words x 4096 commands: N + c %d..%d, y %d..%d, %d bad%s%s",
                      words, nc_min, nc_max, y_min, y_max, bad, first.empty() ? "" : "; first ",
                      first.c_str());
        report("range 14.0..18.99", bad == 0, buf);
        // the two ends exactly, fractional mode with F = 0
        for (int n : {19, 14}) {
            Run r = run_word(b, n, 0u, true, 4096);
            std::snprintf(buf, sizeof buf, "N + c %d..%d, y %d..%d%s%s", r.nc_min, r.nc_max, r.y_min,
                          r.y_max, r.err.empty() ? "" : "; ", r.err.c_str());
            report("range " + word_name(n, 0u), r.err.empty(), buf);
        }
    }

    // ------------------------------------------------ repeat: the same word, the same sequence
    {
        const int n = 16;
        const uint32_t fa = 0x4CCCCDu, fb = 0x9E3779u;
        Run a1 = run_word(b, n, fa, true, 4096);
        Run bb = run_word(b, 17, fb, true, 4096);
        Run a2 = run_word(b, n, fa, true, 4096);
        Run a3 = run_word(b, n, fa, true, 4096, false);  // a divider reset alone
        const bool same2 = a1.m == a2.m, same3 = a1.m == a3.m;
        const bool ok = a1.err.empty() && bb.err.empty() && a2.err.empty() && a3.err.empty() &&
                        same2 && same3 && a1.m != bb.m;
        std::snprintf(buf, sizeof buf, "rewritten: %s, after a divider reset: %s, the other word differs: %s",
                      same2 ? "same" : "differs", same3 ? "same" : "differs",
                      a1.m != bb.m ? "yes" : "no");
        report("repeat " + word_name(n, fa), ok, buf);
    }

    // ------------------------------------------------ integer mode: held
    {
        b.load(17, 0u, false);
        int live = 0, step = 0;
        for (int k = 0; k < 2000; ++k) {
            const Edge e = b.cycle();
            live += e.live;
            step += (e.step != 0);
        }
        std::snprintf(buf, sizeof buf, "2000 cycles: live high %d, step not 0 %d", live, step);
        report("integer 17.0", live == 0 && step == 0, buf);
    }

    // ------------------------------------------------ kat: the model's copy against the logic
    {
        struct W { int n; uint32_t f; };
        auto fw = [](double fr) { return uint32_t(std::lround(fr * double(kFOne))); };
        const std::vector<W> words = {
            {14, fw(0.01)}, {14, fw(0.0625)}, {16, fw(0.5)}, {18, fw(0.999)}, {19, 0u}, {14, 0u},
            {14, 1u}, {18, kFOne - 1}, {16, fw(0.01)}, {15, fw(0.99)}, {17, fw(0.3)}, {18, fw(0.97)},
            {16, kFOne >> 10}, {16, kFOne - (kFOne >> 10)}, {14, fw(0.03)}, {14, fw(0.06)}};
        for (const W& w : words) {
            Run r = run_word(b, w.n, w.f, true, 1 << 16);
            std::snprintf(buf, sizeof buf, "65536 commands equal to pll::FracMod: %s; N + c %d..%d, y %d..%d; hash %016llx%s%s",
                          r.err.empty() ? "yes" : "no", r.nc_min, r.nc_max, r.y_min, r.y_max,
                          static_cast<unsigned long long>(r.hash), r.err.empty() ? "" : "; ", r.err.c_str());
            report("kat " + word_name(w.n, w.f), r.err.empty(), buf);
        }
    }

    std::printf("failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
