#include "cli.hpp"
#include "measure.hpp"
#include "wave.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace {

const char* const kHelp =
    "usage: pllmeas SUBCOMMAND FILE [options]\n"
    "\n"
    "FILE is ngspice wrdata output written with wr_singlescale and wr_vecnames: a header of column\n"
    "names (the first is time), then rows of numbers. Signals are named as in the header, e.g. v(ref).\n"
    "Times are in seconds in the file and in the options; figures print as 'name = number' in the\n"
    "unit of their name. Crossings are linear-interpolated between samples; a rising crossing goes\n"
    "from below the level to above it. On any error pllmeas prints one line on stderr, nothing on\n"
    "stdout, and exits 2.\n"
    "\n"
    "Options of every subcommand:\n"
    "  --from T    start of the window (s)         --to T    end of the window (s)\n"
    "  --until T   the data must reach T (s), else error (a cut-short transient fails)\n"
    "Edges of the signal a subcommand counts are taken in the window; edges of the signal they are\n"
    "paired with (fb in phase, clk in count, in in ratio, later phases in spacing) come from the whole\n"
    "record, so that a pair is not cut by the window's end.\n"
    "\n"
    "  edges FILE SIG --level V [--fall] [--min K]\n"
    "      rising (falling with --fall) crossing times, one 'edge = t' line each, in seconds;\n"
    "      error if fewer than K edges (default 1)\n"
    "  freq FILE SIG --level V [--min-cycles K] [--name NAME]\n"
    "      mean frequency between the first and last rising crossing, over >= K full cycles\n"
    "      (default 1); prints NAME = f in GHz (default name freq_ghz)\n"
    "  phase FILE REF FB --level V --last K\n"
    "      pairs each rising REF crossing with the nearest rising FB crossing, err = t_fb - t_ref\n"
    "      (positive when FB lags); over the last K pairs prints lock_err_ps = max |err| and\n"
    "      mean_err_ps = mean err\n"
    "  count FILE CLK FB --level V --n N [--min K]\n"
    "      rising CLK crossings c in [fb_i, fb_i+1) between consecutive rising FB crossings;\n"
    "      prints count_err = max |c - N| over >= K intervals (default 1)\n"
    "  ratio FILE IN OUT --level V --n N --periods K\n"
    "      looks for K consecutive OUT periods (rising to rising) of exactly N IN periods each;\n"
    "      prints ratio_ok = 1 if found, else 0, and ratio_bad = OUT periods that were not N.\n"
    "      A dead output gives ratio_ok = 0; error if the window holds fewer than N*K+1 IN edges\n"
    "  glitches FILE SIG --vdd V [--expect-crossings M]\n"
    "      excursions that leave a rail by more than 10 % of V and return to that rail without\n"
    "      crossing 50 % of V, plus with --expect-crossings the 50 % crossings (both ways) beyond M;\n"
    "      prints glitches = count\n"
    "  tone FILE SIG --freq F [--detrend] [--name NAME]\n"
    "      amplitude of the Fourier component at F (Hz) over the largest whole number of periods of\n"
    "      F that ends at the end of the window, mean removed (with --detrend the least-squares\n"
    "      straight line over those periods), trapezoid integration on the samples;\n"
    "      prints NAME = A in the signal's unit (default name tone_v)\n"
    "  mean FILE SIG [--scale S] [--name NAME]\n"
    "      time average (trapezoid) over the window times S (default 1); prints NAME = value\n"
    "      (default name mean); explicit window bounds must lie inside the data\n"
    "  integral FILE SIG [--scale S] [--name NAME]\n"
    "      time integral (trapezoid, in signal unit x s) over the window times S; prints\n"
    "      NAME = value (default name integral); explicit window bounds must lie inside the data\n"
    "  overlap TABLE\n"
    "      TABLE holds lines 'band f_VL f_VM f_VH' in GHz ('#' starts a comment); bands ordered by\n"
    "      f(VM); for each adjacent pair the shared span of [f(VL), f(VH)] over the smaller span,\n"
    "      x 100; prints overlap_min_pct (least over pairs, negative if a gap), fmin_ghz (least\n"
    "      f(VL)) and fmax_ghz (greatest f(VH)); error if fewer than 2 bands or f_VH <= f_VL.\n"
    "      The window options are accepted and do not apply\n"
    "  spacing FILE SIG0 ... SIG7 --level V --period T [--min-cycles K]\n"
    "      phases in order; for each rising SIG0 edge in the window the next rising edge of SIG1,\n"
    "      then of SIG2 ... then of SIG0 again (phase 8 = phase 0 one period later); spacing_k is\n"
    "      the mean of phase k+1 minus phase k over >= K complete cycles (default 10);\n"
    "      prints err_max_ps = max |spacing_k - T/8| (T/M for M phases)\n"
    "  spur FILE VCTRL --fref F --kvco K [--detrend]\n"
    "      reference spur from the ripple of VCTRL: 20 log10(K A / (2 F)), A the Fourier component at\n"
    "      F (as tone, --detrend as there), K the oscillator's local gain in Hz/V; prints spur_dbc\n"
    "      and spur_tone_v\n"
    "  sign FILE VCTRL VRC REF FB --level V --icp I --c1 C1 --c2 C2 --base-from T --base-to T\n"
    "       --late-from T --late-to T --early-from T --early-to T\n"
    "      net pump charge q = C1 dv(VRC) + C2 dv(VCTRL) (VRC the node between R and C1) over three\n"
    "      spans between pump events: base (reference aligned, in lock), late (reference late: fb\n"
    "      leads, the pump must remove charge) and early (it must add charge); e = sum over the\n"
    "      span's rising REF crossings of t_fb - t_ref (the nearest rising FB crossing). Late and\n"
    "      early are taken relative to lock, per reference edge of the base span (n a span's edges):\n"
    "      q_net = q - n q_base / n_base, q_exp = I (e - n e_base / n_base), I the pump current in\n"
    "      A; prints q_late_fc, q_early_fc (net), q_late_exp_fc, q_early_exp_fc and sign_ok = 1 if\n"
    "      q_exp_late < 0 < q_exp_early and each q_net is at least half its q_exp in the same\n"
    "      direction, else 0; error if a span holds no REF edge\n"
    "  help\n"
    "      this text\n";

