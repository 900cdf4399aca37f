#include "measure.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

static std::string num(long n) { return std::to_string(n); }

std::vector<double> edge_times(const Samples& t, const Samples& v, double level, bool fall,
                               const Window& w, int min_edges)
{
    std::vector<double> e = in_window(crossings(t, v, level, fall ? Edge::Fall : Edge::Rise), w);
    if (static_cast<long>(e.size()) < min_edges)
        throw MeasError("found " + num(e.size()) + " edges in the window, fewer than the " + num(min_edges) +
                        " asked");
    return e;
}

double mean_frequency(const Samples& t, const Samples& v, double level, int min_cycles, const Window& w)
{
    std::vector<double> e = in_window(crossings(t, v, level, Edge::Rise), w);
    long cycles = static_cast<long>(e.size()) - 1;
    if (cycles < std::max(min_cycles, 1))
        throw MeasError("found " + num(std::max(cycles, 0L)) + " full cycles in the window, fewer than the " +
                        num(std::max(min_cycles, 1)) + " asked");
    return cycles / (e.back() - e.front());
}

PhaseError phase_error(const Samples& t, const Samples& ref, const Samples& fb, double level, int last,
                       const Window& w)
{
    if (last < 1)
        throw MeasError("--last must be at least 1");
    std::vector<double> r = in_window(crossings(t, ref, level, Edge::Rise), w);
    std::vector<double> f = crossings(t, fb, level, Edge::Rise);
    if (f.empty())
        throw MeasError("the feedback signal has no rising edge");
    if (static_cast<long>(r.size()) < last)
        throw MeasError("found " + num(r.size()) + " reference edges in the window, fewer than the " + num(last) +
                        " asked");
    PhaseError pe{0.0, 0.0};
    for (size_t k = r.size() - last; k < r.size(); ++k) {
        auto it = std::lower_bound(f.begin(), f.end(), r[k]);
        double best = std::numeric_limits<double>::infinity();
        if (it != f.end())
            best = *it - r[k];
        if (it != f.begin() && std::fabs(*(it - 1) - r[k]) < std::fabs(best))
            best = *(it - 1) - r[k];
        pe.max_abs = std::max(pe.max_abs, std::fabs(best));
        pe.mean += best;
    }
    pe.mean /= last;
    return pe;
}

// Number of times in [a, b) in a sorted list.
static long count_in(const std::vector<double>& times, double a, double b)
{
    return std::lower_bound(times.begin(), times.end(), b) - std::lower_bound(times.begin(), times.end(), a);
}

int count_error(const Samples& t, const Samples& clk, const Samples& fb, double level, int n,
                int min_intervals, const Window& w)
{
    std::vector<double> f = in_window(crossings(t, fb, level, Edge::Rise), w);
    std::vector<double> c = crossings(t, clk, level, Edge::Rise);
    long intervals = static_cast<long>(f.size()) - 1;
    if (intervals < std::max(min_intervals, 1))
        throw MeasError("found " + num(std::max(intervals, 0L)) + " feedback intervals in the window, fewer than the " +
                        num(std::max(min_intervals, 1)) + " asked");
    long worst = 0;
    for (size_t i = 0; i + 1 < f.size(); ++i)
        worst = std::max(worst, std::labs(count_in(c, f[i], f[i + 1]) - n));
    return static_cast<int>(worst);
}

Ratio ratio_check(const Samples& t, const Samples& in, const Samples& out, double level, int n,
                  int periods, const Window& w)
{
    if (n < 1 || periods < 1)
        throw MeasError("--n and --periods must be at least 1");
    std::vector<double> i_edges = crossings(t, in, level, Edge::Rise);
    long in_window_edges = static_cast<long>(in_window(i_edges, w).size());
    long need = static_cast<long>(n) * periods + 1;
    if (in_window_edges < need)
        throw MeasError("found " + num(in_window_edges) + " input edges in the window, fewer than the " + num(need) +
                        " that the asked output periods take");
    std::vector<double> o = in_window(crossings(t, out, level, Edge::Rise), w);
    Ratio r{false, 0};
    long run = 0;
    for (size_t j = 0; j + 1 < o.size(); ++j) {
        if (count_in(i_edges, o[j], o[j + 1]) == n) {
            if (++run >= periods)
                r.ok = true;
        } else {
            run = 0;
            ++r.bad;
        }
    }
    return r;
}

