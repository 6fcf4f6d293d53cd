#pragma once

#include "common/model.h"

#include <vector>

namespace amtis {

// n points from low to high on a geometric grid, rounded to the printed precision
std::vector<double> geometric_grid(double low, double high, int points);
double round_index(double value);

// bilinear between the four nearest index points; outside the index the end intervals extend
double interpolate(const Table &table, double slew, double load);

// the grid with the midpoint of every interval between its points: g0 m0 g1 m1 ... g(n-1)
std::vector<double> with_midpoints(const std::vector<double> &grid);

struct Miss {
    int axis = 0;               // 0 slew, 1 load
    double value = 0;           // the midpoint that becomes an index point
    double error = 0;           // interpolated minus simulated, ns
    double simulated = 0;
    double excess = 0;          // |error| over its bound
    double slew = 0;            // the entry that missed
    double load = 0;
    int source = 0;             // the caller's label of the table
};

// values[i][j] on with_midpoints(slews) x with_midpoints(loads); every entry with a midpoint
// coordinate is compared with bilinear interpolation of the grid entries around it
std::vector<Miss> interpolation_misses(const std::vector<double> &dense_slews, const std::vector<double> &dense_loads,
                                       const std::vector<std::vector<double>> &values, double relative, double absolute);

struct Refinement {
    std::vector<double> slews;
    std::vector<double> loads;
    bool changed = false;
    std::vector<Miss> unresolved;   // misses left because an axis is at its limit
};

// adds the missed midpoints, worst first, while an axis has fewer than max_points
Refinement refine(const std::vector<double> &slews, const std::vector<double> &loads, std::vector<Miss> misses,
                  int max_points);

}  // namespace amtis
