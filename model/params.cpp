// params.cpp: reading and checking the parameters file (the keys are listed in params.hpp).
#include "params.hpp"

#include <cmath>
#include <fstream>
#include <iterator>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace pll {

namespace {

std::string trim(const std::string& s) {
    const char* ws = " \t\r\n";
    auto a = s.find_first_not_of(ws);
    if (a == std::string::npos) return "";
    auto b = s.find_last_not_of(ws);
    return s.substr(a, b - a + 1);
}

bool valid_key(const std::string& k) {
    if (k.empty()) return false;
    for (char c : k)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '.' || c == '_')) return false;
    return true;
}

// The codes at which the pump's currents are tabulated (interfaces: codes 20 40 63).
const int kCpCodes[] = {20, 40, 63};

}  // namespace

std::string ring_key(double temp, int band) {
    return "ring.f.t" + std::to_string(static_cast<long>(std::lround(temp))) + ".b" + std::to_string(band);
}

Params Params::load(const std::string& path, bool check) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("params: cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    return parse(ss.str(), path, check);
}

Params Params::parse(const std::string& text, const std::string& where, bool check) {
    Params p;
    std::istringstream in(text);
    std::string line;
    int no = 0;
    bool have_corner = false;
    while (std::getline(in, line)) {
        ++no;
        auto hash = line.find('#');
        if (hash != std::string::npos) line = line.substr(0, hash);
        line = trim(line);
        if (line.empty()) continue;
        auto at = where + ":" + std::to_string(no) + ": ";
        auto eq = line.find('=');
        if (eq == std::string::npos) throw std::runtime_error("params: " + at + "not `key = value`: " + line);
        std::string key = trim(line.substr(0, eq)), val = trim(line.substr(eq + 1));
        if (!valid_key(key)) throw std::runtime_error("params: " + at + "bad key `" + key + "`");
        if (val.empty()) throw std::runtime_error("params: " + at + "no value for " + key);
        if (p.values_.count(key) || (key == "corner" && have_corner))
            throw std::runtime_error("params: " + at + "key given twice: " + key);
        if (key == "corner") {
            if (val.find_first_of(" \t") != std::string::npos)
                throw std::runtime_error("params: " + at + "corner is one word");
            p.corner_ = val;
            have_corner = true;
            continue;
        }
        std::istringstream vs(val);
        std::string word;
        std::vector<double> v;
        while (vs >> word) {
            char* end = nullptr;
            double x = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0' || !std::isfinite(x))
                throw std::runtime_error("params: " + at + "not a number: `" + word + "` in " + key);
            v.push_back(x);
        }
        p.values_[key] = v;
    }
    if (!check) return p;
    if (!have_corner) throw std::runtime_error("params: " + where + ": missing key corner");
    try {
        p.check();
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(std::string(e.what()) + " (" + where + ")");
    }
    return p;
}

const std::vector<double>& Params::list(const std::string& key) const {
    auto it = values_.find(key);
    if (it == values_.end()) throw std::runtime_error("params: missing key " + key);
    return it->second;
}

double Params::get(const std::string& key) const {
    const auto& v = list(key);
    if (v.size() != 1) throw std::runtime_error("params: " + key + " must be one number");
    return v[0];
}

void Params::set(const std::string& key, const std::vector<double>& v) {
    if (key == "corner") throw std::runtime_error("params: corner is a word, not numbers");
    values_[key] = v;
}

void Params::scale(const std::string& prefix, double factor) {
    for (auto& kv : values_)
        if (kv.first.compare(0, prefix.size(), prefix) == 0)
            for (double& x : kv.second) x *= factor;
}

void Params::tilt_ring(double k) {
    // f'(v) = f(VM) + k (f(v) - f(VM)), f(VM) linear between the table's points
    const auto& vv = list("ring.vctrl");
    const double vm = 0.5 * get("vdd");
    for (double t : temps())
        for (int b = 0; b < 16; ++b) {
            if (!has(ring_key(t, b))) continue;
            auto& f = values_.at(ring_key(t, b));
            double fm = f.front();
            for (size_t i = 1; i < vv.size(); ++i)
                if (vm <= vv[i]) {
                    fm = f[i - 1] + (f[i] - f[i - 1]) * (vm - vv[i - 1]) / (vv[i] - vv[i - 1]);
                    break;
                }
            for (double& x : f) x = fm + k * (x - fm);
        }
}

std::vector<double> Params::temps() const {
    std::vector<double> t = {get("temp")};
    if (has("temp_far")) t.push_back(get("temp_far"));
    if (has("temp_far2")) t.push_back(get("temp_far2"));
    return t;
}

void Params::require(const std::vector<std::string>& keys) const {
    for (const auto& k : keys) list(k);
}