int glitch_count(const Samples& t, const Samples& v, double vdd, long expect_crossings, const Window& w)
{
    if (!(vdd > 0))
        throw MeasError("--vdd must be positive");
    const double lo = 0.1 * vdd, hi = 0.9 * vdd, mid = 0.5 * vdd;
    enum { None, Low, High } rail = None;  // the rail the signal last sat on, None while in transit
    bool away = false;                     // it has left that rail by more than 10 %
    long runts = 0, samples = 0;
    for (size_t i = 0; i < t.size(); ++i) {
        if (!w.contains(t[i]))
            continue;
        ++samples;
        double x = v[i];
        if (x <= lo) {
            if (rail == Low && away)
                ++runts;
            rail = Low;
            away = false;
        } else if (x >= hi) {
            if (rail == High && away)
                ++runts;
            rail = High;
            away = false;
        } else {
            if (rail == Low && x >= mid)
                rail = None;  // a real transition toward the high rail
            else if (rail == High && x <= mid)
                rail = None;
            else if (rail != None)
                away = true;
        }
    }
    if (samples < 2)
        throw MeasError("fewer than two samples in the window");
    long extra = 0;
    if (expect_crossings >= 0) {
        long c = static_cast<long>(in_window(crossings(t, v, mid, Edge::Both), w).size());
        extra = std::max(0L, c - expect_crossings);
    }
    return static_cast<int>(runts + extra);
}

// The record cut to [a, b] (inside the data), with interpolated end samples.
static void clip(const Samples& t, const Samples& v, double a, double b, Samples& ct, Samples& cv)
{
    auto at = [&](double x) {
        size_t i = std::upper_bound(t.begin(), t.end(), x) - t.begin();
        if (i == 0)
            return v.front();
        if (i >= t.size())
            return v.back();
        double dt = t[i] - t[i - 1];
        return dt > 0 ? v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / dt : v[i];
    };
    ct.clear();
    cv.clear();
    ct.push_back(a);
    cv.push_back(at(a));
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] > a && t[i] < b) {
            ct.push_back(t[i]);
            cv.push_back(v[i]);
        }
    }
    ct.push_back(b);
    cv.push_back(at(b));
}

static double trapezoid(const Samples& t, const Samples& v)
{
    double s = 0;
    for (size_t i = 0; i + 1 < t.size(); ++i)
        s += 0.5 * (v[i] + v[i + 1]) * (t[i + 1] - t[i]);
    return s;
}

// The window's span inside the data; an explicit bound past the data is an error when strict.
static void span(const Samples& t, const Window& w, bool strict, double& a, double& b)
{
    double t0 = t.front(), t1 = t.back();
    double tol = 1e-8 * std::max(std::fabs(t0), std::fabs(t1));
    if (strict && ((std::isfinite(w.from) && w.from < t0 - tol) || (std::isfinite(w.to) && w.to > t1 + tol)))
        throw MeasError("the window reaches past the data");
    a = std::max(w.from, t0);
    b = std::min(w.to, t1);
    if (!(b > a))
        throw MeasError("the window holds no time span of the data");
}

