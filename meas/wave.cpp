#include "wave.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

bool parse_number(const std::string& token, double& value)
{
    if (token.empty())
        return false;
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(v))
        return false;
    value = v;
    return true;
}

const std::vector<double>& Wave::column(const std::string& name) const
{
    int found = -1;
    for (size_t k = 0; k < names.size(); ++k) {
        if (names[k] == name) {
            if (found >= 0)
                throw MeasError("column " + name + " appears twice in the header");
            found = static_cast<int>(k);
        }
    }
    if (found < 0)
        throw MeasError("no column " + name + " in the data");
    return cols[found];
}

static std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream ss(line);
    std::string tok;
    while (ss >> tok)
        tokens.push_back(tok);
    return tokens;
}

// Reads the numbers of one row into row; false if the row is not exactly row.size() finite numbers.
static bool parse_row(const std::string& line, std::vector<double>& row)
{
    const char* p = line.c_str();
    for (double& x : row) {
        while (*p == ' ' || *p == '\t' || *p == '\r')
            ++p;
        char* end = nullptr;
        errno = 0;
        x = std::strtod(p, &end);
        if (end == p || errno == ERANGE || !std::isfinite(x) ||
            !(*end == '\0' || *end == ' ' || *end == '\t' || *end == '\r'))
            return false;
        p = end;
    }
    while (*p == ' ' || *p == '\t' || *p == '\r')
        ++p;
    return *p == '\0';
}

Wave parse_wave(std::istream& in, const std::string& source)
{
    Wave w;
    std::string line;
    std::vector<double> row;
    long lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        if (w.names.empty()) {
            w.names = split(line);
            if (w.names[0] != "time")
                throw MeasError(source + ": the first column is " + w.names[0] +
                                ", not time (write it with wr_singlescale and wr_vecnames)");
            w.cols.assign(w.names.size(), {});
            row.assign(w.names.size(), 0.0);
            continue;
        }
        if (!parse_row(line, row)) {
            // Say what is wrong with the row.
            std::vector<std::string> tokens = split(line);
            if (tokens.size() != w.names.size())
                throw MeasError(source + ": line " + std::to_string(lineno) + " has " +
                                std::to_string(tokens.size()) + " values but the header names " +
                                std::to_string(w.names.size()) + " columns");
            for (size_t k = 0; k < tokens.size(); ++k) {
                double v;
                if (!parse_number(tokens[k], v))
                    throw MeasError(source + ": line " + std::to_string(lineno) + " column " + w.names[k] +
                                    " holds " + tokens[k] + ", not a finite number");
            }
            throw MeasError(source + ": line " + std::to_string(lineno) + " is not a row of numbers");
        }
        for (size_t k = 0; k < row.size(); ++k)
            w.cols[k].push_back(row[k]);
        const std::vector<double>& t = w.cols[0];
        if (t.size() >= 2 && t[t.size() - 1] < t[t.size() - 2])
            throw MeasError(source + ": time goes backwards at line " + std::to_string(lineno));
    }
    if (w.names.empty())
        throw MeasError(source + ": no header line");
    if (w.cols[0].size() < 2)
        throw MeasError(source + ": too few rows (fewer than two samples)");
    if (w.cols[0].back() <= w.cols[0].front())
        throw MeasError(source + ": the data spans no time");
    return w;
}

Wave read_wave(const std::string& path)
{
    std::ifstream f(path);
    if (!f)
        throw MeasError("cannot open " + path);
    return parse_wave(f, path);
}
