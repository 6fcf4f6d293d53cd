#include "common/model.h"
#include "measure/table.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>
#include <vector>

using namespace amtis;

namespace {

double bilinear(double slew, double load) { return 0.1 + 0.7 * slew + 3.1 * load + 5.3 * slew * load; }

Table sampled(const std::function<double(double, double)> &f, const std::vector<double> &slews,
              const std::vector<double> &loads)
{
    Table table;
    table.slews = slews;
    table.loads = loads;
    for (double slew : slews) {
        std::vector<double> row;
        for (double load : loads)
            row.push_back(f(slew, load));
        table.values.push_back(row);
    }
    return table;
}

Table bilinear_table() { return sampled(bilinear, {0.01, 0.1, 1.0}, {0.001, 0.01, 0.1, 0.3}); }

// no bilinear function gives these entries
Table uneven_table()
{
    Table table;
    table.slews = {0.1, 0.2, 0.4};
    table.loads = {0.01, 0.02, 0.04};
    table.values = {{1.0, 1.5, 2.5}, {1.2, 2.0, 3.6}, {1.6, 3.1, 5.0}};
    return table;
}

Miss slew_miss(double value, double excess)
{
    Miss miss;
    miss.axis = 0;
    miss.value = value;
    miss.excess = excess;
    return miss;
}

// a 3x3 dense grid of 1.0 ns with one slew midpoint entry set to simulated
std::vector<std::vector<double>> one_off(double base, double simulated)
{
    std::vector<std::vector<double>> values(3, std::vector<double>(3, base));
    values[1][0] = simulated;
    return values;
}

const std::vector<double> small_slews = {0.1, 0.2, 0.3};
const std::vector<double> small_loads = {0.01, 0.02, 0.03};

}  // namespace

// interpolate

TEST(Table, BilinearInsideCell)
{
    const Table table = bilinear_table();

    EXPECT_NEAR(interpolate(table, 0.05, 0.05), bilinear(0.05, 0.05), 1e-12);
    EXPECT_NEAR(interpolate(table, 0.02, 0.004), bilinear(0.02, 0.004), 1e-12);
}

TEST(Table, BilinearLastInterval)
{
    EXPECT_NEAR(interpolate(bilinear_table(), 0.6, 0.2), bilinear(0.6, 0.2), 1e-12);
}

TEST(Table, BilinearBeyondIndex)
{
    const Table table = bilinear_table();

    EXPECT_NEAR(interpolate(table, 2.0, 0.5), bilinear(2.0, 0.5), 1e-12);
    EXPECT_NEAR(interpolate(table, 0.001, 0.0001), bilinear(0.001, 0.0001), 1e-12);
}

TEST(Table, OnGridPoints)
{
    const Table table = uneven_table();

    for (size_t i = 0; i < table.slews.size(); ++i)
        for (size_t j = 0; j < table.loads.size(); ++j)
            EXPECT_DOUBLE_EQ(interpolate(table, table.slews[i], table.loads[j]), table.values[i][j]) << i << " " << j;
}

TEST(Table, UnevenCellCentre)
{
    EXPECT_NEAR(interpolate(uneven_table(), 0.3, 0.03), (2.0 + 3.1 + 3.6 + 5.0) / 4, 1e-12);
}

TEST(Table, UnevenLastSlewFirstLoad)
{
    // u = 0.25 towards slew 0.4, w = 0.5 towards load 0.02
    const double expected = 0.75 * 0.5 * 1.2 + 0.25 * 0.5 * 1.6 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 3.1;

    EXPECT_NEAR(interpolate(uneven_table(), 0.25, 0.015), expected, 1e-12);
}

TEST(Table, UnevenBeyondBothEnds)
{
    // u = w = 2 in the end cell
    const double expected = 1 * 2.0 - 2 * 3.1 - 2 * 3.6 + 4 * 5.0;

    EXPECT_NEAR(interpolate(uneven_table(), 0.6, 0.06), expected, 1e-12);
}

TEST(Table, RaggedTableRejected)
{
    Table table = uneven_table();
    table.values[1].pop_back();

    expect_error([&] { interpolate(table, 0.2, 0.02); }, "Table");
}

// geometric_grid

