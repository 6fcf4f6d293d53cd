#include "strike/pulse.h"

#include "common/model.h"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace amtis {

namespace {

const double pi = 3.14159265358979323846;

std::string text(double value)
{
    std::ostringstream stream;
    stream << value;
    return stream.str();
}

void check_double_exponential(double ta, double tb)
{
    if (!std::isfinite(ta) || !std::isfinite(tb) || !(tb > 0) || !(ta > tb))
        throw Error("Pulse", "eq. 2 needs ta > tb > 0, got ta = " + text(ta) + " ps, tb = " + text(tb) + " ps");
}

void check_single(double tau)
{
    if (!std::isfinite(tau) || !(tau > 0))
        throw Error("Pulse", "eq. 3 needs tau > 0, got tau = " + text(tau) + " ps");
}

// fraction of the charge of eq. 2 that arrives after t
double tail_i1(double t, double ta, double tb)
{
    return std::exp(-t / ta) * (1 - tb * std::expm1(-t * (ta - tb) / (ta * tb)) / (ta - tb));
}

// fraction of the charge of eq. 3 that arrives after t (upper incomplete gamma of order 3/2)
double tail_i2(double t, double tau)
{
    const double x = t / tau;
    return std::erfc(std::sqrt(x)) + 2 * std::sqrt(x / pi) * std::exp(-x);
}

const double tail_limit = 1e-12;
const double charge_tolerance = 1e-10;

struct Piece {
    double from = 0, to = 0;
    double value = 0, error = 0;
};

// gauss 7 and kronrod 15 points on [-1, 1]; the gauss nodes are the odd kronrod nodes
const double kronrod_nodes[8] = {0.991455371120812639206854697526329, 0.949107912342758524526189684047851,
                                 0.864864423359769072789712788640926, 0.741531185599394439863864773280788,
                                 0.586087235467691130294144845693013, 0.405845151377397166906606412076961,
                                 0.207784955007898467600689403773245, 0.000000000000000000000000000000000};
const double kronrod_weights[8] = {0.022935322010529224963732008058970, 0.063092092629978553290700663189204,
                                   0.104790010322250183839876322541518, 0.140653259715525918745189590510238,
                                   0.169004726639267902826583426598550, 0.190350578064785409913256402421014,
                                   0.204432940075298892414161999234649, 0.209482141084727828012999174891714};
const double gauss_weights[4] = {0.129484966168869693270611432679082, 0.279705391489276667901467771423780,
                                 0.381830050505118944950369775488975, 0.417959183673469387755102040816327};

Piece kronrod(const std::function<double(double)> &f, double from, double to)
{
    const double centre = 0.5 * (from + to), half = 0.5 * (to - from);
    const double f_centre = f(centre);
    double kronrod_sum = kronrod_weights[7] * f_centre;
    double gauss_sum = gauss_weights[3] * f_centre;
    for (int i = 0; i < 7; ++i) {
        const double offset = half * kronrod_nodes[i];
        const double pair = f(centre - offset) + f(centre + offset);
        kronrod_sum += kronrod_weights[i] * pair;
        if (i % 2 == 1)
            gauss_sum += gauss_weights[i / 2] * pair;
    }
    Piece piece;
    piece.from = from;
    piece.to = to;
    piece.value = kronrod_sum * half;
    piece.error = std::fabs((kronrod_sum - gauss_sum) * half);
    return piece;
}

const size_t max_pieces = 5000;

}  // namespace

double pulse_i1(double t, double charge, double ta, double tb)
{
    check_double_exponential(ta, tb);
    if (t < 0)
        return 0;

    // exp(-t/ta) - exp(-t/tb) through expm1, so ta just above tb keeps its precision
    return charge / (ta - tb) * std::exp(-t / ta) * -std::expm1(-t * (ta - tb) / (ta * tb));
}