void Params::check_replay(int band, int code) const {
    require({"vdd", "fref", "temp", "ring.vctrl", ring_key(get("temp"), band), "cp.vctrl", "cp.clamp_lo",
             "cp.clamp_hi", "cp.q0", "pfd.reset", "lpf.r", "lpf.c1", "lpf.c2", "lpf.leak"});
    for (const char* k : {"vdd", "fref", "temp", "cp.clamp_lo", "cp.clamp_hi", "cp.q0", "pfd.reset", "lpf.r", "lpf.c1",
                          "lpf.c2", "lpf.leak"})
        get(k);
    auto ascending = [&](const std::string& k) {
        const auto& v = list(k);
        if (v.size() < 2) throw std::runtime_error("params: " + k + " needs at least 2 points");
        for (size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1])) throw std::runtime_error("params: " + k + " must be ascending");
        return v.size();
    };
    const size_t nr = ascending("ring.vctrl");
    const std::string rk = ring_key(get("temp"), band);
    if (list(rk).size() != nr) throw std::runtime_error("params: " + rk + " has not the length of ring.vctrl");
    const size_t nc = ascending("cp.vctrl");
    if (code < 1 || code > 63) throw std::runtime_error("params: replay code out of 1..63");
    const std::string cs = std::to_string(code);
    std::vector<int> codes = {code};
    if (!has("cp.iup.c" + cs) || !has("cp.idn.c" + cs)) {
        bool all = true;
        for (int c : kCpCodes) all = all && has("cp.iup.c" + std::to_string(c)) && has("cp.idn.c" + std::to_string(c));
        if (!all) throw std::runtime_error("params: missing key cp.iup.c" + cs + " or cp.idn.c" + cs +
                                           " (the replay's code; or the tables at 20 40 63)");
        codes.assign(std::begin(kCpCodes), std::end(kCpCodes));
    }
    for (int c : codes)
        for (const char* k : {"cp.iup.c", "cp.idn.c"})
            if (list(k + std::to_string(c)).size() != nc)
                throw std::runtime_error(std::string("params: ") + k + std::to_string(c) + " has not the length of cp.vctrl");
    for (const char* k : {"lpf.r", "lpf.c1", "lpf.c2", "fref", "vdd", "pfd.reset"})
        if (!(get(k) > 0)) throw std::runtime_error(std::string("params: ") + k + " must be positive");
    if (!(get("cp.clamp_hi") > get("cp.clamp_lo"))) throw std::runtime_error("params: cp.clamp_hi must exceed cp.clamp_lo");
}

void Params::for_replay(int band, int code) {
    check_replay(band, code);
    replay_band_ = band;
    replay_code_ = code;
    const double nan = std::numeric_limits<double>::quiet_NaN();
    const size_t nr = list("ring.vctrl").size();
    for (int b = 0; b < 16; ++b)
        if (!has(ring_key(get("temp"), b))) values_[ring_key(get("temp"), b)] = std::vector<double>(nr, nan);
    const std::string cs = std::to_string(code);
    bool all = true;
    for (int c : kCpCodes) all = all && has("cp.iup.c" + std::to_string(c)) && has("cp.idn.c" + std::to_string(c));
    if (!all) {  // check_replay() found the code's own tables
        const std::vector<double> up = list("cp.iup.c" + cs), dn = list("cp.idn.c" + cs);
        for (int c : kCpCodes) {
            std::vector<double> u = up, d = dn;
            for (double& x : u) x *= static_cast<double>(c) / code;
            for (double& x : d) x *= static_cast<double>(c) / code;
            values_["cp.iup.c" + std::to_string(c)] = u;
            values_["cp.idn.c" + std::to_string(c)] = d;
        }
    }
    for (const char* k : {"lpf.ladder_r", "pfd.wide_window"})
        if (!has(k)) values_[k] = {nan};
    if (!has("bias.start")) values_["bias.start"] = {std::numeric_limits<double>::infinity()};
}

void Params::check() const {
    if (replay_band_ >= 0) {
        check_replay(replay_band_, replay_code_);
        return;
    }
    for (const char* k : {"vdd", "fref", "temp", "temp_far", "cp.clamp_lo", "cp.clamp_hi", "cp.q0", "pfd.reset",
                          "pfd.wide_window", "lpf.r", "lpf.c1", "lpf.c2", "lpf.leak", "lpf.ladder_r", "bias.start",
                          "noise.fo", "noise.cp.code", "noise.ref", "noise.div", "noise.buf"})
        get(k);
    const double temp = get("temp");
    const bool mid = std::lround(temp) != 0 && std::lround(temp) != 105;
    if (mid && !has("temp_far2"))
        throw std::runtime_error("params: missing key temp_far2 (temp is neither end of 0..105 C)");
    auto ascending = [&](const std::string& k, size_t least) {
        const auto& v = list(k);
        if (v.size() < least) throw std::runtime_error("params: " + k + " needs at least " + std::to_string(least) + " points");
        for (size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1])) throw std::runtime_error("params: " + k + " must be ascending");
        return v.size();
    };
    auto same = [&](const std::string& k, size_t n) {
        if (list(k).size() != n)
            throw std::runtime_error("params: " + k + " has " + std::to_string(list(k).size()) + " values, expected " +
                                     std::to_string(n));
    };
    // every band at the corner's temperature; at the far ends the bands that are there
    const size_t nr = ascending("ring.vctrl", 2);
    for (double t : temps())
        for (int b = 0; b < 16; ++b)
            if (t == temp || has(ring_key(t, b))) same(ring_key(t, b), nr);
    const size_t nc = ascending("cp.vctrl", 2);
    for (int c : kCpCodes) {
        same("cp.iup.c" + std::to_string(c), nc);
        same("cp.idn.c" + std::to_string(c), nc);
    }
    const size_t nf = ascending("noise.foff", 2);
    same("noise.ring", nf);
    const size_t ncp = ascending("noise.cp.f", 2);
    same("noise.cp.s", ncp);
    for (const char* k : {"lpf.r", "lpf.c1", "lpf.c2", "lpf.ladder_r", "fref", "vdd", "noise.fo", "noise.cp.code"})
        if (!(get(k) > 0)) throw std::runtime_error(std::string("params: ") + k + " must be positive");
    if (!(get("cp.clamp_hi") > get("cp.clamp_lo"))) throw std::runtime_error("params: cp.clamp_hi must exceed cp.clamp_lo");
}

}  // namespace pll
