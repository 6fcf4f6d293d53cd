#include "measure/characterise.h"
#include "measure/characteriser.h"

#include <gtest/gtest.h>

using namespace amtis;

TEST(Picks, LeastLoadPerOutputInBothOrders)
{
    const auto forward = least_per_output({{"X", 0.15}, {"X", 0.14}, {"Y", 0.30}});
    const auto backward = least_per_output({{"Y", 0.30}, {"X", 0.14}, {"X", 0.15}});
    EXPECT_DOUBLE_EQ(forward.at("X"), 0.14);
    EXPECT_DOUBLE_EQ(backward.at("X"), 0.14);
    EXPECT_DOUBLE_EQ(forward.at("Y"), 0.30);
}

// isobufsrc_4 at ff, 45 C, 2.05 V: SLEEP to X reaches 1.5 ns at the index top of 0.3861 pF, and A to X
// is at 1.4786 ns there; the training failed on A to X before an arc short of the limit took no part
TEST(Picks, ArcShortOfTheLimitTakesNoPartInBothOrders)
{
    const ArcReach sleep{"X", 0.386092, true, ""};
    const ArcReach data{"X", 0, false, "A to X short"};
    const auto forward = least_reached({sleep, data});
    const auto backward = least_reached({data, sleep});
    EXPECT_DOUBLE_EQ(forward.at("X"), 0.386092);
    EXPECT_DOUBLE_EQ(backward.at("X"), 0.386092);
}

TEST(Picks, LeastReachedInBothOrdersPerOutput)
{
    const ArcReach a{"X", 0.3917, true, ""}, b{"X", 0.3861, true, ""}, c{"Y", 0.2, true, ""};
    EXPECT_DOUBLE_EQ(least_reached({a, b, c}).at("X"), 0.3861);
    EXPECT_DOUBLE_EQ(least_reached({c, b, a}).at("X"), 0.3861);
    EXPECT_DOUBLE_EQ(least_reached({a, b, c}).at("Y"), 0.2);
}

TEST(Picks, OutputWithNoArcReachingTheLimitFails)
{
    const ArcReach a{"X", 0, false, "A to X short"}, b{"X", 0, false, "SLEEP to X short"}, c{"Y", 0.2, true, ""};
    EXPECT_THROW(least_reached({a, b, c}), Error);
    EXPECT_THROW(least_reached({c, b}), Error);
    EXPECT_THROW(least_reached({}), Error);
}

// the table's reading past the limit: one tolerance short of 1.5 ns at the last load is reached there, just
// past that tolerance is short and leaves the arc out
TEST(Picks, ArcJustInsideAndJustPastTheTolerance)
{
    const std::vector<double> loads{0.2, 0.386092};
    EXPECT_DOUBLE_EQ(load_at_transition(loads, {1.0, 1.5 - 0.001}, 1.5, 0.001), 0.386092);
    try {
        load_at_transition(loads, {1.0, 1.5 - 0.0011}, 1.5, 0.001);
        FAIL() << "a transition past the tolerance short of the limit was read as reaching it";
    } catch (const Error &error) {
        EXPECT_EQ(error.name(), "IndexTop");
    }
}

TEST(Picks, IndexTopIsGreatestInBothOrders)
{
    EXPECT_DOUBLE_EQ(index_top({1.1375, 1.2226}), 1.2226);
    EXPECT_DOUBLE_EQ(index_top({1.2226, 1.1375}), 1.2226);
    EXPECT_THROW(index_top({}), Error);
}

TEST(Picks, WorseTransitionInBothOrders)
{
    EdgeValues rise_slower;
    rise_slower.rise_transition = 1.6;
    rise_slower.fall_transition = 1.2;
    EdgeValues fall_slower;
    fall_slower.rise_transition = 1.2;
    fall_slower.fall_transition = 1.6;
    EXPECT_DOUBLE_EQ(worse_transition(rise_slower), 1.6);
    EXPECT_DOUBLE_EQ(worse_transition(fall_slower), 1.6);
}

TEST(Picks, RailLimitJustInsideAndJustPast)
{
    // 10% of 1.8 V is 0.18 V, from either rail
    EXPECT_TRUE(near_rail(0.1799, 0.0, 1.8, 0.1));
    EXPECT_FALSE(near_rail(0.1801, 0.0, 1.8, 0.1));
    EXPECT_TRUE(near_rail(1.6201, 1.8, 1.8, 0.1));
    EXPECT_FALSE(near_rail(1.6199, 1.8, 1.8, 0.1));
    EXPECT_FALSE(near_rail(0.43, 0.0, 1.8, 0.1));
}

TEST(Picks, LoadChunksDealtInTurnFromEitherOrder)
{
    const std::vector<double> ascending{0.001, 0.002, 0.004, 0.008, 0.016};
    const std::vector<double> descending{0.016, 0.008, 0.004, 0.002, 0.001};
    const std::vector<std::vector<double>> dealt{{0.001, 0.004, 0.016}, {0.002, 0.008}};
    EXPECT_EQ(load_chunks(ascending, 3), dealt);
    EXPECT_EQ(load_chunks(descending, 3), dealt);
}

TEST(Picks, LoadChunksJustPastTheInstances)
{
    std::vector<double> loads;
    for (int k = 1; k <= 17; ++k)
        loads.push_back(0.001 * k);
    const auto one = load_chunks(std::vector<double>(loads.begin(), loads.begin() + 16), 16);
    ASSERT_EQ(one.size(), 1u);
    EXPECT_EQ(one[0].size(), 16u);
    const auto two = load_chunks(loads, 16);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_EQ(two[0].size(), 9u);
    EXPECT_EQ(two[1].size(), 8u);
    EXPECT_DOUBLE_EQ(two[0].front(), 0.001);
    EXPECT_DOUBLE_EQ(two[0].back(), 0.017);
    EXPECT_DOUBLE_EQ(two[1].front(), 0.002);
    EXPECT_DOUBLE_EQ(two[1].back(), 0.016);
}

TEST(Picks, LoadChunksOfNothingAndWithoutInstances)
{
    EXPECT_TRUE(load_chunks({}, 16).empty());
    EXPECT_THROW(load_chunks({0.001}, 0), Error);
}
