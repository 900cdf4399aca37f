// frac_mod_bench: the self-checking bench of rtl/frac_mod.sv alone (Verilator; run by `make test`).
//
// The bench drives the two clocks itself, alternating one clk_ref and one fb rising edge (fb runs
// near the reference in lock), and loads each word as the top does: the divider held in reset
// (rstb_seq and rstb_div low) for four reference cycles with the word at the inputs, then
// released. It waits for `live` (the word taken in the fb domain), then reads, at every fb edge,
// P, S and step, and rebuilds the modulator's output m[k] = 8(4P + S - N) + a in eighths from the
// P and S of edge k and the step of edge k + 1 (step is a[k] one fb edge after its P and S). The
// rebuilt sequence is compared, cycle by cycle, with the modulator's equations written out here
// (MASH 1-1 on F[20:0] with the LFSR's dither bit, m = F[23:21] + y), so a misaligned step or a
// wrong carry fails. Checks, one line a case (`case NAME ok|FAIL ...`), then `failures = N`:
//   mean    the mean of m over 2^20 cycles is 8F within the count's resolution: the sum of m is
//           an integer count of eighths, and a MASH 1-1's sum differs from the exact one by its
//           residues, at most 1, plus the dither's mean (2^-23 an edge): |sum - 8 F M| <= 1 + M 2^-23
//   range   every N.F of 14.0..19.0 on a grid (N 14..18 with 70 fractions, the two ends of F, the
//           boundaries of f3, fixed-seed random ones; 19.0 and 14.0 exactly): y in {-1..2},
//           N + c in 12..19, P in 3..4, P >= S, step in 0..7, over 4096 cycles each
//   repeat  one word, another, the first again, and the first after a divider reset alone: the
//           same 4096-cycle sequence each time
//   integer F = 0 with frac low: live stays low, step stays 0 over 2000 cycles
// Fixed seeds; limits by count.
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vfrac_mod.h"
#include "verilated.h"

namespace {

constexpr uint32_t kLfsrSeed = 0x5A3C96;  // the RTL's LFSR_SEED
constexpr uint32_t kFOne = 1u << 24;

// The modulator's equations (architecture, Fractional-N and spread-spectrum mode), one cycle a call.
struct Mash {
    uint32_t f = 0, acc1 = 0, acc2 = 0, lfsr = kLfsrSeed;
    int c2_d = 0;
    uint64_t dither_sum = 0;
    explicit Mash(uint32_t f_) : f(f_) {}
    int next() {
        const uint32_t mask = (1u << 22) - 1;
        const uint32_t d = lfsr & 1u;
        dither_sum += d;
        const uint32_t x = ((f & ((1u << 21) - 1)) << 1) | d;
        const uint32_t s1 = acc1 + x, c1 = s1 >> 22;
        const uint32_t s2 = acc2 + (s1 & mask), c2 = s2 >> 22;
        const int y = int(c1) + int(c2) - c2_d;
        acc1 = s1 & mask;
        acc2 = s2 & mask;
        c2_d = int(c2);
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1u)) & ((1u << 23) - 1);
        return int(f >> 21) + y;  // m = f3 + y
    }
};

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
    // After a release: the fb edges up to and including the one at which live rises (at most
    // `limit`); returns the number of edges, or -1.
    int wait_live(int limit) {
        for (int k = 1; k <= limit; ++k)
            if (cycle().live) return k;
        return -1;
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

// Loads (n, f), runs `cycles` modulated fb cycles and returns the rebuilt m sequence; checks on
// the way every edge's range and the match with the equations. `err` gets the first problem.
struct Run {
    std::vector<int> m;
    std::string err;
    int nc_min = 99, nc_max = -99, y_min = 99, y_max = -99;
    uint64_t dither_sum = 0;
};

Run run_word(Bench& b, int n, uint32_t f, bool frac, int cycles, bool reload = true) {
    Run r;
    if (reload) b.load(n, f, frac);
    else b.divider_reset();
    if (b.wait_live(8) < 0) {
        r.err = "live never rose";
        return r;
    }
    Mash model(f);
    // the take edge's outputs: P, S of N and step 0 are checked with the first modulated edge
    Edge prev = b.cycle();  // edge 0: P, S of m[0]; step still 0 (a of the take cycle)
    if (prev.step != 0 && r.err.empty()) r.err = "step not 0 at the first modulated edge";
    char buf[160];
    for (int k = 0; k < cycles; ++k) {
        const Edge e = b.cycle();  // edge k + 1: step = a[k]
        const int nc = 4 * prev.p + prev.s;
        const int m = 8 * (nc - n) + e.step;
        const int want = model.next();
        const int y = m - int(f >> 21);
        r.m.push_back(m);
        r.nc_min = std::min(r.nc_min, nc);
        r.nc_max = std::max(r.nc_max, nc);
        r.y_min = std::min(r.y_min, y);
        r.y_max = std::max(r.y_max, y);
        if (r.err.empty()) {
            if (!e.live || !prev.live) {
                std::snprintf(buf, sizeof buf, "live fell at cycle %d", k);
                r.err = buf;
            } else if (nc < 12 || nc > 19 || prev.p < 3 || prev.p > 4 || prev.p < prev.s) {
                std::snprintf(buf, sizeof buf, "cycle %d: P %d S %d (N + c = %d)", k, prev.p, prev.s, nc);
                r.err = buf;
            } else if (y < -1 || y > 2) {
                std::snprintf(buf, sizeof buf, "cycle %d: y = %d", k, y);
                r.err = buf;
            } else if (m != want) {
                std::snprintf(buf, sizeof buf, "cycle %d: m = %d, the equations give %d", k, m, want);
                r.err = buf;
            }
        }
        prev = e;
    }
    r.dither_sum = model.dither_sum;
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
            Run r = run_word(b, w.n, w.f, true, M);
            long long sum = 0;
            for (int m : r.m) sum += m;
            const double exact = double(M) * double(w.f) / double(1u << 21);  // 8 F M
            const double err = double(sum) - exact;
            const double tol = 1.0 + double(M) / double(1u << 23);
            const bool ok = r.err.empty() && std::fabs(err) <= tol;
            std::snprintf(buf, sizeof buf, "sum %lld, 8FM %.6f, error %+.6f eighths (limit %.3f)%s%s",
                          sum, exact, err, tol, r.err.empty() ? "" : "; ", r.err.c_str());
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
        std::snprintf(buf, sizeof buf, "%d words x 4096 cycles: N + c %d..%d, y %d..%d, %d bad%s%s",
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

    std::printf("failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
