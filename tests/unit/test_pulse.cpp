#include "common/model.h"
#include "strike/pulse.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <functional>
#include <iomanip>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const std::vector<double> charges = {1.0, 3.7};

struct Points {
    std::vector<double> ta, tb, tau;
};

Points sampled(const TauFit &fit)
{
    Points points;
    for (double ta : {10.0, 40.0, 70.0, 110.0})
        for (double tb : {0.5, 1.5, 3.0, 5.0}) {
            points.ta.push_back(ta);
            points.tb.push_back(tb);
            points.tau.push_back(tau_of(fit, ta, tb));
        }
    return points;
}

}  // namespace

TEST(Pulse, DoubleExponentialCarriesItsCharge)
{
    for (double charge : charges)
        for (double ta : {10.0, 50.0, 110.0})
            for (double tb : {0.5, 2.0, 5.0})
                EXPECT_NEAR(pulse_charge_i1(charge, ta, tb), charge, 1e-6 * charge) << "ta " << ta << " tb " << tb;
}

TEST(Pulse, SingleExponentialCarriesItsCharge)
{
    for (double charge : charges)
        for (double tau : {1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0})
            EXPECT_NEAR(pulse_charge_i2(charge, tau), charge, 1e-6 * charge) << "tau " << tau;
}

TEST(Pulse, TaJustAboveTbCarriesItsCharge)
{
    // the limit of eq. 2 is Q t / ta^2 exp(-t/ta)
    const double ta = 10 + 1e-9, tb = 10;
    EXPECT_NEAR(pulse_i1(7, 1, ta, tb), 7 / 100.0 * std::exp(-0.7), 1e-9);
    EXPECT_NEAR(pulse_charge_i1(2, ta, tb), 2, 2e-6);
}

TEST(Pulse, NothingBeforeTheStrike)
{
    EXPECT_EQ(pulse_i1(-1, 1, 50, 2), 0);
    EXPECT_EQ(pulse_i2(-1, 1, 30), 0);
    EXPECT_EQ(pulse_i1(0, 1, 50, 2), 0);
    EXPECT_EQ(pulse_i2(0, 1, 30), 0);
    EXPECT_GT(pulse_i1(1, 1, 50, 2), 0);
    EXPECT_GT(pulse_i2(1, 1, 30), 0);
}

TEST(Pulse, BadTimes)
{
    expect_error([] { pulse_i1(1, 1, 2, 2); }, "Pulse");
    expect_error([] { pulse_i1(1, 1, 2, 5); }, "Pulse");
    expect_error([] { pulse_i1(1, 1, 50, 0); }, "Pulse");
    expect_error([] { pulse_i1(1, 1, 50, -1); }, "Pulse");
    expect_error([] { pulse_i2(1, 1, 0); }, "Pulse");
    expect_error([] { pulse_i2(1, 1, -5); }, "Pulse");
    expect_error([] { pulse_charge_i1(1, 5, 5); }, "Pulse");
    expect_error([] { pulse_charge_i2(1, 0); }, "Pulse");
}

TEST(Pulse, IntegrateKnownIntegrals)
{
    EXPECT_NEAR(integrate([](double x) { return x * x * x; }, 0, 2, 1e-12), 4, 1e-12);
    EXPECT_NEAR(integrate([](double x) { return std::exp(x); }, 0, 1, 1e-12), std::exp(1.0) - 1, 1e-12);
    EXPECT_NEAR(integrate([](double x) { return std::sqrt(x); }, 0, 1, 1e-10), 2.0 / 3.0, 1e-10);
    EXPECT_NEAR(integrate([](double x) { return std::cos(x); }, 1, 0, 1e-12), -std::sin(1.0), 1e-12);
    EXPECT_EQ(integrate([](double x) { return x; }, 3, 3, 1e-12), 0);
}

TEST(Pulse, IntegrateNonFinite)
{
    expect_error([] { integrate([](double) { return std::nan(""); }, 0, 1, 1e-8); }, "Pulse");
    expect_error([] { integrate([](double x) { return x; }, 0, std::numeric_limits<double>::infinity(), 1e-8); },
                 "Pulse");
}

TEST(Pulse, GoldenSectionInside)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return (x - 0.37) * (x - 0.37) + 1; };

    const double x = golden_section(f, 0, 1, 60);

    EXPECT_NEAR(x, 0.37, 1e-7);
    EXPECT_EQ(evaluations, 62);
}

TEST(Pulse, GoldenSectionNearEitherEnd)
{
    auto near_low = [](double x) { return (x - 1e-4) * (x - 1e-4); };
    auto near_high = [](double x) { return (x - 0.9999) * (x - 0.9999); };

    EXPECT_NEAR(golden_section(near_low, 0, 1, 60), 1e-4, 1e-7);
    EXPECT_NEAR(golden_section(near_high, 0, 1, 60), 0.9999, 1e-7);
}

TEST(Pulse, GoldenSectionOnAnEnd)
{
    // the ends are never evaluated, so the answer approaches them within the last bracket
    EXPECT_LT(golden_section([](double x) { return x; }, 2, 3, 50), 2 + 1e-9);
    EXPECT_GT(golden_section([](double x) { return -x; }, 2, 3, 50), 3 - 1e-9);
}