struct Spec {
    size_t min_pos, max_pos;          // positional arguments after the subcommand, FILE included
    std::set<std::string> values;     // options that take a value
    std::set<std::string> flags;      // options without a value
    std::set<std::string> required;   // options that must be given
};

const std::map<std::string, Spec>& specs()
{
    static const std::map<std::string, Spec> s = {
        {"edges", {2, 2, {"--level", "--min"}, {"--fall"}, {"--level"}}},
        {"freq", {2, 2, {"--level", "--min-cycles", "--name"}, {}, {"--level"}}},
        {"phase", {3, 3, {"--level", "--last"}, {}, {"--level", "--last"}}},
        {"count", {3, 3, {"--level", "--n", "--min"}, {}, {"--level", "--n"}}},
        {"ratio", {3, 3, {"--level", "--n", "--periods"}, {}, {"--level", "--n", "--periods"}}},
        {"glitches", {2, 2, {"--vdd", "--expect-crossings"}, {}, {"--vdd"}}},
        {"tone", {2, 2, {"--freq", "--name"}, {"--detrend"}, {"--freq"}}},
        {"mean", {2, 2, {"--scale", "--name"}, {}, {}}},
        {"integral", {2, 2, {"--scale", "--name"}, {}, {}}},
        {"overlap", {1, 1, {}, {}, {}}},
        {"spur", {2, 2, {"--fref", "--kvco"}, {"--detrend"}, {"--fref", "--kvco"}}},
        {"sign", {5, 5,
                  {"--level", "--icp", "--c1", "--c2", "--base-from", "--base-to", "--late-from", "--late-to",
                   "--early-from", "--early-to"},
                  {},
                  {"--level", "--icp", "--c1", "--c2", "--base-from", "--base-to", "--late-from", "--late-to",
                   "--early-from", "--early-to"}}},
        {"spacing", {3, 1000, {"--level", "--period", "--min-cycles"}, {}, {"--level", "--period"}}},
    };
    return s;
}

