#include "common/model.h"
#include "surrogate/fit.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const TrainingGrid tt = {{1.35, 1.47, 1.65, 1.87, 2.00}, {-45, 0, 45, 100, 150}};

// the fit's own scaling of VDD and T over the tt grid
double scaled_vdd(double vdd) { return (2 * vdd - 1.35 - 2.00) / (2.00 - 1.35); }
double scaled_temp(double temp) { return (2 * temp + 45 - 150) / (150 + 45); }

double quadratic(const std::vector<double> &b, double v, double t)
{
    return b[0] + b[1] * v + b[2] * t + b[3] * v * t + b[4] * v * v + b[5] * t * t;
}

std::vector<Sample> sampled(const TrainingGrid &grid, const std::function<double(double, double)> &f)
{
    std::vector<Sample> samples;
    for (double vdd : grid.vdds)
        for (double temp : grid.temps)
            samples.push_back({vdd, temp, f(vdd, temp)});
    return samples;
}

void expect_coefficients(const Surface &surface, const std::vector<double> &expected)
{
    ASSERT_EQ(surface.coefficients.size(), expected.size()) << surface.form.text();
    for (size_t i = 0; i < expected.size(); ++i)
        EXPECT_NEAR(surface.coefficients[i], expected[i], 1e-9 * std::fabs(expected[i])) << i;
}

const std::vector<double> delay_terms = {0.8, -0.25, 0.12, -0.03, 0.05, 0.01};

double delay(double vdd, double temp) { return quadratic(delay_terms, scaled_vdd(vdd), scaled_temp(temp)); }

const std::string entry = "clkinvkapwr_2 rise_transition A Y [2][3]";

// about 20 ps, so the 1 ps floor sets the bound everywhere
double small_delay(double vdd, double temp)
{
    return quadratic({0.02, 0.006, -0.002, 0.001, 0.002, 0.0005}, scaled_vdd(vdd), scaled_temp(temp));
}

// a spike of size ps at 1.65 V, 45 C, the centre of the grid
std::vector<Sample> spiked(double ps)
{
    auto samples = sampled(tt, small_delay);
    for (auto &sample : samples)
        if (sample.vdd == 1.65 && sample.temp == 45)
            sample.value += ps * 1e-3;
    return samples;
}

// the same spike on a flat 20 ps delay, which every form reproduces, so the held-out spike sets the score
std::vector<Sample> spiked_flat(double ps)
{
    auto samples = sampled(tt, [](double, double) { return 0.02; });
    for (auto &sample : samples)
        if (sample.vdd == 1.65 && sample.temp == 45)
            sample.value += ps * 1e-3;
    return samples;
}

}  // namespace

// forms and family

TEST(Fit, FamilySizes)
{
    EXPECT_EQ(form_family(FigureKind::delay).size(), 128u);
    EXPECT_EQ(form_family(FigureKind::positive).size(), 64u);
    for (const auto &form : form_family(FigureKind::positive))
        EXPECT_EQ(form.transform, Transform::log);
}

TEST(Fit, FormTermsAndText)
{
    const Form form{Transform::shifted_log, Coordinate::inverse_overdrive, extra_v3 | extra_t3};

    EXPECT_EQ(form.terms(), 8);
    EXPECT_EQ(form.text(), "shifted_log inverse_overdrive v^3 t^3");
    EXPECT_EQ(Form{}.terms(), 6);
    EXPECT_EQ(Form{}.text(), "linear vdd");
}

// recovering known surfaces