double tone_amplitude(const Samples& t, const Samples& v, double freq, const Window& w, bool detrend)
{
    if (!(freq > 0))
        throw MeasError("--freq must be positive");
    double a, b;
    span(t, w, false, a, b);
    double periods = std::floor((b - a) * freq * (1 + 1e-9));
    if (periods < 1)
        throw MeasError("the window is shorter than one period of the tone");
    double len = periods / freq;
    Samples ct, cv;
    clip(t, v, b - len, b, ct, cv);
    // The line removed: the mean (orthogonal to the tone over whole periods), or with detrend a
    // straight line fitted together with the tone: continuous least squares of v on 1, (t - tm),
    // cos and sin (the integrals by trapezoid; tm the span's middle), since a line alone would take
    // a part of the tone with it (a sine over whole periods is not orthogonal to t - tm).
    double mean = trapezoid(ct, cv) / len;
    const double pi = std::acos(-1.0);
    if (detrend) {
        const double tm = ct.front() + len / 2;
        auto basis = [&](int k, double x) {
            double ph = 2 * pi * freq * (x - ct.front());
            return k == 0 ? 1.0 : k == 1 ? (x - tm) / len : k == 2 ? std::cos(ph) : std::sin(ph);
        };
        double m[4][5];
        Samples prod(ct.size());
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 5; ++j) {
                for (size_t n = 0; n < ct.size(); ++n)
                    prod[n] = basis(i, ct[n]) * (j < 4 ? basis(j, ct[n]) : cv[n]);
                m[i][j] = trapezoid(ct, prod);
            }
        }
        for (int c = 0; c < 4; ++c) {  // Gauss-Jordan with partial pivoting
            int piv = c;
            for (int r = c + 1; r < 4; ++r)
                if (std::fabs(m[r][c]) > std::fabs(m[piv][c]))
                    piv = r;
            if (!(std::fabs(m[piv][c]) > 0))
                throw MeasError("the detrend fit is singular (too few samples in the window)");
            for (int j = 0; j < 5; ++j)
                std::swap(m[c][j], m[piv][j]);
            for (int r = 0; r < 4; ++r) {
                if (r == c)
                    continue;
                double f = m[r][c] / m[c][c];
                for (int j = c; j < 5; ++j)
                    m[r][j] -= f * m[c][j];
            }
        }
        return std::hypot(m[2][4] / m[2][2], m[3][4] / m[3][3]);
    }
    Samples pc(ct.size()), ps(ct.size());
    for (size_t i = 0; i < ct.size(); ++i) {
        double ph = 2 * pi * freq * (ct[i] - ct[0]);
        pc[i] = (cv[i] - mean) * std::cos(ph);
        ps[i] = (cv[i] - mean) * std::sin(ph);
    }
    double re = 2 * trapezoid(ct, pc) / len, im = 2 * trapezoid(ct, ps) / len;
    return std::hypot(re, im);
}

double time_integral(const Samples& t, const Samples& v, const Window& w)
{
    double a, b;
    span(t, w, true, a, b);
    Samples ct, cv;
    clip(t, v, a, b, ct, cv);
    return trapezoid(ct, cv);
}

double time_mean(const Samples& t, const Samples& v, const Window& w)
{
    double a, b;
    span(t, w, true, a, b);
    Samples ct, cv;
    clip(t, v, a, b, ct, cv);
    return trapezoid(ct, cv) / (b - a);
}

std::vector<Band> read_bands(const std::string& path)
{
    std::ifstream f(path);
    if (!f)
        throw MeasError("cannot open " + path);
    std::vector<Band> bands;
    std::string line;
    long lineno = 0;
    while (std::getline(f, line)) {
        ++lineno;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream ss(line);
        std::vector<std::string> tok;
        std::string s;
        while (ss >> s)
            tok.push_back(s);
        if (tok.empty())
            continue;
        Band b;
        if (tok.size() != 4 || !parse_number(tok[1], b.f_vl) || !parse_number(tok[2], b.f_vm) ||
            !parse_number(tok[3], b.f_vh))
            throw MeasError(path + ": line " + num(lineno) + " is not: band f_VL f_VM f_VH");
        b.name = tok[0];
        bands.push_back(b);
    }
    return bands;
}

Overlap band_overlap(std::vector<Band> bands)
{
    if (bands.size() < 2)
        throw MeasError("fewer than two bands");
    for (const Band& b : bands)
        if (!(b.f_vh > b.f_vl))
            throw MeasError("band " + b.name + " has f(VH) not above f(VL)");
    std::stable_sort(bands.begin(), bands.end(), [](const Band& x, const Band& y) { return x.f_vm < y.f_vm; });
    Overlap r{std::numeric_limits<double>::infinity(), bands[0].f_vl, bands[0].f_vh};
    for (size_t k = 0; k < bands.size(); ++k) {
        r.fmin = std::min(r.fmin, bands[k].f_vl);
        r.fmax = std::max(r.fmax, bands[k].f_vh);
        if (k + 1 == bands.size())
            break;
        const Band& p = bands[k];
        const Band& q = bands[k + 1];
        double shared = std::min(p.f_vh, q.f_vh) - std::max(p.f_vl, q.f_vl);
        double smaller = std::min(p.f_vh - p.f_vl, q.f_vh - q.f_vl);
        r.min_pct = std::min(r.min_pct, 100 * shared / smaller);
    }
    return r;
}

