// divider.hpp: the pulse-swallow divider (spice/divider.sp) counted in ring cycles.
//
// The prescaler divides the ring by 5 while its modulus control mc is high, else by 4; each of its
// output cycles is one pclk period. The program counter counts P prescaler cycles a fb period, and
// the swallow counter holds mc high for the first S of them:
//   ring cycles a fb period = 5 S + 4 (P - S) = 4 P + S = N,   P = N >> 2, S = N & 3.
// A new P and S are loaded at the end of a fb period (the counters' reload). rstb low holds both
// counters reset (mc low, no fb); the prescaler needs no reset, so pclk runs on at ring / 4.
// pclk rises at the end of each prescaler cycle and falls half a cycle (in ring phase) later; fb
// rises with the pclk edge that ends the program count (retimed in the circuit: no extra delay here).
//
// Fractional mode (architecture, "Fractional-N and spread-spectrum mode"): the prescaler is
// clocked by the tap that phsel selects, tap j lagging tap 0 by j/8 of the ring's period plus its
// own spacing error e_j (seconds). At each reload a FracSource gives the next fb cycle's command
// (the count N' + c, loaded as P = n >> 2, S = n & 3, and the steps a), and phsel takes the a
// steps one a ring period from the start of that fb cycle (at most one a ring period: a prescaler
// cycle of 4 or 5 ring periods takes up to 4 or 5 of them, so the a <= 7 steps fall in the first two
// of the fb cycle's P >= 3). A step moves the pointer from tap j to tap j + 1 (7 to 0 like any
// other); k steps in one prescaler cycle from tap j make the rising edge that ends it come
//   k/8 + (e_{j+k} - e_j) f
// of a ring cycle later, f the ring's frequency as the loop last gave it (set_ring_freq). A fb
// period thus lasts exactly 8 (N' + c) + a eighths of the ring's period, plus the change of tap
// error across it. With no source the divider is the integer divider above, edge for edge.
#pragma once

#include <array>

namespace pll {

// One fb cycle's command: the count that the counters load (n = N' + c = 4P + S) and the steps
// that phsel takes in the same fb cycle (a, 0..7).
struct FracCommand {
    int n = 0;
    int step = 0;
};

// Where the commands come from: the model's MASH 1-1 (frac_mod.hpp) until the Verilated
// modulator drives P, S and step[2:0]; the same interface for both.
class FracSource {
public:
    virtual ~FracSource() = default;
    virtual FracCommand next() = 0;
};

class Divider {
public:
    // The ring's phase (cycles) at which the next pclk edge comes, and whether it is a rising one.
    double next_edge() const { return rising_next_ ? next_rise_ : next_fall_; }
    bool next_is_rise() const { return rising_next_; }
    // Counting from ring phase phi: the prescaler cycle that begins there is the program count's
    // first (when rstb is high).
    void start(double phi, int p, int s, bool rstb) {
        p_ = p_next_ = p;
        s_ = s_next_ = s;
        rstb_ = armed_ = rstb;
        count_ = 0;
        begin_cycle(phi);
    }
    // New P and S (taken at the next reload, or when rstb rises) and rstb (low resets the counters
    // now; after it rises, counting starts with the next prescaler cycle).
    void set(int p, int s, bool rstb) {
        p_next_ = p;
        s_next_ = s;
        if (!rstb) {
            count_ = 0;
            steps_left_ = 0;  // a reset drops the fb cycle's steps not yet taken (the pointer stays)
        }
        if (rstb != rstb_) {
            armed_ = false;
            count_ = 0;
            p_ = p;
            s_ = s;
        }
        rstb_ = rstb;
    }
    // Called when the ring reaches next_edge(). Returns true at a fb edge: the rising pclk edge
    // that ends the program count.
    bool edge() {
        if (!rising_next_) {  // pclk falls; the next rising edge ends this prescaler cycle
            rising_next_ = true;
            return false;
        }
        bool fb = false;
        if (rstb_) {
            if (!armed_) {  // the first counted cycle begins here
                armed_ = true;
                count_ = 0;
            } else if (++count_ >= p_) {  // end of the program count: fb, reload
                fb = true;
                count_ = 0;
                if (frac_) {
                    const FracCommand c = frac_->next();
                    p_ = c.n >> 2;
                    s_ = c.n & 3;
                    steps_left_ = c.step;
                    last_ = c;
                } else {
                    p_ = p_next_;
                    s_ = s_next_;
                }
            }
        }
        begin_cycle(next_rise_);
        return fb;
    }
    // The modulus of the prescaler cycle now running: 5 while the swallow count lasts (mc high).
    int modulus() const { return modulus_; }
    int n() const { return 4 * p_ + s_; }

    // Fractional mode: commands from src from the next reload on (nullptr: integer mode, the
    // pointer parked where it is; the architecture parks it on tap 0 with the divider's reset).
    void set_frac(FracSource* src) { frac_ = src; }
    // The eight taps' spacing errors, s (tap j's edge later than j T/8 by err[j]); zero by default.
    void set_tap_errors(const std::array<double, 8>& err) { tap_err_ = err; }
    // The ring's frequency, Hz, that turns a tap's error into ring phase.
    void set_ring_freq(double f) { freq_ = f; }
    int pointer() const { return ptr_; }
    // The Verilated logic's step[2:0], which changes one fb edge after its P and S: called right
    // after the fb edge (the reload), it gives phsel's steps for the fb cycle that edge began.
    void add_steps(int k) {
        steps_left_ = k;
        take_share();  // the cycle's first prescaler cycle has begun: its share now
    }
    FracCommand last_command() const { return last_; }

private:
    int p_ = 4, s_ = 3, p_next_ = 4, s_next_ = 3, count_ = 0, modulus_ = 4;
    bool rstb_ = true, armed_ = false, rising_next_ = false;
    double next_rise_ = 0, next_fall_ = 0;
    FracSource* frac_ = nullptr;
    FracCommand last_;
    int steps_left_ = 0, ptr_ = 0;
    std::array<double, 8> tap_err_{};
    double freq_ = 0;
    void begin_cycle(double phi) {
        modulus_ = (rstb_ && armed_ && count_ < s_) ? 5 : 4;
        next_fall_ = phi + modulus_ / 2.0;
        next_rise_ = phi + modulus_;
        take_share();  // phsel steps once a ring period of this cycle
        rising_next_ = false;
    }

    // take_share: while steps of this fb cycle are left and the divider runs, the pointer moves on
    // by as many as this prescaler cycle takes (at most its modulus), each T/8 later, the taps'
    // own errors included
    void take_share() {
        if (steps_left_ > 0 && rstb_ && armed_) {
            const int k = steps_left_ < modulus_ ? steps_left_ : modulus_;
            const int to = (ptr_ + k) & 7;
            next_rise_ += 0.125 * k + (tap_err_[to] - tap_err_[ptr_]) * freq_;
            ptr_ = to;
            steps_left_ -= k;
        }
    }
};

}  // namespace pll
