// Reader of ngspice wrdata files (written with wr_singlescale and wr_vecnames): one header line of
// column names, the first being time, then rows of whitespace-separated numbers.
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

// Every measurement error: the message says what is wrong and never carries "=" before a number.
struct MeasError : std::runtime_error {
    explicit MeasError(const std::string& what) : std::runtime_error(what) {}
};

struct Wave {
    std::vector<std::string> names;         // column names, names[0] is "time"
    std::vector<std::vector<double>> cols;  // cols[k] holds the samples of names[k]

    const std::vector<double>& time() const { return cols.at(0); }
    const std::vector<double>& column(const std::string& name) const;
};

// Parses a wrdata stream; "source" names it in error messages.
Wave parse_wave(std::istream& in, const std::string& source);
Wave read_wave(const std::string& path);

// Strict number parsing: the whole token must be a finite number.
bool parse_number(const std::string& token, double& value);
