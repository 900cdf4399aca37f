// Tests of pllmeas: synthetic signals of known answer, the library in-process and the built tool
// as the benches call it. Usage: meas_test PLLMEAS CASES_DIR SCRATCH_DIR. Prints one line per check
// and closes with "N passed, N failed"; exits non-zero when any failed.
#include "cli.hpp"
#include "cross.hpp"
#include "measure.hpp"
#include "wave.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <vector>

namespace {

int passed = 0, failed = 0;
std::string tool, cases, scratch;

void check(const std::string& name, bool ok, const std::string& detail = "")
{
    if (ok) {
        ++passed;
        std::cout << "ok   " << name << '\n';
    } else {
        ++failed;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << '\n';
    }
}

std::string str(double x)
{
    char b[64];
    std::snprintf(b, sizeof b, "%.12g", x);
    return b;
}

void near(const std::string& name, double got, double want, double tol)
{
    check(name, std::isfinite(got) && std::fabs(got - want) <= tol,
          "got " + str(got) + ", want " + str(want) + " +/- " + str(tol));
}

// ---- synthetic records ------------------------------------------------------------------------

const double pi = std::acos(-1.0);

// Uneven time steps: mean step "step", each between 0.3 and 1.7 of it, fixed seed.
std::vector<double> uneven_times(double t_end, double step, unsigned seed)
{
    std::mt19937 gen(seed);
    std::vector<double> t{0.0};
    while (t.back() < t_end) {
        double u = gen() / 4294967296.0;
        t.push_back(std::min(t_end, t.back() + step * (0.3 + 1.4 * u)));
    }
    return t;
}

// A clock of trapezoid pulses 0..vdd: rising edges (start of the ramp) at the given times, ramp tr,
// high for width (from the end of the rise to the start of the fall). Evaluated at time x.
double pulses(const std::vector<double>& rises, double tr, double width, double vdd, double x)
{
    for (double r : rises) {
        if (x < r || x > r + 2 * tr + width)
            continue;
        if (x < r + tr)
            return vdd * (x - r) / tr;
        if (x <= r + tr + width)
            return vdd;
        return vdd * (1 - (x - r - tr - width) / tr);
    }
    return 0.0;
}

std::vector<double> sample(const std::vector<double>& t, const std::function<double(double)>& f)
{
    std::vector<double> v;
    for (double x : t)
        v.push_back(f(x));
    return v;
}

std::vector<double> regular(double first, double period, int n)
{
    std::vector<double> r;
    for (int k = 0; k < n; ++k)
        r.push_back(first + k * period);
    return r;
}

// Writes a record as ngspice's wrdata does (header, then %.8e columns).
std::string write_wave(const std::string& name, const std::vector<std::string>& cols,
                       const std::vector<std::vector<double>>& data)
{
    std::string path = scratch + "/" + name;
    std::ofstream f(path);
    for (const std::string& c : cols)
        f << ' ' << c << "          ";
    f << '\n';
    char b[32];
    for (size_t i = 0; i < data[0].size(); ++i) {
        for (const std::vector<double>& col : data) {
            std::snprintf(b, sizeof b, " %.8e ", col[i]);
            f << b;
        }
        f << '\n';
    }
    return path;
}

// ---- running the tool -------------------------------------------------------------------------

struct Result {
    int code;
    std::string out, err;
};

// In-process: the same code path as the binary.
Result call(const std::vector<std::string>& args)
{
    std::ostringstream out, err;
    int code = pllmeas_main(args, out, err);
    return {code, out.str(), err.str()};
}

std::string slurp(const std::string& path)
{
    std::ifstream f(path);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

// The built binary through the shell, as a bench runs it.
Result run_tool(const std::string& args)
{
    std::string o = scratch + "/stdout.txt", e = scratch + "/stderr.txt";
    std::string cmd = tool + " " + args + " >" + o + " 2>" + e;
    int st = std::system(cmd.c_str());
    int code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
    return {code, slurp(o), slurp(e)};
}

// The value of "name = number" in an output, NaN if absent.
double figure(const std::string& out, const std::string& name)
{
    std::istringstream ss(out);
    std::string line;
    while (std::getline(ss, line)) {
        std::string prefix = name + " = ";
        if (line.compare(0, prefix.size(), prefix) == 0)
            return std::strtod(line.c_str() + prefix.size(), nullptr);
    }
    return std::nan("");
}

// An error output must be exit 2, nothing on stdout, one "pllmeas: " line without "=".
void fails_cleanly(const std::string& name, const Result& r)
{
    bool one_line = !r.err.empty() && r.err.find('\n') == r.err.size() - 1;
    check(name, r.code == 2 && r.out.empty() && one_line && r.err.compare(0, 9, "pllmeas: ") == 0 &&
                    r.err.find('=') == std::string::npos,
          "exit " + std::to_string(r.code) + ", stdout [" + r.out + "], stderr [" + r.err + "]");
}

// ---- the tests --------------------------------------------------------------------------------

void test_crossings()
{
    std::vector<double> t{0, 1, 2, 3, 4, 5, 6};
    std::vector<double> v{0, 0.5, 1, 1, 0.5, 0, 0};  // samples exactly on the level
    std::vector<double> r = crossings(t, v, 0.5, Edge::Rise);
    std::vector<double> f = crossings(t, v, 0.5, Edge::Fall);
    check("crossings: a sample on the level gives one rising edge", r.size() == 1 && r[0] == 1.0,
          std::to_string(r.size()) + " edges");
    check("crossings: and one falling edge", f.size() == 1 && f[0] == 4.0, std::to_string(f.size()) + " edges");
    std::vector<double> r2 = crossings({0, 1}, {0.2, 0.6}, 0.3, Edge::Rise);
    check("crossings: linear interpolation", r2.size() == 1 && std::fabs(r2[0] - 0.25) < 1e-15);
}

void test_freq()
{
    // 4.75 GHz sine around 0.35 V, about 60 uneven samples a cycle, 20 cycles.
    const double f0 = 4.75e9;
    std::vector<double> t = uneven_times(20 / f0, 1 / f0 / 60, 1);
    std::vector<double> v = sample(t, [&](double x) { return 0.35 + 0.35 * std::sin(2 * pi * f0 * x + 0.3); });
    near("freq: 4.75 GHz sine sampled unevenly (Hz)", mean_frequency(t, v, 0.35, 10, Window{}), f0, 1e6);
    std::string p = write_wave("sine475.txt", {"time", "v(ck)"}, {t, v});
    Result r = call({"freq", p, "v(ck)", "--level", "0.35", "--min-cycles", "15"});
    near("freq: tool prints freq_ghz in GHz", figure(r.out, "freq_ghz"), 4.75, 0.001);
    r = call({"freq", p, "v(ck)", "--level", "0.35", "--name", "ring_ghz"});
    near("freq: --name renames the figure", figure(r.out, "ring_ghz"), 4.75, 0.001);
    // Window: the first 10 cycles only, where a second half at another frequency is ignored.
    std::vector<double> v2 = sample(t, [&](double x) {
        double ph = x < 10 / f0 ? f0 * x : 10 + 2 * f0 * (x - 10 / f0);
        return 0.35 + 0.35 * std::sin(2 * pi * ph + 0.3);
    });
    near("freq: --to keeps the window", mean_frequency(t, v2, 0.35, 5, Window{0, 9.9 / f0}), f0, 1e6);
    near("freq: --from keeps the later window", mean_frequency(t, v2, 0.35, 5, Window{10.5 / f0, 1}), 2 * f0, 2e6);
    r = call({"freq", p, "v(ck)", "--level", "0.35", "--min-cycles", "25"});
    fails_cleanly("freq: fewer cycles than asked fails", r);
    r = call({"freq", p, "v(ck)", "--level", "0.35", "--until", str(25 / f0)});
    fails_cleanly("freq: data ending before --until fails", r);
    r = call({"freq", p, "v(ck)", "--level", "0.35", "--until", str(20 / f0)});
    check("freq: data reaching --until passes", r.code == 0 && !std::isnan(figure(r.out, "freq_ghz")), r.err);
}

void test_edges()
{
    std::vector<double> rises{1e-9, 2e-9, 3e-9};
    std::vector<double> t = uneven_times(4e-9, 3e-12, 2);
    std::vector<double> v = sample(t, [&](double x) { return pulses(rises, 20e-12, 300e-12, 0.7, x); });
    std::vector<double> e = edge_times(t, v, 0.35, false, Window{}, 1);
    bool ok = e.size() == 3;
    for (size_t k = 0; ok && k < 3; ++k)
        ok = std::fabs(e[k] - (rises[k] + 10e-12)) < 1e-15;
    check("edges: rising edges at the ramp middles", ok, std::to_string(e.size()) + " edges");
    std::vector<double> f = edge_times(t, v, 0.35, true, Window{}, 1);
    near("edges: --fall gives the falling edge", f.size() == 3 ? f[0] : -1, 1e-9 + 330e-12, 1e-15);
    std::string p = write_wave("pulses.txt", {"time", "v(a)"}, {t, v});
    Result r = call({"edges", p, "v(a)", "--level", "0.35", "--from", "1.5e-9"});
    std::istringstream lines(r.out);
    std::vector<double> got;
    std::string line;
    while (std::getline(lines, line))
        got.push_back(line.compare(0, 7, "edge = ") == 0 ? std::strtod(line.c_str() + 7, nullptr) : -1);
    check("edges: tool prints one edge line per edge in the window",
          r.code == 0 && got.size() == 2 && std::fabs(got[0] - 2.01e-9) < 1e-16 && std::fabs(got[1] - 3.01e-9) < 1e-16,
          r.out + r.err);
    fails_cleanly("edges: fewer than --min fails", call({"edges", p, "v(a)", "--level", "0.35", "--min", "4"}));
    fails_cleanly("edges: no edge at all fails", call({"edges", p, "v(a)", "--level", "0.9"}));
}

void test_phase()
{
    // 250 MHz reference; fb lags by 12 ps.
    const double tref = 4e-9;
    std::vector<double> rr = regular(1e-9, tref, 12);
    std::vector<double> fr, fl;
    for (double x : rr) {
        fr.push_back(x + 12e-12);
        fl.push_back(x - 7e-12);
    }
    std::vector<double> t = uneven_times(50e-9, 2e-12, 3);
    std::vector<double> ref = sample(t, [&](double x) { return pulses(rr, 20e-12, 1.5e-9, 0.7, x); });
    std::vector<double> lag = sample(t, [&](double x) { return pulses(fr, 20e-12, 1.5e-9, 0.7, x); });
    std::vector<double> early = sample(t, [&](double x) { return pulses(fl, 20e-12, 1.5e-9, 0.7, x); });
    PhaseError pe = phase_error(t, ref, lag, 0.35, 10, Window{});
    near("phase: fb lagging 12 ps gives mean +12 ps", pe.mean * 1e12, 12, 0.01);
    near("phase: and lock error 12 ps", pe.max_abs * 1e12, 12, 0.01);
    pe = phase_error(t, ref, early, 0.35, 10, Window{});
    near("phase: fb leading 7 ps gives mean -7 ps", pe.mean * 1e12, -7, 0.01);
    // Settling: error 60, 50, ... 0 ps then zero; the last 3 pairs see 20, 10, 0 when cut at cycle 7.
    std::vector<double> fs;
    for (size_t k = 0; k < rr.size(); ++k)
        fs.push_back(rr[k] + 1e-12 * std::max(0.0, 60.0 - 10.0 * k));
    std::vector<double> settle = sample(t, [&](double x) { return pulses(fs, 20e-12, 1.5e-9, 0.7, x); });
    std::string p = write_wave("phase.txt", {"time", "v(ref)", "v(fb)", "v(lag)"}, {t, ref, settle, lag});
    Result r = call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35", "--last", "3", "--to", str(rr[6] + 1e-9)});
    near("phase: --last takes the last pairs of the window (max)", figure(r.out, "lock_err_ps"), 20, 0.01);
    near("phase: --last takes the last pairs of the window (mean)", figure(r.out, "mean_err_ps"), 10, 0.01);
    r = call({"phase", p, "v(ref)", "v(lag)", "--level", "0.35", "--last", "5"});
    near("phase: tool prints mean_err_ps with its sign", figure(r.out, "mean_err_ps"), 12, 0.01);
    fails_cleanly("phase: more pairs than edges fails",
                  call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35", "--last", "13"}));
    fails_cleanly("phase: missing --last fails", call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35"}));
}

// A 4 GHz clock and a fb that rises once every n clock periods, with optional swallowed clock pulses.
void clock_and_fb(int n, int fb_periods, const std::vector<int>& swallow, std::vector<double>& t,
                  std::vector<double>& clk, std::vector<double>& fb)
{
    const double tc = 250e-12;
    std::vector<double> cr, fr;
    for (int k = 0; k < n * fb_periods + 2; ++k) {
        bool gone = false;
        for (int s : swallow)
            gone = gone || s == k;
        if (!gone)
            cr.push_back(100e-12 + k * tc);
    }
    for (int j = 0; j <= fb_periods; ++j)
        fr.push_back(100e-12 + j * n * tc + 30e-12);  // fb follows its clock edge by 30 ps
    t = uneven_times(100e-12 + (n * fb_periods + 2) * tc, 2e-12, 4);
    clk = sample(t, [&](double x) { return pulses(cr, 15e-12, 100e-12, 0.7, x); });
    fb = sample(t, [&](double x) { return pulses(fr, 15e-12, 1000e-12, 0.7, x); });
}

void test_count()
{
    std::vector<double> t, clk, fb;
    clock_and_fb(19, 6, {}, t, clk, fb);
    check("count: clean divide by 19 gives 0", count_error(t, clk, fb, 0.35, 19, 5, Window{}) == 0);
    check("count: against N 18 gives 1", count_error(t, clk, fb, 0.35, 18, 5, Window{}) == 1);
    clock_and_fb(19, 6, {19 * 3 + 5}, t, clk, fb);
    std::string p = write_wave("count.txt", {"time", "v(clk)", "v(fb)"}, {t, clk, fb});
    Result r = call({"count", p, "v(clk)", "v(fb)", "--level", "0.35", "--n", "19", "--min", "5"});
    near("count: one swallowed pulse gives count_err 1", figure(r.out, "count_err"), 1, 0);
    fails_cleanly("count: fewer intervals than --min fails",
                  call({"count", p, "v(clk)", "v(fb)", "--level", "0.35", "--n", "19", "--min", "7"}));
}

void test_ratio()
{
    std::vector<double> t, in, out;
    clock_and_fb(4, 12, {}, t, in, out);
    Ratio r = ratio_check(t, in, out, 0.35, 4, 10, Window{});
    check("ratio: divide by 4 over 12 periods is ok", r.ok && r.bad == 0);
    r = ratio_check(t, in, out, 0.35, 5, 8, Window{});
    check("ratio: divide by 4 is not divide by 5", !r.ok && r.bad == 12, std::to_string(r.bad));
    // One output period of 5 input periods in the middle: runs of 6 and 5, never 10.
    const double tc = 250e-12;
    std::vector<double> o;
    for (int j = 0; j <= 12; ++j)
        o.push_back(130e-12 + (j * 4 + (j > 6 ? 1 : 0)) * tc);
    t = uneven_times(130e-12 + 55 * tc, 2e-12, 5);
    std::vector<double> ir = regular(100e-12, tc, 55);
    in = sample(t, [&](double x) { return pulses(ir, 15e-12, 100e-12, 0.7, x); });
    out = sample(t, [&](double x) { return pulses(o, 15e-12, 400e-12, 0.7, x); });
    std::vector<double> dead(t.size(), 0.0);
    std::string p = write_wave("ratio.txt", {"time", "v(in)", "v(out)", "v(dead)"}, {t, in, out, dead});
    Result res = call({"ratio", p, "v(in)", "v(out)", "--level", "0.35", "--n", "4", "--periods", "10"});
    check("ratio: one period of 5 breaks the run of 10",
          figure(res.out, "ratio_ok") == 0 && figure(res.out, "ratio_bad") == 1, res.out + res.err);
    res = call({"ratio", p, "v(in)", "v(out)", "--level", "0.35", "--n", "4", "--periods", "5"});
    check("ratio: a run of 5 is found around it",
          figure(res.out, "ratio_ok") == 1 && figure(res.out, "ratio_bad") == 1, res.out + res.err);
    res = call({"ratio", p, "v(in)", "v(dead)", "--level", "0.35", "--n", "4", "--periods", "10"});
    check("ratio: a dead output gives ratio_ok 0",
          res.code == 0 && figure(res.out, "ratio_ok") == 0 && figure(res.out, "ratio_bad") == 0, res.out + res.err);
    fails_cleanly("ratio: a window too short for the periods fails",
                  call({"ratio", p, "v(in)", "v(out)", "--level", "0.35", "--n", "4", "--periods", "14"}));
}

void test_glitches()
{
    const double vdd = 0.7;
    std::vector<double> rises = regular(200e-12, 500e-12, 6);
    std::vector<double> t = uneven_times(3.4e-9, 2e-12, 6);
    auto clean = [&](double x) { return pulses(rises, 20e-12, 230e-12, vdd, x); };
    std::vector<double> v = sample(t, clean);
    // Planted runts: a low pulse to 0.3 V (43 %) between edges, and a dip of the high level to 0.40 V.
    std::vector<double> runt = sample(t, [&](double x) {
        double y = clean(x);
        if (x > 550e-12 && x < 610e-12)
            y += 0.3 * (1 - std::fabs(x - 580e-12) / 30e-12);
        return y;
    });
    std::vector<double> dip = sample(t, [&](double x) {
        double y = clean(x);
        if (x > 1300e-12 && x < 1360e-12)
            y -= 0.3 * (1 - std::fabs(x - 1330e-12) / 30e-12);
        return y;
    });
    // A small ripple of 5 % of vdd on the low rail is no glitch.
    std::vector<double> ripple = sample(t, [&](double x) {
        double y = clean(x);
        return y < 0.01 ? 0.035 * std::fabs(std::sin(2 * pi * x / 50e-12)) : y;
    });
    check("glitches: a clean clock has none", glitch_count(t, v, vdd, -1, Window{}) == 0);
    check("glitches: 5 % ripple is none", glitch_count(t, ripple, vdd, -1, Window{}) == 0);
    check("glitches: a runt from the low rail counts 1", glitch_count(t, runt, vdd, -1, Window{}) == 1);
    check("glitches: a dip of the high rail counts 1", glitch_count(t, dip, vdd, -1, Window{}) == 1);
    check("glitches: the window leaves the runt out", glitch_count(t, runt, vdd, -1, Window{650e-12, 1}) == 0);
    std::string p = write_wave("glitch.txt", {"time", "v(clean)", "v(runt)"}, {t, v, runt});
    Result r = call({"glitches", p, "v(clean)", "--vdd", "0.7", "--expect-crossings", "12"});
    near("glitches: 12 crossings expected and found gives 0", figure(r.out, "glitches"), 0, 0);
    r = call({"glitches", p, "v(clean)", "--vdd", "0.7", "--expect-crossings", "10"});
    near("glitches: 2 crossings beyond those expected count 2", figure(r.out, "glitches"), 2, 0);
    r = call({"glitches", p, "v(runt)", "--vdd", "0.7", "--expect-crossings", "12"});
    near("glitches: tool counts the planted runt", figure(r.out, "glitches"), 1, 0);
}

void test_spur()
{
    // vctrl with 1 mV at 250 MHz; kvco 4 GHz/V: spur = 20 log10(4e9 * 1e-3 / 5e8) = -41.94 dBc.
    std::vector<double> t = uneven_times(40e-9, 10e-12, 11);
    std::vector<double> v = sample(t, [&](double x) {
        return 0.35 + 1e-3 * std::sin(2 * pi * 250e6 * x) + 0.5e-3 * std::sin(2 * pi * 500e6 * x);
    });
    Window w{4e-9, 36e-9};
    near("spur: 1 mV at fref with 4 GHz/V is -41.94 dBc", spur_dbc(t, v, 250e6, 4e9, w), -41.938, 0.01);
    near("spur: twice the gain is 6.02 dB more", spur_dbc(t, v, 250e6, 8e9, w) - spur_dbc(t, v, 250e6, 4e9, w),
         6.0206, 0.001);
    std::string p = write_wave("spur.txt", {"time", "v(vctrl)"}, {t, v});
    Result r = call({"spur", p, "v(vctrl)", "--fref", "250e6", "--kvco", "4e9", "--from", "4e-9", "--to", "36e-9"});
    near("spur: tool prints spur_dbc", figure(r.out, "spur_dbc"), -41.938, 0.01);
    fails_cleanly("spur: a zero gain fails",
                  call({"spur", p, "v(vctrl)", "--fref", "250e6", "--kvco", "0"}));
    fails_cleanly("spur: a missing column fails",
                  call({"spur", p, "v(nothing)", "--fref", "250e6", "--kvco", "4e9"}));
}

// A loop record for sign: reference edges every 4 ns (high 1.5 ns) and fb edges err_k later (high
// 0.9 ns: unequal widths, so that a falling edge taken for a rising one, or the two inputs
// swapped, changes the answer); after each pair of edges the pump puts its charge on C1 (vrc
// moves, 50 ps ramp) while vctrl carries the same small ripple every cycle. Edges 0..4 aligned
// with a static error of +5 ps and a base charge of -0.02 fC each, 5..7 with the reference 15 ps
// late, 8..10 15 ps early; the pump gives gain x icp x (err - 5 ps) beyond the base charge.
struct SignRecord {
    std::string path;
    double icp = 15e-6, c1 = 7e-12, c2 = 0.35e-12;
    std::vector<double> edges;  // reference rising edges
};

SignRecord sign_record(const std::string& name, double gain, bool swap_pump = false)
{
    SignRecord r;
    const double tref = 4e-9, qbase = -0.02e-15;
    std::vector<double> fbe, err;
    for (int k = 0; k <= 10; ++k) {
        double shift = k >= 5 && k <= 7 ? 15e-12 : (k >= 8 ? -15e-12 : 0.0);
        double e = 5e-12 - shift;  // reference late: fb leads
        r.edges.push_back(1e-9 + k * tref + shift);
        fbe.push_back(1e-9 + k * tref + shift + e);
        err.push_back(e);
    }
    std::vector<double> t = uneven_times(46e-9, 5e-12, 12);
    std::vector<double> ref = sample(t, [&](double x) { return pulses(r.edges, 20e-12, 1.5e-9, 0.7, x); });
    std::vector<double> fb = sample(t, [&](double x) { return pulses(fbe, 20e-12, 0.9e-9, 0.7, x); });
    std::vector<double> vrc = sample(t, [&](double x) {
        double q = 0;
        for (int k = 0; k <= 10; ++k) {
            double dq = qbase + (swap_pump ? -1 : 1) * gain * r.icp * (err[k] - 5e-12);
            double t0 = std::max(r.edges[k], fbe[k]) + 50e-12;
            q += dq * std::min(1.0, std::max(0.0, (x - t0) / 50e-12));
        }
        return 0.35 + q / r.c1;
    });
    // vctrl: a 1 mV bump of 300 ps at each reference edge (the ripple through R), back to rest between
    std::vector<double> vc = sample(t, [&](double x) {
        double y = 0.35;
        for (double e : r.edges)
            if (x > e && x < e + 300e-12)
                y += 1e-3 * (1 - std::fabs(x - e - 150e-12) / 150e-12);
        return y;
    });
    r.path = write_wave(name, {"time", "v(vctrl)", "v(rc)", "v(ref)", "v(fb)"}, {t, vc, vrc, ref, fb});
    return r;
}

Result sign_call(const SignRecord& r, bool swap_inputs = false, std::vector<std::string> extra = {})
{
    // spans from quiet points 0.5 ns after an edge pair: base edges 0..4, late 5..7, early 8..10
    auto at = [&](int k) { return str(r.edges[0] + k * 4e-9 + 0.5e-9); };
    std::vector<std::string> a = {"sign", r.path, "v(vctrl)", "v(rc)", swap_inputs ? "v(fb)" : "v(ref)",
                                  swap_inputs ? "v(ref)" : "v(fb)", "--level", "0.35", "--icp", str(r.icp),
                                  "--c1", str(r.c1), "--c2", str(r.c2), "--base-from", str(r.edges[0] - 0.5e-9),
                                  "--base-to", at(4), "--late-from", at(4), "--late-to", at(7), "--early-from",
                                  at(7), "--early-to", at(10)};
    a.insert(a.end(), extra.begin(), extra.end());
    return call(a);
}

void test_sign()
{
    // The charge of a span from the two capacitor voltages (library).
    // C1 = 7 pF, C2 = 0.35 pF. From 10 to 20 ns the pump removes charge (vrc falls 1 mV, vctrl 2 mV):
    // q = -7 fC - 0.7 fC = -7.7 fC; from 20 to 30 ns it adds 0.5 mV on vrc and 1 mV on vctrl: +3.85 fC.
    std::vector<double> t = uneven_times(30e-9, 10e-12, 5);
    auto ramp = [](double x, double down, double up) {
        if (x < 10e-9)
            return 0.0;
        if (x < 20e-9)
            return -down * (x - 10e-9) / 10e-9;
        return -down + up * (x - 20e-9) / 10e-9;
    };
    std::vector<double> rc = sample(t, [&](double x) { return 0.35 + ramp(x, 1e-3, 0.5e-3); });
    std::vector<double> vc = sample(t, [&](double x) { return 0.35 + ramp(x, 2e-3, 1e-3); });
    near("sign: charge of the late span", pump_charge(t, vc, rc, 7e-12, 0.35e-12, 10e-9, 20e-9), -7.7e-15, 2e-17);
    near("sign: charge of the early span", pump_charge(t, vc, rc, 7e-12, 0.35e-12, 20e-9, 30e-9), 3.85e-15, 2e-17);

    // The whole check on loop records (design review R-11). Expected: late 3 edges x 15 uA x -15 ps
    // = -0.675 fC, early +0.675 fC; the base charge is taken off.
    SignRecord good = sign_record("sign-good.txt", 1.0);
    Result r = sign_call(good);
    near("sign: a right pump gives sign_ok 1", figure(r.out, "sign_ok"), 1, 0);
    near("sign: q_late_fc net of the base", figure(r.out, "q_late_fc"), -0.675, 0.005);
    near("sign: q_early_fc net of the base", figure(r.out, "q_early_fc"), 0.675, 0.005);
    near("sign: q_late_exp_fc from the rising edges (unequal widths)", figure(r.out, "q_late_exp_fc"), -0.675, 0.005);
    near("sign: q_early_exp_fc from the rising edges", figure(r.out, "q_early_exp_fc"), 0.675, 0.005);
    Result w = sign_call(sign_record("sign-tenth.txt", 0.1));
    near("sign: a pump at a tenth of its current gives 0", figure(w.out, "sign_ok"), 0, 0);
    w = sign_call(sign_record("sign-or.txt", 0.0));
    near("sign: no charge from the errors (an OR for the AND) gives 0", figure(w.out, "sign_ok"), 0, 0);
    w = sign_call(sign_record("sign-swapped.txt", 1.0, true));
    near("sign: a swapped pump gives 0", figure(w.out, "sign_ok"), 0, 0);
    w = sign_call(sign_record("sign-0.6.txt", 0.6));
    near("sign: a pump at 0.6 of its current passes (more than half)", figure(w.out, "sign_ok"), 1, 0);
    w = sign_call(sign_record("sign-0.4.txt", 0.4));
    near("sign: a pump at 0.4 of its current fails (less than half)", figure(w.out, "sign_ok"), 0, 0);
    w = sign_call(good, true);
    near("sign: reference and fb swapped give 0", figure(w.out, "sign_ok"), 0, 0);
    // spans given the wrong way round: the late span taken as early
    std::vector<std::string> a = {"sign", good.path, "v(vctrl)", "v(rc)", "v(ref)", "v(fb)", "--level", "0.35",
                                  "--icp", str(good.icp), "--c1", "7e-12", "--c2", "0.35e-12",
                                  "--base-from", str(good.edges[0] - 0.5e-9), "--base-to", str(good.edges[4] + 0.5e-9),
                                  "--late-from", str(good.edges[7] + 0.5e-9), "--late-to", str(good.edges[10] + 0.5e-9),
                                  "--early-from", str(good.edges[4] + 0.5e-9), "--early-to", str(good.edges[7] + 0.5e-9)};
    near("sign: swapped spans give 0", figure(call(a).out, "sign_ok"), 0, 0);
    a[a.size() - 5] = str(good.edges[10] + 3e-9);
    a[a.size() - 3] = str(good.edges[10] + 3.5e-9);
    a[a.size() - 1] = str(good.edges[10] + 3.9e-9);
    fails_cleanly("sign: a span with no reference edge fails", call(a));
    fails_cleanly("sign: a span past the data fails",
                  call({"sign", good.path, "v(vctrl)", "v(rc)", "v(ref)", "v(fb)", "--level", "0.35", "--icp", "15e-6",
                        "--c1", "7e-12", "--c2", "0.35e-12", "--base-from", "0", "--base-to", "10e-9", "--late-from",
                        "10e-9", "--late-to", "60e-9", "--early-from", "20e-9", "--early-to", "30e-9"}));
    fails_cleanly("sign: a missing --icp fails",
                  call({"sign", good.path, "v(vctrl)", "v(rc)", "v(ref)", "v(fb)", "--level", "0.35", "--c1", "7e-12",
                        "--c2", "0.35e-12", "--base-from", "0", "--base-to", "10e-9", "--late-from", "10e-9",
                        "--late-to", "20e-9", "--early-from", "20e-9", "--early-to", "30e-9"}));
    fails_cleanly("sign: a missing fb column fails",
                  call({"sign", good.path, "v(vctrl)", "v(rc)", "v(ref)", "v(nothing)", "--level", "0.35", "--icp",
                        "15e-6", "--c1", "7e-12", "--c2", "0.35e-12", "--base-from", "0", "--base-to", "10e-9",
                        "--late-from", "10e-9", "--late-to", "20e-9", "--early-from", "20e-9", "--early-to", "30e-9"}));
}

void test_tone()
{
    // vctrl-like: 0.35 V + 2 mV at 250 MHz + 1 mV at 1 GHz, uneven steps of 10 ps on average, a
    // window of 28.5 ns: 7 whole periods of 250 MHz, 14 of 500 MHz and 28 of 1 GHz are used.
    std::vector<double> t = uneven_times(40e-9, 10e-12, 7);
    std::vector<double> v = sample(t, [&](double x) {
        return 0.35 + 2e-3 * std::sin(2 * pi * 250e6 * x + 1.0) + 1e-3 * std::cos(2 * pi * 1e9 * x);
    });
    Window w{5e-9, 33.5e-9};
    near("tone: 2 mV at 250 MHz beside offset and a 1 GHz tone", tone_amplitude(t, v, 250e6, w), 2e-3, 2e-6);
    near("tone: 1 mV at 1 GHz", tone_amplitude(t, v, 1e9, w), 1e-3, 2e-6);
    near("tone: nothing at 500 MHz", tone_amplitude(t, v, 500e6, w), 0, 2e-6);
    std::string p = write_wave("tone.txt", {"time", "v(vctrl)"}, {t, v});
    Result r = call({"tone", p, "v(vctrl)", "--freq", "250e6", "--from", "5e-9", "--to", "33.5e-9", "--name", "ripple_v"});
    near("tone: tool prints the amplitude in volts", figure(r.out, "ripple_v"), 2e-3, 2e-6);
    fails_cleanly("tone: a window shorter than a period fails",
                  call({"tone", p, "v(vctrl)", "--freq", "250e6", "--from", "1e-9", "--to", "4e-9"}));
}

void test_mean_integral()
{
    // A ramp v = t / 1 ns, 0..2 ns: integral 2e-9 V s... over [0.5, 1.5] ns it is 1e-9 V s, mean 1 V.
    std::vector<double> t = uneven_times(2e-9, 7e-12, 8);
    std::vector<double> v = sample(t, [](double x) { return x * 1e9; });
    near("integral: ramp over the whole record", time_integral(t, v, Window{}), 2e-9, 1e-15);
    near("integral: ramp over an interpolated window", time_integral(t, v, Window{0.5e-9, 1.5e-9}), 1e-9, 1e-15);
    near("mean: ramp over the window", time_mean(t, v, Window{0.5e-9, 1.5e-9}), 1.0, 1e-6);
    // Supply current -1 mA + a sine over whole periods: mean 1 mA drawn.
    std::vector<double> i = sample(t, [](double x) { return -1e-3 + 0.5e-3 * std::sin(2 * pi * 4e9 * x); });
    std::string p = write_wave("supply.txt", {"time", "i(vdd)", "v(ramp)"}, {t, i, v});
    Result r = call({"mean", p, "i(vdd)", "--scale", "-1e3", "--name", "i_ma"});
    near("mean: tool applies --scale and --name", figure(r.out, "i_ma"), 1.0, 1e-3);
    r = call({"integral", p, "v(ramp)", "--scale", "1e9", "--to", "1e-9"});
    near("integral: tool prints integral", figure(r.out, "integral"), 0.5, 1e-6);
    fails_cleanly("mean: a window past the data fails", call({"mean", p, "i(vdd)", "--to", "3e-9"}));
}

void test_overlap()
{
    std::vector<Band> up{{"0", 3.0, 3.5, 4.0}, {"1", 3.8, 4.2, 4.6}, {"2", 4.5, 4.9, 5.3}};
    std::vector<Band> down{up[2], up[1], up[0]};
    std::vector<Band> mixed{up[1], up[2], up[0]};
    Overlap a = band_overlap(up), b = band_overlap(down), c = band_overlap(mixed);
    near("overlap: least pair is 0.1 over 0.8", a.min_pct, 12.5, 1e-9);
    near("overlap: same in the other order", b.min_pct, 12.5, 1e-9);
    near("overlap: same shuffled", c.min_pct, 12.5, 1e-9);
    // The least pair first in frequency order: 0.1 over 0.8 below, 0.2 over 0.8 above.
    std::vector<Band> low{{"a", 3.0, 3.5, 4.0}, {"b", 3.9, 4.3, 4.7}, {"c", 4.5, 4.9, 5.3}};
    near("overlap: least pair at the low end", band_overlap(low).min_pct, 12.5, 1e-9);
    near("overlap: least pair at the low end, other order", band_overlap({low[2], low[0], low[1]}).min_pct, 12.5,
         1e-9);
    near("overlap: fmin", c.fmin, 3.0, 1e-12);
    near("overlap: fmax", c.fmax, 5.3, 1e-12);
    Result r = call({"overlap", cases + "/meas-bands-up.txt"});
    Result s = call({"overlap", cases + "/meas-bands-down.txt"});
    check("overlap: tool gives the same figures in both orders",
          r.code == 0 && r.out == s.out && figure(r.out, "overlap_min_pct") == 12.5 &&
              figure(r.out, "fmin_ghz") == 3.0 && figure(r.out, "fmax_ghz") == 5.3,
          r.out + " vs " + s.out);
    r = call({"overlap", cases + "/meas-bands-gap.txt"});
    near("overlap: a gap of 0.1 over 0.6 gives -16.7 %", figure(r.out, "overlap_min_pct"), -100.0 / 6, 1e-6);
    fails_cleanly("overlap: one band fails", call({"overlap", cases + "/meas-bands-one.txt"}));
    fails_cleanly("overlap: f_VH below f_VL fails", call({"overlap", cases + "/meas-bands-inverted.txt"}));
}

void test_spacing()
{
    const double f0 = 4.75e9, tp = 1 / f0;
    std::vector<double> t = uneven_times(16 * tp, 1e-12, 9);
    std::vector<std::vector<double>> ideal(8), skew(8);
    std::vector<std::string> cols{"time"};
    std::vector<std::vector<double>> data{t};
    for (int k = 0; k < 8; ++k) {
        // phase 3 late by 2 ps, phase 5 early by 1 ps
        double off = k * tp / 8 + (k == 3 ? 2e-12 : 0) + (k == 5 ? -1e-12 : 0);
        std::vector<double> ri = regular(20e-12 + k * tp / 8, tp, 17);
        std::vector<double> rs = regular(20e-12 + off, tp, 17);
        ideal[k] = sample(t, [&](double x) { return pulses(ri, 10e-12, tp / 2 - 10e-12, 0.7, x); });
        skew[k] = sample(t, [&](double x) { return pulses(rs, 10e-12, tp / 2 - 10e-12, 0.7, x); });
        cols.push_back("v(ph" + std::to_string(k) + ")");
        data.push_back(skew[k]);
    }
    std::vector<const Samples*> pi_, ps_;
    for (int k = 0; k < 8; ++k) {
        pi_.push_back(&ideal[k]);
        ps_.push_back(&skew[k]);
    }
    near("spacing: ideal phases give 0 ps", spacing_error(t, pi_, 0.35, tp, 10, Window{}) * 1e12, 0, 0.01);
    near("spacing: phase 3 late 2 ps gives 2 ps", spacing_error(t, ps_, 0.35, tp, 10, Window{}) * 1e12, 2, 0.01);
    std::string p = write_wave("phases.txt", cols, data);
    std::vector<std::string> args{"spacing", p};
    for (int k = 0; k < 8; ++k)
        args.push_back(cols[k + 1]);
    for (const char* s : {"--level", "0.35", "--period", "2.105263158e-10"})
        args.push_back(s);
    Result r = call(args);
    near("spacing: tool prints err_max_ps", figure(r.out, "err_max_ps"), 2, 0.01);
    args.push_back("--min-cycles");
    args.push_back("17");
    fails_cleanly("spacing: fewer cycles than asked fails", call(args));
}

void test_real_ngspice_file()
{
    std::string p = cases + "/meas-rc-pulse.txt";
    Result r = call({"phase", p, "v(in)", "v(out)", "--level", "0.35", "--last", "4", "--until", "2e-9"});
    near("ngspice file: RC output lags by +4.74 ps", figure(r.out, "mean_err_ps"), 4.74, 0.2);
    r = call({"freq", p, "v(out)", "--level", "0.35", "--min-cycles", "3"});
    near("ngspice file: 2 GHz pulse", figure(r.out, "freq_ghz"), 2.0, 1e-6);
    r = call({"integral", p, "i(v1)", "--from", "0.05e-9", "--to", "0.3e-9", "--scale", "-1e15", "--name", "q_fc"});
    near("ngspice file: one edge moves 7 fC", figure(r.out, "q_fc"), 7.0, 0.05);
}

// Design review R-11: signals with unequal pulse widths, so that a falling edge taken for a rising
// one (or two inputs swapped) gives another answer; worst values that are negative, and the worst
// picked whichever order the unequal values come in.
void test_unequal_widths()
{
    // ref high 1.5 ns, fb high 0.6 ns, fb 12 ps late at the rising edges: the falling edges are
    // 888 ps apart the other way.
    const double tref = 4e-9;
    std::vector<double> rr = regular(1e-9, tref, 8), fr;
    for (double x : rr)
        fr.push_back(x + 12e-12);
    std::vector<double> t = uneven_times(34e-9, 2e-12, 21);
    std::vector<double> ref = sample(t, [&](double x) { return pulses(rr, 20e-12, 1.5e-9, 0.7, x); });
    std::vector<double> fb = sample(t, [&](double x) { return pulses(fr, 20e-12, 0.6e-9, 0.7, x); });
    std::string p = write_wave("unequal.txt", {"time", "v(ref)", "v(fb)"}, {t, ref, fb});
    Result r = call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35", "--last", "6"});
    near("unequal widths: phase from the rising edges (+12 ps)", figure(r.out, "mean_err_ps"), 12, 0.01);
    near("unequal widths: lock_err from the rising edges", figure(r.out, "lock_err_ps"), 12, 0.01);
    r = call({"phase", p, "v(fb)", "v(ref)", "--level", "0.35", "--last", "6"});
    near("unequal widths: swapped inputs give the opposite sign (-12 ps)", figure(r.out, "mean_err_ps"), -12, 0.01);
    std::vector<double> e = edge_times(t, fb, 0.35, false, Window{}, 1);
    near("unequal widths: first rising fb edge", e.empty() ? -1 : e[0], 1e-9 + 12e-12 + 10e-12, 1e-15);
    std::vector<double> f = edge_times(t, fb, 0.35, true, Window{}, 1);
    near("unequal widths: first falling fb edge", f.empty() ? -1 : f[0], 1e-9 + 12e-12 + 630e-12, 1e-15);
    // count: a clock of 60 ps pulses and a fb of 3 ns pulses, fb rising 30 ps after its clock edge
    std::vector<double> tc, clk, fbc;
    clock_and_fb(19, 6, {}, tc, clk, fbc);
    check("unequal widths: count on rising edges gives 0", count_error(tc, clk, fbc, 0.35, 19, 5, Window{}) == 0);
}

void test_worst_values()
{
    // phase errors +12 then -20 ps, and -20 then +12 ps: the worst is 20 ps both ways
    const double tref = 4e-9;
    std::vector<double> rr = regular(1e-9, tref, 6);
    auto run = [&](const std::vector<double>& errs, const std::string& name) {
        std::vector<double> fr;
        for (size_t k = 0; k < rr.size(); ++k)
            fr.push_back(rr[k] + errs[k % errs.size()]);
        std::vector<double> t = uneven_times(26e-9, 2e-12, 22);
        std::vector<double> ref = sample(t, [&](double x) { return pulses(rr, 20e-12, 1.5e-9, 0.7, x); });
        std::vector<double> fb = sample(t, [&](double x) { return pulses(fr, 20e-12, 0.8e-9, 0.7, x); });
        std::string p = write_wave(name, {"time", "v(ref)", "v(fb)"}, {t, ref, fb});
        return call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35", "--last", "6"});
    };
    Result r = run({12e-12, -20e-12}, "worst-a.txt");
    near("worst: phase +12 then -20 ps gives 20", figure(r.out, "lock_err_ps"), 20, 0.01);
    near("worst: and mean -4 ps", figure(r.out, "mean_err_ps"), -4, 0.01);
    r = run({-20e-12, 12e-12}, "worst-b.txt");
    near("worst: phase -20 then +12 ps gives 20", figure(r.out, "lock_err_ps"), 20, 0.01);
    r = run({20e-12, -12e-12}, "worst-c.txt");
    near("worst: phase +20 then -12 ps gives 20", figure(r.out, "lock_err_ps"), 20, 0.01);
    r = run({-12e-12, 20e-12}, "worst-d.txt");
    near("worst: phase -12 then +20 ps gives 20", figure(r.out, "lock_err_ps"), 20, 0.01);
    // count: one interval of 21 and one of 17 clock periods around N = 19, in both orders
    auto counts = [&](const std::vector<int>& lens) {
        const double tc = 250e-12;
        std::vector<double> cr, fr;
        int total = 0;
        for (int l : lens)
            total += l;
        for (int k = 0; k < total + 2; ++k)
            cr.push_back(100e-12 + k * tc);
        int at = 0;
        fr.push_back(100e-12 + 30e-12);
        for (int l : lens) {
            at += l;
            fr.push_back(100e-12 + at * tc + 30e-12);
        }
        std::vector<double> t = uneven_times(100e-12 + (total + 2) * tc, 2e-12, 23);
        std::vector<double> clk = sample(t, [&](double x) { return pulses(cr, 15e-12, 60e-12, 0.7, x); });
        std::vector<double> fb = sample(t, [&](double x) { return pulses(fr, 15e-12, 1500e-12, 0.7, x); });
        return count_error(t, clk, fb, 0.35, 19, static_cast<int>(lens.size()), Window{});
    };
    check("worst: count 19 21 17 19 gives 2", counts({19, 21, 17, 19}) == 2);
    check("worst: count 19 17 21 19 gives 2", counts({19, 17, 21, 19}) == 2);
    check("worst: count 18 19 19 (short only) gives 1", counts({18, 19, 19}) == 1);
    // spacing: phase 2 early by 3 ps and phase 6 late by 1 ps, then the other way round
    const double f0 = 4.75e9, tp = 1 / f0;
    auto spacing = [&](double d2, double d6) {
        std::vector<double> t = uneven_times(16 * tp, 1e-12, 24);
        std::vector<std::vector<double>> ph(8);
        std::vector<const Samples*> ps;
        for (int k = 0; k < 8; ++k) {
            double off = k * tp / 8 + (k == 2 ? d2 : 0) + (k == 6 ? d6 : 0);
            std::vector<double> rs = regular(20e-12 + off, tp, 17);
            ph[k] = sample(t, [&](double x) { return pulses(rs, 10e-12, tp / 2 - 10e-12, 0.7, x); });
        }
        for (int k = 0; k < 8; ++k)
            ps.push_back(&ph[k]);
        return spacing_error(t, ps, 0.35, tp, 10, Window{}) * 1e12;
    };
    near("worst: spacing with phase 2 early 3 ps, phase 6 late 1 ps gives 3", spacing(-3e-12, 1e-12), 3, 0.01);
    near("worst: spacing with phase 2 late 1 ps, phase 6 early 3 ps gives 3", spacing(1e-12, -3e-12), 3, 0.01);
    // overlap: a gap (negative overlap) is the worst even beside a large overlap, either order
    std::vector<Band> g{{"0", 3.0, 3.5, 4.0}, {"1", 4.1, 4.4, 4.7}, {"2", 4.2, 4.6, 5.0}};
    near("worst: a gap beside an overlap gives the negative figure", band_overlap(g).min_pct, -100.0 / 6, 1e-6);
    near("worst: the same in the other order", band_overlap({g[2], g[1], g[0]}).min_pct, -100.0 / 6, 1e-6);
}

void test_spur_detrend()
{
    // vctrl 0.35 V + 1 mV at 250 MHz + a drift of 0.5 mV a ns (the loop walking off) over 4 cycles:
    // without detrend the ramp's own 250 MHz component (8 mV / (4 pi) = 0.64 mV) spoils the tone,
    // with it the 1 mV is read back.
    std::vector<double> t = uneven_times(20e-9, 10e-12, 25);
    std::vector<double> v = sample(t, [&](double x) {
        return 0.35 + 1e-3 * std::sin(2 * pi * 250e6 * x + 1.2) + 5e5 * (x - 10e-9);  // 0.5 mV a ns
    });
    Window w{2e-9, 18e-9};
    near("spur: --detrend reads the tone under a drift", tone_amplitude(t, v, 250e6, w, true), 1e-3, 2e-6);
    check("spur: without detrend the drift reads as a tone",
          std::fabs(tone_amplitude(t, v, 250e6, w, false) - 1e-3) > 0.2e-3,
          str(tone_amplitude(t, v, 250e6, w, false)));
    std::string p = write_wave("drift.txt", {"time", "v(vctrl)"}, {t, v});
    Result r = call({"spur", p, "v(vctrl)", "--fref", "250e6", "--kvco", "4e9", "--from", "2e-9", "--to", "18e-9",
                     "--detrend"});
    near("spur: tool with --detrend gives -41.94 dBc", figure(r.out, "spur_dbc"), -41.938, 0.02);
    r = call({"tone", p, "v(vctrl)", "--freq", "250e6", "--from", "2e-9", "--to", "18e-9", "--detrend"});
    near("tone: --detrend", figure(r.out, "tone_v"), 1e-3, 2e-6);
    // detrend leaves a pure tone alone
    std::vector<double> u = sample(t, [&](double x) { return 0.35 + 1e-3 * std::sin(2 * pi * 250e6 * x + 0.4); });
    near("spur: --detrend on a pure tone", tone_amplitude(t, u, 250e6, w, true), 1e-3, 2e-6);
}

// A missing or garbled input fails every subcommand the loop bench uses.
void test_bad_inputs()
{
    const std::vector<std::string> files = {"meas-garbled.txt", "meas-nan.txt", "meas-short-row.txt",
                                            "meas-one-row.txt", "meas-empty.txt", "meas-no-time.txt",
                                            "meas-backwards.txt", "meas-twice.txt", "meas-no-such-file.txt"};
    for (const std::string& f : files) {
        std::string p = cases + "/" + f;
        fails_cleanly("bad input " + f + ": phase", call({"phase", p, "v(ref)", "v(fb)", "--level", "0.35", "--last", "1"}));
        fails_cleanly("bad input " + f + ": count", call({"count", p, "v(ref)", "v(fb)", "--level", "0.35", "--n", "1"}));
        fails_cleanly("bad input " + f + ": spur",
                      call({"spur", p, "v(ref)", "--fref", "250e6", "--kvco", "4e9", "--detrend"}));
        fails_cleanly("bad input " + f + ": sign",
                      call({"sign", p, "v(ref)", "v(fb)", "v(ref)", "v(fb)", "--level", "0.35", "--icp", "1e-5",
                            "--c1", "7e-12", "--c2", "0.35e-12", "--base-from", "0", "--base-to", "1e-12",
                            "--late-from", "0", "--late-to", "1e-12", "--early-from", "0", "--early-to", "1e-12"}));
        fails_cleanly("bad input " + f + ": mean", call({"mean", p, "v(ref)"}));
    }
}

void test_binary_errors()
{
    Result r = run_tool("help");
    bool all = r.code == 0;
    for (const char* s : {"edges", "freq", "phase", "count", "ratio", "glitches", "tone", "mean", "integral",
                          "overlap", "spacing", "spur", "sign", "--from", "--to", "--until"})
        all = all && r.out.find(s) != std::string::npos;
    check("binary: help names every subcommand and the window options", all);
    std::string rc = cases + "/meas-rc-pulse.txt";
    r = run_tool("freq " + rc + " 'v(in)' --level 0.35");
    near("binary: freq on the ngspice file", figure(r.out, "freq_ghz"), 2.0, 1e-6);
    fails_cleanly("binary: missing file", run_tool("freq " + cases + "/meas-no-such-file.txt 'v(in)' --level 0.35"));
    fails_cleanly("binary: missing column", run_tool("freq " + rc + " 'v(nokit)' --level 0.35"));
    fails_cleanly("binary: garbled number", run_tool("freq " + cases + "/meas-garbled.txt 'v(ref)' --level 0.35"));
    fails_cleanly("binary: NaN in the data", run_tool("freq " + cases + "/meas-nan.txt 'v(ref)' --level 0.35"));
    fails_cleanly("binary: too few rows", run_tool("freq " + cases + "/meas-one-row.txt 'v(ref)' --level 0.35"));
    fails_cleanly("binary: a short row", run_tool("freq " + cases + "/meas-short-row.txt 'v(ref)' --level 0.35"));
    fails_cleanly("binary: cut-short transient", run_tool("freq " + rc + " 'v(in)' --level 0.35 --until 2.5e-9"));
    fails_cleanly("binary: garbled option value", run_tool("freq " + rc + " 'v(in)' --level 0.3x5"));
    fails_cleanly("binary: unknown option", run_tool("freq " + rc + " 'v(in)' --level 0.35 --lvl 1"));
    fails_cleanly("binary: unknown subcommand", run_tool("jitter " + rc + " 'v(in)'"));
    fails_cleanly("binary: a column name with an equals sign", run_tool("freq " + rc + " 'v=1' --level 0.35"));
    fails_cleanly("binary: glitches on a missing column", run_tool("glitches " + rc + " 'v(x)' --vdd 0.7"));
    fails_cleanly("binary: overlap of a missing table", run_tool("overlap " + cases + "/meas-no-such-table.txt"));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::cerr << "usage: meas_test PLLMEAS CASES_DIR SCRATCH_DIR\n";
        return 2;
    }
    tool = argv[1];
    cases = argv[2];
    scratch = argv[3];
    if (std::system(("mkdir -p " + scratch).c_str()) != 0) {
        std::cerr << "meas_test: cannot make " << scratch << '\n';
        return 2;
    }
    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"test_crossings", test_crossings},
        {"test_freq", test_freq},
        {"test_edges", test_edges},
        {"test_phase", test_phase},
        {"test_count", test_count},
        {"test_ratio", test_ratio},
        {"test_glitches", test_glitches},
        {"test_tone", test_tone},
        {"test_spur", test_spur},
        {"test_sign", test_sign},
        {"test_mean_integral", test_mean_integral},
        {"test_overlap", test_overlap},
        {"test_spacing", test_spacing},
        {"test_unequal_widths", test_unequal_widths},
        {"test_worst_values", test_worst_values},
        {"test_spur_detrend", test_spur_detrend},
        {"test_bad_inputs", test_bad_inputs},
        {"test_real_ngspice_file", test_real_ngspice_file},
        {"test_binary_errors", test_binary_errors},
    };
    for (const auto& t : tests) {
        try {
            t.second();
        } catch (const std::exception& e) {
            check(std::string(t.first) + ": unexpected error", false, e.what());
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
