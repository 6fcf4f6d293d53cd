#include "inversion/crossover.h"

#include "common/model.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace amtis {

namespace {

bool differ_in_sign(double a, double b) { return (a < 0 && b > 0) || (a > 0 && b < 0); }

std::string volts(double value)
{
    std::ostringstream text;
    text << value << " V";
    return text.str();
}

bool within(double x, double low, double high) { return x >= low && x <= high; }

// halves [left, right], whose ends differ in sign, until it is no wider than tolerance or middle_of gives no
// point strictly inside; the root is the last interval's midpoint
double narrow(const std::function<double(double)> &g, double left, double right, double g_left, double tolerance,
              const std::function<double(double, double)> &middle_of)
{
    while (right - left > tolerance) {
        const double middle = middle_of(left, right);
        if (middle <= left || middle >= right)
            break;
        const double g_middle = g(middle);
        if (!std::isfinite(g_middle))
            throw Error("Inversion", "the difference of the delays is not finite at " + volts(middle));
        if (g_middle == 0)
            return middle;
        if (differ_in_sign(g_left, g_middle))
            right = middle;
        else {
            left = middle;
            g_left = g_middle;
        }
    }
    return 0.5 * (left + right);
}

}  // namespace

double direct_vdd(double vdd) { return std::round(vdd / inversion_resolution) * inversion_resolution; }

std::vector<double> surface_roots(const std::function<double(double)> &g, double low, double high, double scan_step,
                                  double tolerance)
{
    if (!(high > low) || !(scan_step > 0) || !(tolerance > 0))
        throw Error("Inversion", "no range to seek a root in, from " + volts(low) + " to " + volts(high));
    const int steps = static_cast<int>(std::ceil((high - low) / scan_step));
    std::vector<double> roots;
    double a = low, ga = g(low);
    if (!std::isfinite(ga))
        throw Error("Inversion", "the difference of the delays is not finite at " + volts(low));
    if (ga == 0)
        roots.push_back(a);
    for (int k = 1; k <= steps; ++k) {
        const double b = k == steps ? high : low + (high - low) * k / steps;
        const double gb = g(b);
        if (!std::isfinite(gb))
            throw Error("Inversion", "the difference of the delays is not finite at " + volts(b));
        if (gb == 0)
            roots.push_back(b);
        else if (differ_in_sign(ga, gb))
            roots.push_back(narrow(g, a, b, ga, tolerance, [](double left, double right) { return 0.5 * (left + right); }));
        a = b;
        ga = gb;
    }
    return roots;
}

std::vector<double> bisect_roots(const std::function<double(double)> &g, const std::vector<double> &points, double tolerance)
{
    if (points.size() < 2)
        throw Error("Inversion", "a bracket needs two points or more");
    std::vector<double> vdds, values;
    for (double point : points) {
        const double vdd = direct_vdd(point);
        if (!vdds.empty() && !(vdd > vdds.back()))
            throw Error("Inversion", "the bracket points do not rise at " + volts(vdd));
        vdds.push_back(vdd);
        values.push_back(g(vdd));
        if (!std::isfinite(values.back()))
            throw Error("Inversion", "the difference of the delays is not finite at " + volts(vdd));
    }

    std::vector<double> roots;
    for (size_t k = 0; k < vdds.size(); ++k) {
        if (values[k] == 0 && (roots.empty() || roots.back() != vdds[k]))
            roots.push_back(vdds[k]);
        if (k + 1 == vdds.size() || !differ_in_sign(values[k], values[k + 1]))
            continue;
        roots.push_back(narrow(g, vdds[k], vdds[k + 1], values[k], tolerance,
                               [](double left, double right) { return direct_vdd(0.5 * (left + right)); }));
    }
    return roots;
}

double ratio_slope(double v_low, double hot_low, double cold_low, double v_high, double hot_high, double cold_high)
{
    if (!(hot_low > 0) || !(cold_low > 0) || !(hot_high > 0) || !(cold_high > 0)) {
        std::ostringstream text;
        text << "a delay at or below zero (" << hot_low << ", " << cold_low << " ns at " << v_low << " V; " << hot_high << ", "
             << cold_high << " ns at " << v_high << " V) has no ratio to take the slope of";
        throw Error("Inversion", text.str());
    }
    if (!(v_high > v_low))
        throw Error("Inversion", "the slope needs two distinct VDDs, low first");
    return std::fabs(std::log(hot_high / cold_high) - std::log(hot_low / cold_low)) / (v_high - v_low);
}

double crossover_window(double error, double slope, double least)
{
    if (!(error >= 0) || !std::isfinite(error))
        throw Error("Inversion", "the entry's error is not a finite number at or above zero");
    if (!(slope > 0))
        throw Error("Inversion", "the ratio of the delays does not change with VDD, so the window has no width");
    return std::max(2 * error / slope, least);
}

std::size_t pick_worst(const std::vector<double> &values)
{
    if (values.empty())
        throw Error("Inversion", "no values to pick the worst of");
    std::size_t pick = 0;
    for (std::size_t k = 1; k < values.size(); ++k)
        if (values[k] > values[pick])
            pick = k;
    return pick;
}

std::size_t pick_nearest(const std::vector<double> &roots, double x)
{
    if (roots.empty())
        throw Error("Inversion", "no roots to pick the nearest of");
    std::size_t pick = 0;
    for (std::size_t k = 1; k < roots.size(); ++k)
        if (std::fabs(roots[k] - x) < std::fabs(roots[pick] - x))
            pick = k;
    return pick;
}

CrossoverVerdict judge_crossovers(const std::vector<double> &model, const std::vector<double> &direct, double low, double high,
                                  double window)
{
    if (!(high > low) || !(window > 0))
        throw Error("Inversion", "no domain or window to judge crossovers in");
    CrossoverVerdict verdict;
    for (double root : model)
        if (within(root, low - window, high + window))
            verdict.model.push_back(root);
    for (double root : direct)
        if (within(root, low - window, high + window))
            verdict.direct.push_back(root);

    auto matched = [&](double root, const std::vector<double> &others) {
        return !others.empty() && std::fabs(others[pick_nearest(others, root)] - root) <= window;
    };
    bool inside = false;
    for (double root : verdict.direct)
        if (within(root, low, high)) {
            inside = true;
            ++verdict.crossovers;
            verdict.misses += matched(root, verdict.model) ? 0 : 1;
        }
    for (double root : verdict.model)
        if (within(root, low, high)) {
            inside = true;
            verdict.misses += matched(root, verdict.direct) ? 0 : 1;
        }

    if (verdict.misses > 0)
        verdict.verdict = "miss";
    else if (inside)
        verdict.verdict = "match";
    else if (!verdict.model.empty() || !verdict.direct.empty())
        verdict.verdict = "margin";
    else
        verdict.verdict = "none";
    return verdict;
}

}  // namespace amtis