TEST(Pulse, GoldenSectionNoSteps)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return x; };

    const double x = golden_section(f, 0, 1, 0);

    EXPECT_EQ(evaluations, 2);
    EXPECT_NEAR(x, (3 - std::sqrt(5.0)) / 2, 1e-15);
}

TEST(Pulse, GoldenSectionBadBracket)
{
    auto f = [](double x) { return x * x; };
    expect_error([&] { golden_section(f, 1, 1, 10); }, "Pulse");
    expect_error([&] { golden_section(f, 1, 0, 10); }, "Pulse");
    expect_error([&] { golden_section(f, 0, 1, -1); }, "Pulse");
}

TEST(Pulse, DifferenceMatchesNumericIntegral)
{
    for (double ta : {10.0, 50.0, 110.0})
        for (double tb : {0.5, 5.0})
            for (double tau : {3.0, 30.0, 90.0}) {
                auto squared = [&](double t) {
                    const double gap = pulse_i1(t, 1, ta, tb) - pulse_i2(t, 1, tau);
                    return gap * gap;
                };
                const double numeric = integrate(squared, 0, 40 * std::max(ta, tau), 1e-10);
                EXPECT_NEAR(pulse_difference(ta, tb, tau), numeric, 1e-7 * numeric)
                    << "ta " << ta << " tb " << tb << " tau " << tau;
            }
}

TEST(Pulse, BestTauIsTheMinimum)
{
    for (double ta : {10.0, 60.0, 110.0})
        for (double tb : {0.5, 5.0}) {
            const double tau = best_tau(ta, tb);
            const double at_best = pulse_difference(ta, tb, tau);
            EXPECT_LT(at_best, pulse_difference(ta, tb, tau * 1.001));
            EXPECT_LT(at_best, pulse_difference(ta, tb, tau * 0.999));
        }
}

TEST(Pulse, BestTauWithTaJustAboveTb)
{
    const double close = best_tau(10 + 1e-9, 10);
    const double apart = best_tau(10 + 1e-4, 10);

    EXPECT_TRUE(std::isfinite(close));
    EXPECT_NEAR(close, apart, 1e-4);
    expect_error([] { best_tau(10, 10); }, "Pulse");
    expect_error([] { best_tau(5, 10); }, "Pulse");
}

TEST(Pulse, FitRecoversKnownCoefficients)
{
    TauFit known;
    known.a = 0.013;
    known.b = 0.91;
    known.c = 0.55;
    known.d = -0.21;
    const Points points = sampled(known);

    const TauFit fit = fit_tau(points.ta, points.tb, points.tau);

    EXPECT_NEAR(fit.a, known.a, 1e-10);
    EXPECT_NEAR(fit.b, known.b, 1e-10);
    EXPECT_NEAR(fit.c, known.c, 1e-10);
    EXPECT_NEAR(fit.d, known.d, 1e-10);
}

TEST(Pulse, FitTooFewPoints)
{
    Points points = sampled(paper_tau_fit());
    points.ta.resize(7);
    points.tb.resize(7);
    points.tau.resize(7);

    expect_error([&] { fit_tau(points.ta, points.tb, points.tau); }, "Pulse");
}

TEST(Pulse, FitUnequalSizes)
{
    Points points = sampled(paper_tau_fit());
    points.tau.pop_back();

    expect_error([&] { fit_tau(points.ta, points.tb, points.tau); }, "Pulse");
}

TEST(Pulse, FitNotANumber)
{
    Points points = sampled(paper_tau_fit());
    points.tb[3] = std::nan("");

    expect_error([&] { fit_tau(points.ta, points.tb, points.tau); }, "Pulse");
}

TEST(Pulse, FitSingleTb)
{
    Points points = sampled(paper_tau_fit());
    for (double &tb : points.tb)
        tb = 2;

    expect_error([&] { fit_tau(points.ta, points.tb, points.tau); }, "Pulse");
}

TEST(Pulse, RefitAgainstPaper)
{
    const auto start = std::chrono::steady_clock::now();
    const TauRefit refit = refit_tau();
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const TauFit paper = paper_tau_fit();

    std::cout << std::fixed << std::setprecision(4) << "eq. 4 refit    a " << refit.fit.a << "  b " << refit.fit.b
              << "  c " << refit.fit.c << "  d " << refit.fit.d << "\n"
              << "eq. 4 paper    a " << paper.a << "  b " << paper.b << "  c " << paper.c << "  d " << paper.d
              << "\n"
              << "worst |refit - optimum| " << refit.worst_against_optimum << " ps, worst |refit - paper| "
              << refit.worst_against_paper << " ps over " << refit.points << " points, " << std::setprecision(6)
              << seconds << " s\n";

    EXPECT_EQ(refit.points, 110);
    for (double coefficient : {refit.fit.a, refit.fit.b, refit.fit.c, refit.fit.d})
        EXPECT_TRUE(std::isfinite(coefficient));
    EXPECT_LT(refit.worst_against_optimum, 1.0);
    EXPECT_LT(refit.worst_against_paper, 1.0);
    EXPECT_LT(seconds, 0.5);
}