double spacing_error(const Samples& t, const std::vector<const Samples*>& sigs, double level, double period,
                     int min_cycles, const Window& w)
{
    const size_t m = sigs.size();
    if (m < 2)
        throw MeasError("spacing needs at least two phases");
    if (!(period > 0))
        throw MeasError("--period must be positive");
    std::vector<std::vector<double>> e(m);
    for (size_t k = 0; k < m; ++k)
        e[k] = crossings(t, *sigs[k], level, Edge::Rise);
    std::vector<double> anchors = in_window(e[0], w);
    std::vector<double> sum(m, 0.0);
    long cycles = 0;
    for (double t0 : anchors) {
        std::vector<double> d(m);
        double tk = t0;
        bool complete = true;
        for (size_t k = 0; k < m && complete; ++k) {
            const std::vector<double>& next = e[(k + 1) % m];
            auto it = std::upper_bound(next.begin(), next.end(), tk);
            if (it == next.end()) {
                complete = false;
                break;
            }
            d[k] = *it - tk;
            tk = *it;
        }
        if (!complete)
            break;
        for (size_t k = 0; k < m; ++k)
            sum[k] += d[k];
        ++cycles;
    }
    if (cycles < std::max(min_cycles, 1))
        throw MeasError("found " + num(cycles) + " complete cycles of all phases, fewer than the " +
                        num(std::max(min_cycles, 1)) + " asked");
    double worst = 0;
    for (size_t k = 0; k < m; ++k)
        worst = std::max(worst, std::fabs(sum[k] / cycles - period / m));
    return worst;
}

double spur_dbc(const Samples& t, const Samples& vctrl, double fref, double kvco, const Window& w, bool detrend)
{
    if (!(kvco > 0))
        throw MeasError("--kvco must be positive (Hz/V)");
    double a = tone_amplitude(t, vctrl, fref, w, detrend);
    if (!(a > 0))
        throw MeasError("the control voltage has no component at the reference frequency");
    return 20 * std::log10(kvco * a / (2 * fref));
}

double pump_charge(const Samples& t, const Samples& vctrl, const Samples& vrc, double c1, double c2, double a,
                   double b)
{
    if (!(c1 > 0) || !(c2 > 0))
        throw MeasError("--c1 and --c2 must be positive");
    double tol = 1e-8 * std::max(std::fabs(t.front()), std::fabs(t.back()));
    if (!(b > a) || a < t.front() - tol || b > t.back() + tol)
        throw MeasError("a charge window is empty or reaches past the data");
    Samples ct, c_ctrl, c_rc;
    clip(t, vctrl, a, b, ct, c_ctrl);
    clip(t, vrc, a, b, ct, c_rc);
    return c1 * (c_rc.back() - c_rc.front()) + c2 * (c_ctrl.back() - c_ctrl.front());
}

SignResult sign_check(const Samples& t, const Samples& vctrl, const Samples& vrc, const Samples& ref,
                      const Samples& fb, double level, double c1, double c2, double icp, SignSpan base,
                      SignSpan late, SignSpan early)
{
    if (!(icp > 0))
        throw MeasError("--icp must be positive");
    std::vector<double> r = crossings(t, ref, level, Edge::Rise);
    std::vector<double> f = crossings(t, fb, level, Edge::Rise);
    if (f.empty())
        throw MeasError("the feedback signal has no rising edge");
    struct Sum {
        double q, e;
        long n;
    };
    auto sum = [&](SignSpan s, const char* what) {
        Sum out{pump_charge(t, vctrl, vrc, c1, c2, s.from, s.to), 0.0, 0};
        for (double x : in_window(r, Window{s.from, s.to})) {
            auto it = std::lower_bound(f.begin(), f.end(), x);
            double best = std::numeric_limits<double>::infinity();
            if (it != f.end())
                best = *it - x;
            if (it != f.begin() && std::fabs(*(it - 1) - x) < std::fabs(best))
                best = *(it - 1) - x;
            out.e += best;
            ++out.n;
        }
        if (out.n == 0)
            throw MeasError(std::string("the ") + what + " span holds no reference edge");
        return out;
    };
    Sum sb = sum(base, "base"), sl = sum(late, "late"), se = sum(early, "early");
    SignResult res;
    res.q_late = sl.q - sl.n * sb.q / sb.n;
    res.q_early = se.q - se.n * sb.q / sb.n;
    res.q_exp_late = icp * (sl.e - sl.n * sb.e / sb.n);
    res.q_exp_early = icp * (se.e - se.n * sb.e / sb.n);
    res.ok = res.q_exp_late < 0 && res.q_exp_early > 0 && res.q_late <= 0.5 * res.q_exp_late &&
             res.q_early >= 0.5 * res.q_exp_early;
    return res;
}