double pulse_i2(double t, double charge, double tau)
{
    check_single(tau);
    if (t < 0)
        return 0;
    return 2 * charge / (tau * std::sqrt(pi)) * std::sqrt(t / tau) * std::exp(-t / tau);
}

double integrate(const std::function<double(double)> &f, double from, double to, double relative_tolerance)
{
    if (!std::isfinite(from) || !std::isfinite(to))
        throw Error("Pulse", "integration limits must be finite, got " + text(from) + " and " + text(to));
    if (!(relative_tolerance > 0))
        throw Error("Pulse", "integration needs a positive relative tolerance");
    if (from == to)
        return 0;
    if (from > to)
        return -integrate(f, to, from, relative_tolerance);

    // always split the piece with the largest error estimate
    std::vector<Piece> pieces{kronrod(f, from, to)};
    for (;;) {
        double value = 0, error = 0;
        for (const Piece &piece : pieces) {
            value += piece.value;
            error += piece.error;
        }
        if (!std::isfinite(value) || !std::isfinite(error))
            throw Error("Pulse", "integrand is not finite on [" + text(from) + ", " + text(to) + "]");
        if (error <= relative_tolerance * std::fabs(value))
            return value;
        if (pieces.size() >= max_pieces)
            throw Error("Pulse", "integral on [" + text(from) + ", " + text(to) + "] not within relative " +
                                     text(relative_tolerance) + " after " + std::to_string(max_pieces) +
                                     " pieces, error estimate " + text(error) + " of " + text(value));

        auto worst = std::max_element(pieces.begin(), pieces.end(),
                                      [](const Piece &a, const Piece &b) { return a.error < b.error; });
        const Piece split = *worst;
        const double middle = 0.5 * (split.from + split.to);
        if (!(middle > split.from && middle < split.to))
            throw Error("Pulse", "integral on [" + text(from) + ", " + text(to) + "] needs a piece narrower than " +
                                     "double precision allows near t = " + text(middle));
        *worst = kronrod(f, split.from, middle);
        pieces.push_back(kronrod(f, middle, split.to));
    }
}

double pulse_charge_i1(double charge, double ta, double tb)
{
    check_double_exponential(ta, tb);
    double cut = ta;
    while (tail_i1(cut, ta, tb) >= tail_limit)
        cut += ta;
    return integrate([&](double t) { return pulse_i1(t, charge, ta, tb); }, 0, cut, charge_tolerance);
}

double pulse_charge_i2(double charge, double tau)
{
    check_single(tau);
    double cut = tau;
    while (tail_i2(cut, tau) >= tail_limit)
        cut += tau;
    return integrate([&](double t) { return pulse_i2(t, charge, tau); }, 0, cut, charge_tolerance);
}

double golden_section(const std::function<double(double)> &f, double low, double high, int steps)
{
    if (!std::isfinite(low) || !std::isfinite(high) || !(low < high) || steps < 0)
        throw Error("Pulse", "golden section needs low < high and steps >= 0, got [" + text(low) + ", " + text(high) +
                                 "] and " + std::to_string(steps) + " steps");
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double left = high - ratio * (high - low), right = low + ratio * (high - low);
    double f_left = f(left), f_right = f(right);

    for (int step = 0; step < steps; ++step) {
        if (f_left <= f_right) {
            high = right;
            right = left;
            f_right = f_left;
            left = high - ratio * (high - low);
            f_left = f(left);
        } else {
            low = left;
            left = right;
            f_left = f_right;
            right = low + ratio * (high - low);
            f_right = f(right);
        }
    }
    return f_left <= f_right ? left : right;
}

double pulse_difference(double ta, double tb, double tau)
{
    check_double_exponential(ta, tb);
    check_single(tau);

    // integrals of I1^2, I2^2 and I1 I2. The cross term is a difference quotient in ta and tb,
    // rewritten so that it does not cancel when ta is close to tb.
    const double square_i1 = 1 / (2 * (ta + tb));
    const double square_i2 = 1 / (pi * tau);
    const double u = ta * tau / (ta + tau), v = tb * tau / (tb + tau);
    const double cross = std::sqrt(tau) / ((ta + tau) * (tb + tau)) * (u + std::sqrt(u * v) + v) /
                         (std::sqrt(u) + std::sqrt(v));
    return square_i1 + square_i2 - 2 * cross;
}

