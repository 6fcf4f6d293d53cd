#pragma once

#include <functional>

namespace amtis {

struct Bracket {
    double low = 0, f_low = 0;
    double high = 0, f_high = 0;
};

struct SearchResult {
    double x = 0;
    double f = 0;
    int steps = 0;              // evaluations after the bracket ends
};

// simulates low and high first; while f keeps its sign at high, low moves to high and high
// doubles, at most max_expansions times. An end that does not bracket a root is SearchBracket.
Bracket expand_bracket(const std::function<double(double)> &f, double low, double high, int max_expansions);

// Brent's method one evaluation at a time, so that the searches of several instances can
// share each transient; the steps are exactly those of brent()
class BrentSearch {
public:
    BrentSearch(const Bracket &bracket, double x_tolerance, double f_tolerance, int max_steps);

    bool done() const { return done_; }
    double next() const;            // the x to simulate next
    void feed(double f);            // f at next(); SearchSteps once max_steps pass without convergence
    SearchResult result() const;

private:
    void prepare();

    double a_, fa_, b_, fb_, c_ = 0, fc_ = 0, d_ = 0, e_ = 0;
    double x_tolerance_, f_tolerance_;
    int max_steps_;
    double next_ = 0;
    bool done_ = false;
    SearchResult result_;
};

// Brent's method (secant and inverse quadratic steps guarded by bisection) on a bracket whose
// ends are already simulated. Stops when the bracket is narrower than x_tolerance or
// |f| <= f_tolerance; more than max_steps evaluations is SearchSteps.
SearchResult brent(const std::function<double(double)> &f, const Bracket &bracket, double x_tolerance,
                   double f_tolerance, int max_steps);

}  // namespace amtis
