#include "common/halton.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <utility>
#include <vector>

using namespace amtis;

namespace {

const std::vector<double> training_temps = {-45, 0, 45, 100, 150};

std::vector<std::pair<double, double>> drawn(const std::vector<double> &columns, double low, double high)
{
    DrawRule rule;
    rule.columns = columns;
    rule.rows = training_temps;
    rule.vdd_low = low;
    rule.vdd_high = high;
    std::vector<std::pair<double, double>> points;
    for (const auto &point : draw_validation_points(rule))
        points.emplace_back(point.vdd, point.temp);
    return points;
}

DrawRule one_column(double column, double row)
{
    DrawRule rule;
    rule.columns = {column};
    rule.rows = {row};
    rule.vdd_low = 1.40;
    rule.vdd_high = 1.60;
    return rule;
}

}  // namespace

TEST(Halton, RadicalInverse)
{
    EXPECT_DOUBLE_EQ(radical_inverse(1, 2), 0.5);
    EXPECT_DOUBLE_EQ(radical_inverse(6, 2), 0.375);
    EXPECT_DOUBLE_EQ(radical_inverse(5, 3), 7.0 / 9);
    EXPECT_DOUBLE_EQ(radical_inverse(7, 5), 11.0 / 25);
    expect_error([&] { radical_inverse(1, 1); }, "Halton");
}

// the validation table of the architecture's Surrogate section, all three processes
TEST(Halton, ReproducesTheTableOfEveryProcess)
{
    using Points = std::vector<std::pair<double, double>>;
    EXPECT_EQ(drawn({1.35, 1.47, 1.56, 1.65, 1.76, 1.87, 2.00}, 1.40, 1.95),
              (Points{{1.67, 23}, {1.54, 87}, {1.81, -19}, {1.61, 2}, {1.88, 66}, {1.43, 129}, {1.44, -40}, {1.69, 150}}));
    EXPECT_EQ(drawn({1.30, 1.40, 1.49, 1.58, 1.67, 1.76, 1.85}, 1.35, 1.80),
              (Points{{1.58, 23}, {1.46, 87}, {1.69, -19}, {1.63, 108}, {1.52, 2}, {1.74, 66}, {1.55, -40}, {1.64, 150}}));
    EXPECT_EQ(drawn({1.50, 1.60, 1.70, 1.79, 1.88, 1.97, 2.05}, 1.55, 2.00),
              (Points{{1.77, 23}, {1.66, 87}, {1.89, -19}, {1.83, 108}, {1.94, 66}, {1.58, 129}, {1.75, -40}, {1.84, 150}}));
}

// index 1 lands on (1.50 V, 23 C); the skip limits are inclusive and judged after rounding
TEST(Halton, SkipLimitsAreInclusive)
{
    EXPECT_EQ(draw_validation_points(one_column(1.52, 13)).front().index, 2);
    EXPECT_EQ(draw_validation_points(one_column(1.48, 33)).front().index, 2);
    EXPECT_EQ(draw_validation_points(one_column(1.53, 13)).front().index, 1);
    EXPECT_EQ(draw_validation_points(one_column(1.47, 33)).front().index, 1);
    EXPECT_EQ(draw_validation_points(one_column(1.52, 12)).front().index, 1);
    EXPECT_EQ(draw_validation_points(one_column(1.52, 34)).front().index, 1);
}

// base 5 index 7 gives 1.488 V, rounded to 1.49 V before the column is judged
TEST(Halton, EdgePointsSkipNearColumnsOnly)
{
    auto rule = one_column(1.47, 1000);
    auto points = draw_validation_points(rule);
    EXPECT_EQ(points[6].index, 8);
    rule.columns = {1.46};
    points = draw_validation_points(rule);
    ASSERT_EQ(points.size(), 8u);
    EXPECT_EQ(points[6].index, 7);
    EXPECT_DOUBLE_EQ(points[6].vdd, 1.49);
    EXPECT_DOUBLE_EQ(points[6].temp, -40);
    EXPECT_DOUBLE_EQ(points[7].temp, 150);
}

TEST(Halton, NextIndicesGiveAFreshSet)
{
    auto rule = one_column(1.00, 1000);
    rule.first_index = 7;
    rule.first_edge_index = 9;
    const auto points = draw_validation_points(rule);
    EXPECT_EQ(points.front().index, 7);
    EXPECT_EQ(points[6].index, 9);
}

TEST(Halton, RefusesAnEmptyOrInvertedDomain)
{
    auto rule = one_column(1.50, 0);
    rule.vdd_high = rule.vdd_low;
    expect_error([&] { draw_validation_points(rule); }, "Halton");
    rule = one_column(1.50, 0);
    rule.columns.clear();
    expect_error([&] { draw_validation_points(rule); }, "Halton");
    rule = one_column(1.50, 0);
    rule.first_index = 0;
    expect_error([&] { draw_validation_points(rule); }, "Halton");
}
