#include "common/model.h"
#include "screen/design.h"
#include "screen/effects.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <functional>
#include <limits>
#include <string>
#include <vector>

using namespace amtis;

namespace {

// y = constant + sum of coefficient * x over the 11 columns; a column's effect is twice its coefficient
std::vector<double> respond(const std::vector<DesignRow> &design, double constant,
                            const std::array<double, 11> &coefficients)
{
    std::vector<double> response;
    for (const DesignRow &row : design) {
        double y = constant;
        for (int column = 0; column < 11; ++column)
            y += coefficients[column] * row[column];
        response.push_back(y);
    }
    return response;
}

ResponseScreening screened(int column, bool kept)
{
    ResponseScreening screening;
    screening.kept.assign(6, false);
    screening.kept[column - 1] = kept;
    return screening;
}

}  // namespace

TEST(Effects, SyntheticMainEffectsExact)
{
    const std::array<double, 11> coefficients = {3, 0.5, 0, -2, 0, 0, 0.125, 0, -0.0625, 0, 0.03125};
    const std::vector<double> expected = {6, 1, 0, -4, 0, 0, 0.25, 0, -0.125, 0, 0.0625};

    for (const auto &design : {folded_design(), plackett_burman_12()}) {
        const std::vector<double> effects = column_effects(design, respond(design, 10, coefficients));
        ASSERT_EQ(effects.size(), 11u);
        for (int column = 0; column < 11; ++column)
            EXPECT_EQ(effects[column], expected[column]) << "column " << column + 1 << " of " << design.size() << " runs";
    }
}

TEST(Effects, StandardErrorFromDummies)
{
    EXPECT_EQ(standard_error({100, -50, 7, 0, 3, 9, 2, -2, 2, -2, 2}), 2);
    EXPECT_NEAR(standard_error({0, 0, 0, 0, 0, 0, 1, 2, 0, 0, 0}), 1, 1e-15);
    expect_error([] { standard_error({1, 2, 3}); }, "Screening");
}

TEST(Effects, ColumnOneRanksFirst)
{
    const std::vector<DesignRow> design = folded_design();

    const ResponseScreening screening =
        screen_response("delay", design, respond(design, 1, {3, 1, 0, 0, 0, 0, 0.125, 0, 0, 0, 0}));

    EXPECT_EQ(screening.response, "delay");
    EXPECT_EQ(screening.ranks, (std::vector<int>{1, 2, 3, 4, 5, 6}));
}

TEST(Effects, ColumnTwoRanksFirst)
{
    const std::vector<DesignRow> design = folded_design();

    const ResponseScreening screening =
        screen_response("delay", design, respond(design, 1, {1, -3, 0, 0, 0, 0, 0.125, 0, 0, 0, 0}));

    EXPECT_EQ(screening.ranks, (std::vector<int>{2, 1, 3, 4, 5, 6}));
}

TEST(Effects, EqualMagnitudesKeepColumnOrder)
{
    EXPECT_EQ(rank_by_magnitude({-2, 2, 5, 0}), (std::vector<int>{2, 3, 1, 4}));
}

TEST(Effects, AtLimitNotKept)
{
    // dummy effects of 1000 give a standard error of exactly 1000, and 2.571 * 1000 rounds to 2571
    ASSERT_EQ(t_975_5 * 1000, 2571.0);
    const std::vector<DesignRow> design = folded_design();

    const ResponseScreening screening =
        screen_response("qcrit", design, respond(design, 0, {1285.5, 0, 0, 0, 0, 0, 500, 500, 500, 500, 500}));

    EXPECT_EQ(screening.standard_error, 1000);
    EXPECT_EQ(screening.effects[0], 2571);
    EXPECT_EQ(screening.kept, (std::vector<bool>{false, false, false, false, false, false}));
}

TEST(Effects, PastLimitKept)
{
    const std::vector<DesignRow> design = folded_design();

    const ResponseScreening screening =
        screen_response("qcrit", design, respond(design, 0, {1285.75, 0, 0, 0, 0, 0, 500, 500, 500, 500, 500}));

    EXPECT_EQ(screening.effects[0], 2571.5);
    EXPECT_EQ(screening.kept, (std::vector<bool>{true, false, false, false, false, false}));
}

TEST(Effects, KeptFactorsInColumnOrder)
{
    const std::vector<ResponseScreening> responses = {screened(4, true), screened(1, true), screened(2, false)};

    EXPECT_EQ(kept_factors(responses, Variant::wide), (std::vector<std::string>{"vdd", "load"}));
    EXPECT_TRUE(kept_factors({screened(3, false)}, Variant::narrow).empty());
}

TEST(Effects, BadResponseFails)
{
    const std::vector<DesignRow> design = folded_design();
    std::vector<double> response(24, 1.0);

    expect_error([&] { column_effects(design, std::vector<double>(12, 1.0)); }, "Screening");
    expect_error([&] { column_effects({}, {}); }, "Screening");
    response[5] = std::numeric_limits<double>::quiet_NaN();
    expect_error([&] { column_effects(design, response); }, "Screening");
    response[5] = std::numeric_limits<double>::infinity();
    expect_error([&] { screen_response("delay", design, response); }, "Screening");
}

TEST(Effects, SignDisagreementFails)
{
    const OneAtATime check = check_one_at_a_time(4, -3, 1);

    EXPECT_FALSE(check.passed);
    EXPECT_FALSE(check.reason.empty());
    EXPECT_FALSE(check_one_at_a_time(-3, 4, 1).passed);
}

TEST(Effects, FactorPastTwoFails)
{
    EXPECT_FALSE(check_one_at_a_time(10, 20.1, 1).passed);
    EXPECT_FALSE(check_one_at_a_time(20.1, 10, 1).passed);
    EXPECT_FALSE(check_one_at_a_time(-10, -20.1, 1).passed);
}

TEST(Effects, FactorWithinTwoPasses)
{
    const OneAtATime check = check_one_at_a_time(10, 19.9, 1);

    EXPECT_TRUE(check.passed);
    EXPECT_TRUE(check.reason.empty());
    EXPECT_TRUE(check_one_at_a_time(19.9, 10, 1).passed);
    EXPECT_TRUE(check_one_at_a_time(-19.9, -10, 1).passed);
}

// an effect above the standard error but not kept, against a pair the factor does not move
TEST(Effects, NoiseLevelEffectWithNoDifferencePasses)
{
    EXPECT_TRUE(check_one_at_a_time(2, 0, 1).passed);
    EXPECT_TRUE(check_one_at_a_time(-2, 0.5, 1).passed);
    EXPECT_TRUE(check_one_at_a_time(0.5, -10, 1).passed);
}

TEST(Effects, KeptEffectWithNoDifferenceFails)
{
    const OneAtATime check = check_one_at_a_time(10, 0.5, 1);

    EXPECT_FALSE(check.passed);
    EXPECT_FALSE(check.reason.empty());
    EXPECT_FALSE(check_one_at_a_time(-10, 0, 1).passed);
}

TEST(Effects, KeptLimitForMissingDifference)
{
    // exactly at 2.571 standard errors is not kept, just past it is
    EXPECT_TRUE(check_one_at_a_time(2571, 0, 1000).passed);
    EXPECT_FALSE(check_one_at_a_time(2571.5, 0, 1000).passed);
}
