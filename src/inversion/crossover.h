#pragma once

#include <functional>
#include <string>
#include <vector>

namespace amtis {

// the two temperatures whose delays cross, C
constexpr double inversion_hot = 125;
constexpr double inversion_cold = -40;
// bisection width of a direct crossover and least window, V
constexpr double inversion_tolerance = 0.005;
// direct runs reach this far past each end of the voltage domain, V
constexpr double inversion_margin = 0.15;
// VDD resolution of the direct runs, V
constexpr double inversion_resolution = 0.0001;

// VDD as a direct run takes it, on the resolution's grid
double direct_vdd(double vdd);

// roots of g on [low, high]: each sign change of a scan no coarser than scan_step, narrowed by
// bisection to tolerance, and each scan point where g is exactly zero
std::vector<double> surface_roots(const std::function<double(double)> &g, double low, double high, double scan_step = 0.001,
                                  double tolerance = 1e-5);

// direct crossovers: g at every point of the bracket (ascending), then each interval whose ends differ
// in sign halved until it is no wider than tolerance, the root being the last interval's midpoint; g is
// asked only at direct_vdd values
std::vector<double> bisect_roots(const std::function<double(double)> &g, const std::vector<double> &points, double tolerance);

// slope of ln(hot/cold) against VDD between two VDDs, per volt, its magnitude; every delay must be positive
double ratio_slope(double v_low, double hot_low, double cold_low, double v_high, double hot_high, double cold_high);

// the window 2e/s, never under least
double crossover_window(double error, double slope, double least = inversion_tolerance);

// index of the greatest value, the earlier of equals
std::size_t pick_worst(const std::vector<double> &values);
// index of the root nearest to x, the earlier of equals
std::size_t pick_nearest(const std::vector<double> &roots, double x);

// a table's crossovers judged over the domain [low, high] widened by window
struct CrossoverVerdict {
    std::string verdict;        // match, miss, margin or none
    int misses = 0;             // crossovers inside the domain with none of the other kind within the window
    int crossovers = 0;         // direct crossovers inside the domain
    std::vector<double> model;  // roots inside the widened domain
    std::vector<double> direct;
};

CrossoverVerdict judge_crossovers(const std::vector<double> &model, const std::vector<double> &direct, double low, double high,
                                  double window);

}  // namespace amtis