struct Args {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    std::set<std::string> flags;

    bool has(const std::string& o) const { return opt.count(o) > 0; }

    double real(const std::string& o, double dflt) const
    {
        auto it = opt.find(o);
        if (it == opt.end())
            return dflt;
        double v;
        if (!parse_number(it->second, v))
            throw MeasError("option " + o + " needs a number, not " + it->second);
        return v;
    }

    long integer(const std::string& o, long dflt) const
    {
        double v = real(o, static_cast<double>(dflt));
        if (v != std::floor(v) || v < 0 || v > 1e9)
            throw MeasError("option " + o + " needs a whole number of at least 0, not " + opt.at(o));
        return static_cast<long>(v);
    }

    std::string name(const std::string& dflt) const
    {
        auto it = opt.find("--name");
        if (it == opt.end())
            return dflt;
        const std::string& n = it->second;
        if (n.empty() || n.find_first_of(" \t=") != std::string::npos)
            throw MeasError("option --name needs a name without spaces or equals signs");
        return n;
    }
};

Args parse_args(const std::string& sub, const std::vector<std::string>& args)
{
    const Spec& sp = specs().at(sub);
    static const std::set<std::string> window = {"--from", "--to", "--until"};
    Args a;
    for (size_t i = 1; i < args.size(); ++i) {
        const std::string& s = args[i];
        if (s.size() > 2 && s.compare(0, 2, "--") == 0) {
            if (sp.flags.count(s)) {
                a.flags.insert(s);
            } else if (sp.values.count(s) || window.count(s)) {
                if (i + 1 >= args.size())
                    throw MeasError("option " + s + " needs a value");
                if (a.opt.count(s))
                    throw MeasError("option " + s + " given twice");
                a.opt[s] = args[++i];
            } else {
                throw MeasError("unknown option " + s + " for " + sub + " (see pllmeas help)");
            }
        } else {
            a.pos.push_back(s);
        }
    }
    if (a.pos.size() < sp.min_pos || a.pos.size() > sp.max_pos)
        throw MeasError("wrong number of arguments for " + sub + " (see pllmeas help)");
    for (const std::string& r : sp.required)
        if (!a.has(r))
            throw MeasError(sub + " needs option " + r);
    return a;
}

std::string fmt(double x, int digits = 10)
{
    if (!std::isfinite(x))
        throw MeasError("the figure is not a finite number");
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.*g", digits, x);
    return buf;
}

using Lines = std::vector<std::string>;

void figure(Lines& out, const std::string& name, double value, int digits = 10)
{
    out.push_back(name + " = " + fmt(value, digits));
}

