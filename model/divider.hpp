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
#pragma once

namespace pll {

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
        if (!rstb) count_ = 0;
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
                p_ = p_next_;
                s_ = s_next_;
            }
        }
        begin_cycle(next_rise_);
        return fb;
    }
    // The modulus of the prescaler cycle now running: 5 while the swallow count lasts (mc high).
    int modulus() const { return modulus_; }
    int n() const { return 4 * p_ + s_; }

private:
    int p_ = 4, s_ = 3, p_next_ = 4, s_next_ = 3, count_ = 0, modulus_ = 4;
    bool rstb_ = true, armed_ = false, rising_next_ = false;
    double next_rise_ = 0, next_fall_ = 0;
    void begin_cycle(double phi) {
        modulus_ = (rstb_ && armed_ && count_ < s_) ? 5 : 4;
        next_fall_ = phi + modulus_ / 2.0;
        next_rise_ = phi + modulus_;
        rising_next_ = false;
    }
};

}  // namespace pll