TEST(Table, GridEndsAndCount)
{
    const auto grid = geometric_grid(0.01, 1.5, 7);

    ASSERT_EQ(grid.size(), 7u);
    EXPECT_DOUBLE_EQ(grid.front(), 0.01);
    EXPECT_DOUBLE_EQ(grid.back(), 1.5);
    EXPECT_TRUE(std::is_sorted(grid.begin(), grid.end()));
}

TEST(Table, GridDecades)
{
    const auto grid = geometric_grid(0.001, 1.0, 4);

    ASSERT_EQ(grid.size(), 4u);
    EXPECT_DOUBLE_EQ(grid[1], 0.01);
    EXPECT_DOUBLE_EQ(grid[2], 0.1);
}

TEST(Table, GridRoundedToSevenDecimals)
{
    const auto grid = geometric_grid(1, 2, 3);

    ASSERT_EQ(grid.size(), 3u);
    EXPECT_DOUBLE_EQ(grid[1], 1.4142136);
}

TEST(Table, BadGridRejected)
{
    expect_error([] { geometric_grid(0.01, 1.5, 1); }, "Table");
    expect_error([] { geometric_grid(0, 1.5, 5); }, "Table");
    expect_error([] { geometric_grid(1.5, 0.01, 5); }, "Table");
}

// with_midpoints

TEST(Table, Midpoints)
{
    const auto dense = with_midpoints({0.01, 0.1, 1.5});

    ASSERT_EQ(dense.size(), 5u);
    EXPECT_DOUBLE_EQ(dense[0], 0.01);
    EXPECT_DOUBLE_EQ(dense[1], 0.055);
    EXPECT_DOUBLE_EQ(dense[2], 0.1);
    EXPECT_DOUBLE_EQ(dense[3], 0.8);
    EXPECT_DOUBLE_EQ(dense[4], 1.5);
}

TEST(Table, MidpointsRounded)
{
    const auto dense = with_midpoints({0.1, 0.12345678});

    ASSERT_EQ(dense.size(), 3u);
    EXPECT_DOUBLE_EQ(dense[1], 0.1117284);
}

// interpolation_misses

TEST(Table, SmoothFunctionHasNoMisses)
{
    const auto slews = with_midpoints({0.01, 0.1, 1.0});
    const auto loads = with_midpoints({0.001, 0.01, 0.1, 0.3});

    const auto misses = interpolation_misses(slews, loads, sampled(bilinear, slews, loads).values, 0.02, 0.001);

    EXPECT_TRUE(misses.empty());
}

TEST(Table, KinkMissesItsSlewMidpoint)
{
    const auto slews = with_midpoints({0.1, 0.5, 0.9});
    const auto loads = with_midpoints({0.01, 0.05, 0.09});
    auto kinked = [](double slew, double load) {
        return 1 + 0.2 * slew + 2 * load + 0.5 * slew * load + std::max(0.0, slew - 0.6);
    };

    const auto misses = interpolation_misses(slews, loads, sampled(kinked, slews, loads).values, 0.02, 0.001);

    int on_slew = 0;
    for (const auto &miss : misses) {
        if (miss.axis != 0)
            continue;
        ++on_slew;
        EXPECT_DOUBLE_EQ(miss.value, 0.7);
        EXPECT_NEAR(miss.error, 0.05, 1e-9);
        EXPECT_GT(miss.excess, 1);
    }
    EXPECT_EQ(on_slew, 5);
}

TEST(Table, MissJustPastRelativeBound)
{
    // error 0.02 ns against a bound of 0.0196 ns
    const auto misses = interpolation_misses(small_slews, small_loads, one_off(1.0, 0.98), 0.02, 0.001);

    ASSERT_EQ(misses.size(), 1u);
    EXPECT_EQ(misses[0].axis, 0);
    EXPECT_DOUBLE_EQ(misses[0].value, 0.2);
    EXPECT_DOUBLE_EQ(misses[0].simulated, 0.98);
    EXPECT_NEAR(misses[0].error, 0.02, 1e-12);
    EXPECT_NEAR(misses[0].excess, 0.02 / 0.0196, 1e-9);
}

