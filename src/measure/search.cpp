#include "measure/search.h"

#include "common/model.h"

#include <cmath>
#include <sstream>
#include <utility>

namespace amtis {

namespace {

bool opposite(double a, double b) { return (a < 0 && b > 0) || (a > 0 && b < 0) || a == 0 || b == 0; }

std::string describe(double low, double f_low, double high, double f_high)
{
    std::ostringstream text;
    text << "f(" << low << ") = " << f_low << " and f(" << high << ") = " << f_high;
    return text.str();
}

}  // namespace

Bracket expand_bracket(const std::function<double(double)> &f, double low, double high, int max_expansions)
{
    Bracket bracket;
    bracket.low = low;
    bracket.f_low = f(low);
    bracket.high = high;
    bracket.f_high = f(high);
    int expansions = 0;
    while (!opposite(bracket.f_low, bracket.f_high)) {
        if (expansions == max_expansions)
            throw Error("SearchBracket", "no sign change after " + std::to_string(max_expansions) + " expansions: " +
                                             describe(bracket.low, bracket.f_low, bracket.high, bracket.f_high));
        bracket.low = bracket.high;
        bracket.f_low = bracket.f_high;
        bracket.high *= 2;
        bracket.f_high = f(bracket.high);
        ++expansions;
    }
    return bracket;
}

SearchResult brent(const std::function<double(double)> &f, const Bracket &bracket, double x_tolerance,
                   double f_tolerance, int max_steps)
{
    double a = bracket.low, fa = bracket.f_low;
    double b = bracket.high, fb = bracket.f_high;
    if (!opposite(fa, fb))
        throw Error("SearchBracket", "ends do not enclose a root: " + describe(a, fa, b, fb));
    SearchResult result;
    if (std::fabs(fa) <= f_tolerance || std::fabs(fb) <= f_tolerance) {
        result.x = std::fabs(fa) < std::fabs(fb) ? a : b;
        result.f = std::fabs(fa) < std::fabs(fb) ? fa : fb;
        return result;
    }

    if (std::fabs(fa) < std::fabs(fb)) {
        std::swap(a, b);
        std::swap(fa, fb);
    }
    double c = a, fc = fa, d = b - a, e = d;
    for (;;) {
        if (std::fabs(b - c) <= x_tolerance || std::fabs(fb) <= f_tolerance) {
            result.x = b;
            result.f = fb;
            return result;
        }
        if (result.steps == max_steps)
            throw Error("SearchSteps", "no convergence in " + std::to_string(max_steps) + " steps: bracket " +
                                           describe(std::min(b, c), b < c ? fb : fc, std::max(b, c), b < c ? fc : fb));

        const double middle = 0.5 * (c - b);
        double step;
        if (std::fabs(e) >= x_tolerance && std::fabs(fa) > std::fabs(fb)) {
            double p, q;
            const double s = fb / fa;
            if (a == c) {
                p = 2 * middle * s;
                q = 1 - s;
            } else {
                const double r = fb / fc, t = fa / fc;
                p = s * (2 * middle * t * (t - r) - (b - a) * (r - 1));
                q = (t - 1) * (r - 1) * (s - 1);
            }
            if (p > 0)
                q = -q;
            else
                p = -p;
            if (2 * p < std::min(3 * middle * q - std::fabs(x_tolerance * q), std::fabs(e * q))) {
                e = d;
                d = p / q;
            } else {
                d = middle;
                e = d;
            }
        } else {
            d = middle;
            e = d;
        }
        a = b;
        fa = fb;
        step = std::fabs(d) > x_tolerance / 2 ? d : (middle > 0 ? x_tolerance / 2 : -x_tolerance / 2);
        b += step;
        fb = f(b);
        ++result.steps;
        if ((fb > 0) == (fc > 0) && fb != 0) {
            c = a;
            fc = fa;
            d = b - a;
            e = d;
        }
        if (std::fabs(fc) < std::fabs(fb)) {
            a = b;
            b = c;
            c = a;
            fa = fb;
            fb = fc;
            fc = fa;
        }
    }
}

}  // namespace amtis
