#include "cross.hpp"

#include <cstddef>

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              Edge edge)
{
    std::vector<double> out;
    long last = -1;  // index of the last sample off the level
    for (size_t i = 0; i < v.size(); ++i) {
        if (v[i] == level)
            continue;
        if (last >= 0) {
            bool was_below = v[last] < level;
            bool is_below = v[i] < level;
            if (was_below != is_below) {
                bool rising = was_below;
                if (edge == Edge::Both || (edge == Edge::Rise) == rising) {
                    double t0 = t[last], t1 = t[i];
                    double frac = (level - v[last]) / (v[i] - v[last]);
                    out.push_back(t0 + frac * (t1 - t0));
                }
            }
        }
        last = static_cast<long>(i);
    }
    return out;
}

std::vector<double> in_window(const std::vector<double>& times, const Window& w)
{
    std::vector<double> out;
    for (double x : times)
        if (w.contains(x))
            out.push_back(x);
    return out;
}
