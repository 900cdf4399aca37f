// Level crossings of a sampled signal, linear-interpolated between samples.
#pragma once

#include <cstddef>
#include <limits>
#include <vector>

enum class Edge { Rise, Fall, Both };

// The time window of a measurement: [from, to], open-ended by default.
struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();
    bool contains(double t) const { return t >= from && t <= to; }
};

// All crossings of "level" in the whole record, in time order. A sample exactly at the level belongs
// to neither side: the crossing is counted once, between the last sample on one side and the first
// sample on the other.
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              Edge edge);

// The crossings that fall inside the window.
std::vector<double> in_window(const std::vector<double>& times, const Window& w);