TEST(Fit, QuadraticInVddRecovered)
{
    const Surface surface = fit_entry(tt, sampled(tt, delay), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_EQ(surface.form.transform, Transform::linear);
    EXPECT_EQ(surface.form.coordinate, Coordinate::vdd);
    EXPECT_EQ(surface.form.extras, 0u);
    expect_coefficients(surface, delay_terms);
    EXPECT_FALSE(surface.direct);
    EXPECT_DOUBLE_EQ(surface.v_low, 1.35);
    EXPECT_DOUBLE_EQ(surface.v_high, 2.00);
    EXPECT_DOUBLE_EQ(surface.t_low, -45);
    EXPECT_DOUBLE_EQ(surface.t_high, 150);
}

TEST(Fit, RoundedQuadraticGainsNoTerm)
{
    // printed to 0.1 fs, as a results file would hold it
    const auto samples = sampled(tt, [](double vdd, double temp) { return std::round(delay(vdd, temp) * 1e7) / 1e7; });

    const Surface surface = fit_entry(tt, samples, FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_EQ(surface.form.extras, 0u) << surface.form.text();
    EXPECT_EQ(surface.form.coordinate, Coordinate::vdd) << surface.form.text();
}

TEST(Fit, CubicInVoltageTakesCube)
{
    const auto cubic = [](double vdd, double temp) {
        const double v = scaled_vdd(vdd);
        return delay(vdd, temp) + 0.08 * v * v * v;
    };

    const Surface surface = fit_entry(tt, sampled(tt, cubic), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_EQ(surface.form.transform, Transform::linear) << surface.form.text();
    EXPECT_EQ(surface.form.coordinate, Coordinate::vdd) << surface.form.text();
    EXPECT_EQ(surface.form.extras, extra_v3) << surface.form.text();
    expect_coefficients(surface, {0.8, -0.25, 0.12, -0.03, 0.05, 0.01, 0.08});
    EXPECT_GT(form_score(tt, sampled(tt, cubic), Form{}, 0.05, Share{}), 1.0);
}

TEST(Fit, QuadraticInInverseOverdrive)
{
    const double low = 1 / (2.00 - 0.6), high = 1 / (1.35 - 0.6);
    const auto f = [&](double vdd, double temp) {
        const double v = (2 / (vdd - 0.6) - low - high) / (high - low);
        return quadratic({0.6, 0.3, 0.05, 0.02, 0.04, -0.01}, v, scaled_temp(temp));
    };

    const Surface surface = fit_entry(tt, sampled(tt, f), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_EQ(surface.form.coordinate, Coordinate::inverse_overdrive) << surface.form.text();
    EXPECT_EQ(surface.form.extras, 0u) << surface.form.text();
    EXPECT_DOUBLE_EQ(surface.v_low, low);
    EXPECT_DOUBLE_EQ(surface.v_high, high);
    expect_coefficients(surface, {0.6, 0.3, 0.05, 0.02, 0.04, -0.01});
}

TEST(Fit, LogOfPositiveFigureRecovered)
{
    const std::vector<double> q = {-1.2, -0.35, 0.08, -0.02, 0.06, 0.01};
    const auto f = [&](double vdd, double temp) { return std::exp(quadratic(q, scaled_vdd(vdd), scaled_temp(temp))); };

    const Surface surface = fit_entry(tt, sampled(tt, f), FigureKind::positive, 0, Share{}, entry);

    EXPECT_EQ(surface.form.transform, Transform::log);
    EXPECT_EQ(surface.form.coordinate, Coordinate::vdd);
    EXPECT_EQ(surface.form.extras, 0u);
    expect_coefficients(surface, q);
    EXPECT_NEAR(surface.predict(1.5, 20), f(1.5, 20), 1e-12);
}

TEST(Fit, CapacitanceWithoutFloorRecovered)
{
    // pF, with no absolute part in the bound
    const std::vector<double> q = {std::log(0.0021), 0.04, 0.01, 0.002, -0.003, 0.001};
    const auto f = [&](double vdd, double temp) { return std::exp(quadratic(q, scaled_vdd(vdd), scaled_temp(temp))); };

    const Surface surface = fit_entry(tt, sampled(tt, f), FigureKind::positive, 0, Share{0.03, 0}, entry);

    EXPECT_EQ(surface.form.text(), "log vdd");
    expect_coefficients(surface, q);
    EXPECT_LT(surface.score, 1e-6);
}

TEST(Fit, ShiftedLogDelayRecovered)
{
    const double offset = 0.5 * 0.12 / 0.6;
    const std::vector<double> q = {-0.9, -0.45, 0.1, -0.04, 0.07, 0.015};
    const auto f = [&](double vdd, double temp) {
        return std::exp(quadratic(q, scaled_vdd(vdd), scaled_temp(temp))) - offset;
    };

    const Surface surface = fit_entry(tt, sampled(tt, f), FigureKind::delay, offset, Share{}, entry);

    EXPECT_EQ(surface.form.transform, Transform::shifted_log);
    EXPECT_EQ(surface.form.coordinate, Coordinate::vdd);
    EXPECT_EQ(surface.form.extras, 0u);
    EXPECT_DOUBLE_EQ(surface.offset, offset);
    expect_coefficients(surface, q);
    EXPECT_NEAR(surface.predict(1.72, 80), f(1.72, 80), 1e-12);
}

TEST(Fit, DelayChangingSignStaysLinear)
{
    // +0.35 ns at 1.35 V, 150 C down to -0.06 ns at 2.00 V, -45 C
    const auto f = [](double vdd, double temp) {
        return 0.36 * std::pow(vdd - 0.6, -1.3) * (1 + 0.0015 * (temp - 25)) - 0.27;
    };
    const double offset = 0.5 * 0.06 / 0.6;
    const auto samples = sampled(tt, f);

    const Surface surface = fit_entry(tt, samples, FigureKind::delay, offset, Share{}, entry);

    EXPECT_EQ(surface.form.transform, Transform::linear) << surface.form.text();
    EXPECT_EQ(form_score(tt, samples, Form{Transform::shifted_log, Coordinate::vdd, 0}, offset, Share{}),
              std::numeric_limits<double>::infinity());
    for (double vdd : {1.40, 1.55, 1.76, 1.95})
        for (double temp : {-30.0, 20.0, 70.0, 130.0})
            EXPECT_NEAR(surface.predict(vdd, temp), f(vdd, temp), 1e-3) << vdd << " V " << temp << " C";
    EXPECT_GT(f(1.35, 150), 0.34);
    EXPECT_LT(f(2.00, -45), -0.05);
}

// direct marking

TEST(FitMiss, SpikeJustAboveShareIsDirect)
{
    const Surface surface = fit_entry(tt, spiked(1.02), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_NEAR(surface.score, 1.02, 1e-6);
    EXPECT_TRUE(surface.direct);
    EXPECT_EQ(surface.coefficients.size(), 6u);
}

TEST(FitMiss, SpikeJustBelowShareIsNotDirect)
{
    const Surface surface = fit_entry(tt, spiked(0.98), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_NEAR(surface.score, 0.98, 1e-6);
    EXPECT_FALSE(surface.direct);
}

TEST(Fit, SpikeOnFlatDelayJustAboveShareIsDirect)
{
    const Surface surface = fit_entry(tt, spiked_flat(1.02), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_NEAR(surface.score, 1.02, 1e-6);
    EXPECT_TRUE(surface.direct);
    EXPECT_EQ(surface.form.text(), "linear vdd");
}

TEST(Fit, SpikeOnFlatDelayJustBelowShareIsNotDirect)
{
    const Surface surface = fit_entry(tt, spiked_flat(0.98), FigureKind::delay, 0.05, Share{}, entry);

    EXPECT_NEAR(surface.score, 0.98, 1e-6);
    EXPECT_FALSE(surface.direct);
    EXPECT_EQ(surface.form.text(), "linear vdd");
}

// selection

TEST(Fit, FewerTermsWinWithinWindow)
{
    const Form cubic{Transform::linear, Coordinate::vdd, extra_v3};
    const Form plain{Transform::linear, Coordinate::inverse_vdd, 0};

    EXPECT_EQ(pick_form({cubic, plain}, {0.10, 0.14}), 1u);
    EXPECT_EQ(pick_form({plain, cubic}, {0.14, 0.10}), 0u);
    EXPECT_EQ(pick_form({cubic, plain}, {0.10, 0.16}), 0u);
    EXPECT_EQ(pick_form({plain, cubic}, {0.16, 0.10}), 1u);
}

TEST(Fit, EqualTermsTakeLowerScoreThenListing)
{
    const Form first{Transform::linear, Coordinate::vdd, 0};
    const Form second{Transform::shifted_log, Coordinate::log_overdrive, 0};

    EXPECT_EQ(pick_form({first, second}, {0.12, 0.10}), 1u);
    EXPECT_EQ(pick_form({second, first}, {0.10, 0.12}), 0u);
    EXPECT_EQ(pick_form({first, second}, {0.10, 0.10}), 0u);
    EXPECT_EQ(pick_form({second, first}, {0.10, 0.10}), 0u);
}

TEST(Fit, NoAdmissibleFormInPick)
{
    const double never = std::numeric_limits<double>::infinity();

    expect_error([never] { pick_form({Form{}}, {never}); }, "TooFewPoints");
    EXPECT_EQ(pick_form({Form{}, Form{}}, {never, 3.0}), 1u);
}

TEST(Fit, FoldTooSmallRulesFormOut)
{
    // 16 points, so each fold keeps 12: enough for six terms, not for seven
    const TrainingGrid small = {{1.35, 1.55, 1.80, 2.00}, {-45, 20, 85, 150}};
    const auto samples = sampled(small, delay);

    EXPECT_TRUE(std::isfinite(form_score(small, samples, Form{}, 0.05, Share{})));
    EXPECT_EQ(form_score(small, samples, Form{Transform::linear, Coordinate::vdd, extra_t3}, 0.05, Share{}),
              std::numeric_limits<double>::infinity());
    EXPECT_EQ(fit_entry(small, samples, FigureKind::delay, 0.05, Share{}, entry).form.terms(), 6);
}

// bad training data

TEST(Fit, NonPositiveTransition)
{
    auto samples = sampled(tt, [](double, double) { return 0.2; });
    samples[7].value = 0;
    expect_error([&] { fit_entry(tt, samples, FigureKind::positive, 0, Share{}, entry); }, "NonPositive", entry);

    samples[7].value = -0.01;
    expect_error([&] { fit_entry(tt, samples, FigureKind::positive, 0, Share{}, entry); }, "NonPositive", entry);
}

TEST(Fit, ThreeByThreeGridTooFewPoints)
{
    const TrainingGrid small = {{1.35, 1.65, 2.00}, {-45, 45, 150}};

    expect_error([&] { fit_entry(small, sampled(small, delay), FigureKind::delay, 0.05, Share{}, entry); },
                 "TooFewPoints", entry);
}

TEST(Fit, MissingPoint)
{
    auto samples = sampled(tt, delay);
    samples.erase(samples.begin() + 12);   // 1.65 V, 45 C
    expect_error([&] { fit_entry(tt, samples, FigureKind::delay, 0.05, Share{}, entry); }, "MissingPoint",
                 "1.65 V, 45 C");
}

TEST(Fit, NotFiniteValueIsMissing)
{
    auto samples = sampled(tt, delay);
    samples[3].value = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { fit_entry(tt, samples, FigureKind::delay, 0.05, Share{}, entry); }, "MissingPoint",
                 "1.35 V, 100 C");
}

TEST(Fit, PointOffGrid)
{
    auto samples = sampled(tt, delay);
    samples.push_back({2.30, 45, 0.5});
    expect_error([&] { fit_entry(tt, samples, FigureKind::delay, 0.05, Share{}, entry); }, "TrainingPoint",
                 "2.3 V, 45 C");
}

TEST(Fit, DuplicatePoint)
{
    auto samples = sampled(tt, delay);
    samples.push_back({1.47, 0, delay(1.47, 0)});
    expect_error([&] { fit_entry(tt, samples, FigureKind::delay, 0.05, Share{}, entry); }, "TrainingPoint",
                 "1.47 V, 0 C");
}

TEST(Fit, FitFormOnNonPositiveLog)
{
    auto samples = sampled(tt, delay);
    samples[0].value = -0.1;
    expect_error([&] { fit_form(tt, samples, Form{Transform::log, Coordinate::vdd, 0}, 0); }, "NonPositive");
}

// stored surfaces

TEST(Surface, JsonRoundTripPredictsAlike)
{
    const auto cubic = [](double vdd, double temp) {
        const double v = scaled_vdd(vdd), t = scaled_temp(temp);
        return std::exp(quadratic({-0.7, -0.4, 0.1, 0.01, 0.05, 0.02}, v, t) + 0.03 * v * v * v) - 0.05;
    };
    const Surface surface = fit_entry(tt, sampled(tt, cubic), FigureKind::delay, 0.05, Share{}, entry);

    const Surface back = surface_from_json(nlohmann::json::parse(to_json(surface).dump()));

    EXPECT_EQ(back.form.text(), surface.form.text());
    EXPECT_EQ(back.direct, surface.direct);
    EXPECT_EQ(back.score, surface.score);
    for (double vdd : {1.35, 1.52, 1.81, 2.0})
        for (double temp : {-45.0, 12.5, 77.0, 150.0})
            EXPECT_EQ(back.predict(vdd, temp), surface.predict(vdd, temp)) << vdd << " V " << temp << " C";
}

TEST(Surface, JsonWords)
{
    Surface surface = fit_form(tt, sampled(tt, delay), Form{Transform::linear, Coordinate::log_overdrive,
                                                           extra_v2t | extra_vt2}, 0);
    const auto json = to_json(surface);

    EXPECT_EQ(json.at("transform"), "linear");
    EXPECT_EQ(json.at("coordinate"), "log_overdrive");
    EXPECT_EQ(json.at("extras"), nlohmann::json({"v^2t", "vt^2"}));
    EXPECT_EQ(json.at("coefficients").size(), 8u);
    EXPECT_EQ(json.at("direct"), false);
}

TEST(Surface, GarbledJson)
{
    const auto json = to_json(fit_entry(tt, sampled(tt, delay), FigureKind::delay, 0.05, Share{}, entry));

    auto missing = json;
    missing.erase("coefficients");
    expect_error([&] { surface_from_json(missing); }, "Model", "coefficients");

    auto unknown = json;
    unknown["coordinate"] = "sqrt_vdd";
    expect_error([&] { surface_from_json(unknown); }, "Model", "sqrt_vdd");

    auto short_list = json;
    short_list["coefficients"].erase(0);
    expect_error([&] { surface_from_json(short_list); }, "Model");

    auto bad_extra = json;
    bad_extra["extras"] = {"v^4"};
    expect_error([&] { surface_from_json(bad_extra); }, "Model", "v^4");

    auto text = json;
    text["scaling"]["t_low"] = "cold";
    expect_error([&] { surface_from_json(text); }, "Model", "t_low");

    expect_error([] { surface_from_json(nlohmann::json::array()); }, "Model");
}