double best_tau(double ta, double tb)
{
    check_double_exponential(ta, tb);

    // bracket around the tau whose mean arrival time (1.5 tau) equals that of eq. 2 (ta + tb).
    // The optimum lies between 0.85 and 1.09 of it for every ta/tb, and the difference has a
    // single minimum, so a factor of two either side is safe. 40 steps narrow the bracket below
    // 1e-8 of tau, which is as far as the flat minimum can be resolved in double precision.
    const double matched = (ta + tb) / 1.5;
    return golden_section([&](double tau) { return pulse_difference(ta, tb, tau); }, matched / 2, 2 * matched, 40);
}

TauFit paper_tau_fit()
{
    TauFit fit;
    fit.a = -0.0008;
    fit.b = 1.0552;
    fit.c = 0.562;
    fit.d = -0.0774;
    return fit;
}

double tau_of(const TauFit &fit, double ta, double tb) { return fit.a * tb * tb + fit.b * tb + fit.c * ta + fit.d; }

TauFit fit_tau(const std::vector<double> &ta, const std::vector<double> &tb, const std::vector<double> &tau)
{
    if (ta.size() != tb.size() || ta.size() != tau.size())
        throw Error("Pulse", "tau fit needs as many ta, tb and tau values, got " + std::to_string(ta.size()) + ", " +
                                 std::to_string(tb.size()) + " and " + std::to_string(tau.size()));
    if (ta.size() < 8)
        throw Error("Pulse", "tau fit needs at least 8 points for its 4 coefficients, got " + std::to_string(ta.size()));

    const Eigen::Index rows = static_cast<Eigen::Index>(ta.size());
    Eigen::MatrixXd design(rows, 4);
    Eigen::VectorXd target(rows);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const double x = ta[row], y = tb[row], z = tau[row];
        if (!std::isfinite(x) || !std::isfinite(y) || !std::isfinite(z))
            throw Error("Pulse", "tau fit point " + std::to_string(row) + " is not finite: ta = " + text(x) +
                                     ", tb = " + text(y) + ", tau = " + text(z));
        design.row(row) << y * y, y, x, 1;
        target(row) = z;
    }

    const auto qr = design.colPivHouseholderQr();
    if (qr.rank() < 4)
        throw Error("Pulse", "tau fit points do not fix all four coefficients (rank " + std::to_string(qr.rank()) + ")");
    const Eigen::VectorXd solution = qr.solve(target);

    TauFit fit;
    fit.a = solution(0);
    fit.b = solution(1);
    fit.c = solution(2);
    fit.d = solution(3);
    return fit;
}

TauRefit refit_tau()
{
    std::vector<double> ta, tb, tau;
    for (int i = 1; i <= 11; ++i)
        for (int j = 1; j <= 10; ++j) {
            ta.push_back(10.0 * i);
            tb.push_back(0.5 * j);
            tau.push_back(best_tau(ta.back(), tb.back()));
        }

    TauRefit refit;
    refit.fit = fit_tau(ta, tb, tau);
    refit.points = static_cast<int>(ta.size());

    const TauFit paper = paper_tau_fit();
    for (size_t k = 0; k < ta.size(); ++k) {
        const double fitted = tau_of(refit.fit, ta[k], tb[k]);
        refit.worst_against_optimum = std::max(refit.worst_against_optimum, std::fabs(fitted - tau[k]));
        refit.worst_against_paper = std::max(refit.worst_against_paper, std::fabs(fitted - tau_of(paper, ta[k], tb[k])));
    }
    return refit;
}

}  // namespace amtis