// a cell centre misses on both axes, each miss naming the same entry
TEST(Table, MissNamesItsEntry)
{
    std::vector<std::vector<double>> values(3, std::vector<double>(3, 1.0));
    values[1][1] = 0.9;
    values[2][1] = 0.9;

    const auto misses = interpolation_misses(small_slews, small_loads, values, 0.02, 0.001);

    ASSERT_EQ(misses.size(), 3u);
    EXPECT_EQ(misses[0].axis, 0);
    EXPECT_EQ(misses[1].axis, 1);
    for (size_t k = 0; k < 2; ++k) {
        EXPECT_DOUBLE_EQ(misses[k].slew, 0.2);
        EXPECT_DOUBLE_EQ(misses[k].load, 0.02);
    }
    EXPECT_EQ(misses[2].axis, 1);
    EXPECT_DOUBLE_EQ(misses[2].slew, 0.3);
    EXPECT_DOUBLE_EQ(misses[2].load, 0.02);
}

TEST(Table, MissJustInsideRelativeBound)
{
    // error 0.019 ns against a bound of 0.01962 ns
    EXPECT_TRUE(interpolation_misses(small_slews, small_loads, one_off(1.0, 0.981), 0.02, 0.001).empty());
}

TEST(Table, AbsoluteFloor)
{
    // 5% off, but only 0.5 ps
    EXPECT_TRUE(interpolation_misses(small_slews, small_loads, one_off(0.01, 0.0095), 0.02, 0.001).empty());
}

TEST(Table, AbsoluteFloorExceeded)
{
    const auto misses = interpolation_misses(small_slews, small_loads, one_off(0.01, 0.008), 0.02, 0.001);

    ASSERT_EQ(misses.size(), 1u);
    EXPECT_NEAR(misses[0].excess, 2, 1e-9);
}

TEST(Table, EvenDenseGridRejected)
{
    const std::vector<double> slews = {0.1, 0.2};
    const std::vector<std::vector<double>> values(2, std::vector<double>(3, 1.0));

    expect_error([&] { interpolation_misses(slews, small_loads, values, 0.02, 0.001); }, "Table");
}

// refine

TEST(Table, RefineWorstFirst)
{
    const Refinement result =
        refine({0.1, 0.5, 0.9}, {0.01, 0.05, 0.09}, {slew_miss(0.3, 1.5), slew_miss(0.7, 3.0)}, 4);

    EXPECT_TRUE(result.changed);
    EXPECT_EQ(result.slews, (std::vector<double>{0.1, 0.5, 0.7, 0.9}));
    ASSERT_EQ(result.unresolved.size(), 1u);
    EXPECT_DOUBLE_EQ(result.unresolved[0].value, 0.3);
}

TEST(Table, RefineWorstFirstReversed)
{
    const Refinement result =
        refine({0.1, 0.5, 0.9}, {0.01, 0.05, 0.09}, {slew_miss(0.7, 1.5), slew_miss(0.3, 3.0)}, 4);

    EXPECT_TRUE(result.changed);
    EXPECT_EQ(result.slews, (std::vector<double>{0.1, 0.3, 0.5, 0.9}));
    ASSERT_EQ(result.unresolved.size(), 1u);
    EXPECT_DOUBLE_EQ(result.unresolved[0].value, 0.7);
}

TEST(Table, RefineAddsBothWhenRoom)
{
    const Refinement result =
        refine({0.1, 0.5, 0.9}, {0.01, 0.05, 0.09}, {slew_miss(0.3, 1.5), slew_miss(0.7, 3.0)}, 5);

    EXPECT_EQ(result.slews, (std::vector<double>{0.1, 0.3, 0.5, 0.7, 0.9}));
    EXPECT_TRUE(result.unresolved.empty());
}

TEST(Table, RefineKeepsExistingPoint)
{
    const Refinement result = refine({0.1, 0.5, 0.9}, {0.01, 0.05, 0.09}, {slew_miss(0.5, 2.0)}, 4);

    EXPECT_FALSE(result.changed);
    EXPECT_EQ(result.slews, (std::vector<double>{0.1, 0.5, 0.9}));
    EXPECT_EQ(result.loads, (std::vector<double>{0.01, 0.05, 0.09}));
    EXPECT_TRUE(result.unresolved.empty());
}

TEST(Table, RefineLoadAxis)
{
    Miss miss;
    miss.axis = 1;
    miss.value = 0.03;
    miss.excess = 2;

    const Refinement result = refine({0.1, 0.5, 0.9}, {0.01, 0.05, 0.09}, {miss}, 4);

    EXPECT_EQ(result.slews, (std::vector<double>{0.1, 0.5, 0.9}));
    EXPECT_EQ(result.loads, (std::vector<double>{0.01, 0.03, 0.05, 0.09}));
}