Lines run(const std::string& sub, const Args& a)
{
    Lines out;
    if (sub == "overlap") {
        Overlap o = band_overlap(read_bands(a.pos[0]));
        figure(out, "overlap_min_pct", o.min_pct);
        figure(out, "fmin_ghz", o.fmin);
        figure(out, "fmax_ghz", o.fmax);
        return out;
    }

    Wave wave = read_wave(a.pos[0]);
    const Samples& t = wave.time();
    Window w;
    w.from = a.real("--from", w.from);
    w.to = a.real("--to", w.to);
    if (w.from > w.to)
        throw MeasError("--from is after --to");
    if (a.has("--until")) {
        double until = a.real("--until", 0);
        if (t.back() < until - 1e-8 * std::fabs(until))
            throw MeasError("the data ends before --until (the transient was cut short)");
    }
    auto sig = [&](size_t k) -> const Samples& { return wave.column(a.pos.at(k)); };
    double level = a.real("--level", 0);

    if (sub == "edges") {
        for (double e : edge_times(t, sig(1), level, a.flags.count("--fall") > 0, w,
                                   static_cast<int>(a.integer("--min", 1))))
            figure(out, "edge", e, 12);
    } else if (sub == "freq") {
        double f = mean_frequency(t, sig(1), level, static_cast<int>(a.integer("--min-cycles", 1)), w);
        figure(out, a.name("freq_ghz"), f * 1e-9);
    } else if (sub == "phase") {
        PhaseError pe = phase_error(t, sig(1), sig(2), level, static_cast<int>(a.integer("--last", 0)), w);
        figure(out, "lock_err_ps", pe.max_abs * 1e12);
        figure(out, "mean_err_ps", pe.mean * 1e12);
    } else if (sub == "count") {
        int e = count_error(t, sig(1), sig(2), level, static_cast<int>(a.integer("--n", 0)),
                            static_cast<int>(a.integer("--min", 1)), w);
        figure(out, "count_err", e);
    } else if (sub == "ratio") {
        Ratio r = ratio_check(t, sig(1), sig(2), level, static_cast<int>(a.integer("--n", 0)),
                              static_cast<int>(a.integer("--periods", 0)), w);
        figure(out, "ratio_ok", r.ok ? 1 : 0);
        figure(out, "ratio_bad", r.bad);
    } else if (sub == "glitches") {
        long expect = a.has("--expect-crossings") ? a.integer("--expect-crossings", 0) : -1;
        figure(out, "glitches", glitch_count(t, sig(1), a.real("--vdd", 0), expect, w));
    } else if (sub == "tone") {
        figure(out, a.name("tone_v"), tone_amplitude(t, sig(1), a.real("--freq", 0), w, a.flags.count("--detrend") > 0));
    } else if (sub == "mean") {
        figure(out, a.name("mean"), time_mean(t, sig(1), w) * a.real("--scale", 1));
    } else if (sub == "integral") {
        figure(out, a.name("integral"), time_integral(t, sig(1), w) * a.real("--scale", 1));
    } else if (sub == "spur") {
        double fref = a.real("--fref", 0);
        bool detrend = a.flags.count("--detrend") > 0;
        figure(out, "spur_dbc", spur_dbc(t, sig(1), fref, a.real("--kvco", 0), w, detrend));
        figure(out, "spur_tone_v", tone_amplitude(t, sig(1), fref, w, detrend));
    } else if (sub == "sign") {
        auto spn = [&](const std::string& k) { return SignSpan{a.real(k + "-from", 0), a.real(k + "-to", 0)}; };
        SignResult r = sign_check(t, sig(1), sig(2), sig(3), sig(4), level, a.real("--c1", 0), a.real("--c2", 0),
                                  a.real("--icp", 0), spn("--base"), spn("--late"), spn("--early"));
        figure(out, "q_late_fc", r.q_late * 1e15);
        figure(out, "q_early_fc", r.q_early * 1e15);
        figure(out, "q_late_exp_fc", r.q_exp_late * 1e15);
        figure(out, "q_early_exp_fc", r.q_exp_early * 1e15);
        figure(out, "sign_ok", r.ok ? 1 : 0);
    } else if (sub == "spacing") {
        std::vector<const Samples*> sigs;
        for (size_t k = 1; k < a.pos.size(); ++k)
            sigs.push_back(&sig(k));
        double e = spacing_error(t, sigs, level, a.real("--period", 0),
                                 static_cast<int>(a.integer("--min-cycles", 10)), w);
        figure(out, "err_max_ps", e * 1e12);
    }
    return out;
}

// An error line must not look like a figure: no "=" at all.
std::string clean(std::string s)
{
    for (char& c : s)
        if (c == '=' || c == '\n' || c == '\r')
            c = c == '=' ? ':' : ' ';
    return s;
}

}  // namespace

int pllmeas_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    try {
        if (args.empty())
            throw MeasError("no subcommand (see pllmeas help)");
        const std::string& sub = args[0];
        if (sub == "help" || sub == "--help" || sub == "-h") {
            out << kHelp;
            return 0;
        }
        if (!specs().count(sub))
            throw MeasError("unknown subcommand " + sub + " (see pllmeas help)");
        Lines lines = run(sub, parse_args(sub, args));
        for (const std::string& l : lines)
            out << l << '\n';
        out.flush();
        return 0;
    } catch (const std::exception& e) {
        err << "pllmeas: " << clean(e.what()) << '\n';
        return 2;
    }
}
