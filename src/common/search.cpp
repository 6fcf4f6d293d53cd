#include "common/search.h"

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

BrentSearch::BrentSearch(const Bracket &bracket, double x_tolerance, double f_tolerance, int max_steps)
    : a_(bracket.low), fa_(bracket.f_low), b_(bracket.high), fb_(bracket.f_high), x_tolerance_(x_tolerance),
      f_tolerance_(f_tolerance), max_steps_(max_steps)
{
    if (!opposite(fa_, fb_))
        throw Error("SearchBracket", "ends do not enclose a root: " + describe(a_, fa_, b_, fb_));
    if (std::fabs(fa_) <= f_tolerance || std::fabs(fb_) <= f_tolerance) {
        result_.x = std::fabs(fa_) < std::fabs(fb_) ? a_ : b_;
        result_.f = std::fabs(fa_) < std::fabs(fb_) ? fa_ : fb_;
        done_ = true;
        return;
    }
    if (std::fabs(fa_) < std::fabs(fb_)) {
        std::swap(a_, b_);
        std::swap(fa_, fb_);
    }
    c_ = a_;
    fc_ = fa_;
    d_ = b_ - a_;
    e_ = d_;
    prepare();
}

void BrentSearch::prepare()
{
    if (std::fabs(b_ - c_) <= x_tolerance_ || std::fabs(fb_) <= f_tolerance_) {
        result_.x = b_;
        result_.f = fb_;
        done_ = true;
        return;
    }
    if (result_.steps == max_steps_)
        throw Error("SearchSteps", "no convergence in " + std::to_string(max_steps_) + " steps: bracket " +
                                       describe(std::min(b_, c_), b_ < c_ ? fb_ : fc_, std::max(b_, c_), b_ < c_ ? fc_ : fb_));

    const double middle = 0.5 * (c_ - b_);
    if (std::fabs(e_) >= x_tolerance_ && std::fabs(fa_) > std::fabs(fb_)) {
        double p, q;
        const double s = fb_ / fa_;
        if (a_ == c_) {
            p = 2 * middle * s;
            q = 1 - s;
        } else {
            const double r = fb_ / fc_, t = fa_ / fc_;
            p = s * (2 * middle * t * (t - r) - (b_ - a_) * (r - 1));
            q = (t - 1) * (r - 1) * (s - 1);
        }
        if (p > 0)
            q = -q;
        else
            p = -p;
        if (2 * p < std::min(3 * middle * q - std::fabs(x_tolerance_ * q), std::fabs(e_ * q))) {
            e_ = d_;
            d_ = p / q;
        } else {
            d_ = middle;
            e_ = d_;
        }
    } else {
        d_ = middle;
        e_ = d_;
    }
    a_ = b_;
    fa_ = fb_;
    next_ = b_ + (std::fabs(d_) > x_tolerance_ / 2 ? d_ : (middle > 0 ? x_tolerance_ / 2 : -x_tolerance_ / 2));
}

double BrentSearch::next() const
{
    if (done_)
        throw Error("Search", "the search has ended");
    return next_;
}

void BrentSearch::feed(double f)
{
    if (done_)
        throw Error("Search", "the search has ended");
    b_ = next_;
    fb_ = f;
    ++result_.steps;
    if ((fb_ > 0) == (fc_ > 0) && fb_ != 0) {
        c_ = a_;
        fc_ = fa_;
        d_ = b_ - a_;
        e_ = d_;
    }
    if (std::fabs(fc_) < std::fabs(fb_)) {
        a_ = b_;
        b_ = c_;
        c_ = a_;
        fa_ = fb_;
        fb_ = fc_;
        fc_ = fa_;
    }
    prepare();
}

SearchResult BrentSearch::result() const
{
    if (!done_)
        throw Error("Search", "the search has not ended");
    return result_;
}

SearchResult brent(const std::function<double(double)> &f, const Bracket &bracket, double x_tolerance,
                   double f_tolerance, int max_steps)
{
    BrentSearch search(bracket, x_tolerance, f_tolerance, max_steps);
    while (!search.done())
        search.feed(f(search.next()));
    return search.result();
}

}  // namespace amtis
