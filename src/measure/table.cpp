#include "measure/table.h"

#include <algorithm>
#include <cmath>

namespace amtis {

namespace {

// index of the interval used for x: the one holding it, or the end interval beyond the index
size_t interval(const std::vector<double> &axis, double x)
{
    if (axis.size() < 2)
        throw Error("Table", "an index needs at least two points");
    size_t i = 0;
    while (i + 2 < axis.size() && x > axis[i + 1])
        ++i;
    return i;
}

bool contains(const std::vector<double> &axis, double value)
{
    for (double x : axis)
        if (std::fabs(x - value) <= 1e-12)
            return true;
    return false;
}

}  // namespace

double round_index(double value) { return std::round(value * 1e7) / 1e7; }

std::vector<double> geometric_grid(double low, double high, int points)
{
    if (points < 2 || low <= 0 || high <= low)
        throw Error("Table", "bad geometric grid");
    std::vector<double> grid;
    for (int i = 0; i < points; ++i)
        grid.push_back(round_index(low * std::pow(high / low, static_cast<double>(i) / (points - 1))));
    return grid;
}

double interpolate(const Table &table, double slew, double load)
{
    if (table.values.size() != table.slews.size())
        throw Error("Table", "table rows do not match its slew index");
    for (const auto &row : table.values)
        if (row.size() != table.loads.size())
            throw Error("Table", "table columns do not match its load index");
    const size_t i = interval(table.slews, slew);
    const size_t j = interval(table.loads, load);
    const double x0 = table.slews[i], x1 = table.slews[i + 1];
    const double y0 = table.loads[j], y1 = table.loads[j + 1];
    const double u = (slew - x0) / (x1 - x0);
    const double w = (load - y0) / (y1 - y0);
    const auto &v = table.values;
    return (1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i + 1][j] + (1 - u) * w * v[i][j + 1] + u * w * v[i + 1][j + 1];
}

std::vector<double> with_midpoints(const std::vector<double> &grid)
{
    std::vector<double> dense;
    for (size_t i = 0; i < grid.size(); ++i) {
        dense.push_back(grid[i]);
        if (i + 1 < grid.size())
            dense.push_back(round_index(0.5 * (grid[i] + grid[i + 1])));
    }
    return dense;
}

std::vector<Miss> interpolation_misses(const std::vector<double> &dense_slews, const std::vector<double> &dense_loads,
                                       const std::vector<std::vector<double>> &values, double relative, double absolute)
{
    if (dense_slews.size() % 2 == 0 || dense_loads.size() % 2 == 0 || values.size() != dense_slews.size())
        throw Error("Table", "a dense grid has an odd number of points on each axis");
    Table grid;
    for (size_t i = 0; i < dense_slews.size(); i += 2)
        grid.slews.push_back(dense_slews[i]);
    for (size_t j = 0; j < dense_loads.size(); j += 2)
        grid.loads.push_back(dense_loads[j]);
    for (size_t i = 0; i < dense_slews.size(); i += 2) {
        std::vector<double> row;
        if (values[i].size() != dense_loads.size())
            throw Error("Table", "a dense row does not match the load axis");
        for (size_t j = 0; j < dense_loads.size(); j += 2)
            row.push_back(values[i][j]);
        grid.values.push_back(row);
    }

    std::vector<Miss> misses;
    for (size_t i = 0; i < dense_slews.size(); ++i)
        for (size_t j = 0; j < dense_loads.size(); ++j) {
            if (i % 2 == 0 && j % 2 == 0)
                continue;
            const double simulated = values[i][j];
            const double error = interpolate(grid, dense_slews[i], dense_loads[j]) - simulated;
            const double bound = std::max(relative * std::fabs(simulated), absolute);
            if (std::fabs(error) <= bound)
                continue;
            const double excess = std::fabs(error) / bound;
            if (i % 2 == 1)
                misses.push_back({0, dense_slews[i], error, simulated, excess, dense_slews[i], dense_loads[j]});
            if (j % 2 == 1)
                misses.push_back({1, dense_loads[j], error, simulated, excess, dense_slews[i], dense_loads[j]});
        }
    return misses;
}

Refinement refine(const std::vector<double> &slews, const std::vector<double> &loads, std::vector<Miss> misses,
                  int max_points)
{
    Refinement result;
    result.slews = slews;
    result.loads = loads;
    std::stable_sort(misses.begin(), misses.end(), [](const Miss &a, const Miss &b) {
        return a.excess > b.excess;
    });
    for (const auto &miss : misses) {
        auto &axis = miss.axis == 0 ? result.slews : result.loads;
        if (contains(axis, miss.value))
            continue;
        if (static_cast<int>(axis.size()) >= max_points) {
            result.unresolved.push_back(miss);
            continue;
        }
        axis.push_back(miss.value);
        std::sort(axis.begin(), axis.end());
        result.changed = true;
    }
    return result;
}

}  // namespace amtis
