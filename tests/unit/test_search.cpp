#include "common/model.h"
#include "common/search.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <string>
#include <vector>

using namespace amtis;

namespace {

Bracket ends(const std::function<double(double)> &f, double low, double high)
{
    return {low, f(low), high, f(high)};
}

// -1 below 0.3 and +1 from there on: every step is a bisection
double step_function(double x) { return x < 0.3 ? -1.0 : 1.0; }

}  // namespace

TEST(Search, LinearRootWithinTolerance)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return 3 * x - 2; };
    const Bracket bracket = ends(f, 0, 2);
    evaluations = 0;

    const SearchResult result = brent(f, bracket, 1e-9, 0, 50);

    EXPECT_NEAR(result.x, 2.0 / 3.0, 1e-9);
    EXPECT_EQ(result.steps, evaluations);
}

TEST(Search, CurvedRootWithinTolerance)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return x * x * x - 2; };
    const Bracket bracket = ends(f, 0, 2);
    evaluations = 0;

    const SearchResult result = brent(f, bracket, 1e-9, 0, 50);

    EXPECT_NEAR(result.x, std::cbrt(2.0), 1e-9);
    EXPECT_EQ(result.steps, evaluations);
    // bisection alone would take 31 steps
    EXPECT_LT(evaluations, 20);
}

TEST(Search, DecreasingRoot)
{
    auto f = [](double x) { return 2 - x * x * x; };

    const SearchResult result = brent(f, ends(f, 0, 2), 1e-9, 0, 50);

    EXPECT_NEAR(result.x, std::cbrt(2.0), 1e-9);
}

TEST(Search, EndOnRootTakesNoSteps)
{
    auto f = [](double x) { return x - 1; };

    const SearchResult result = brent(f, ends(f, 1, 3), 1e-9, 0, 50);

    EXPECT_EQ(result.x, 1);
    EXPECT_EQ(result.steps, 0);
}

TEST(Search, BracketEndsEvaluatedFirst)
{
    std::vector<double> order;
    auto f = [&](double x) { order.push_back(x); return x - 10; };

    expand_bracket(f, 1, 2, 5);

    ASSERT_GE(order.size(), 2u);
    EXPECT_EQ(order[0], 1);
    EXPECT_EQ(order[1], 2);
}

TEST(Search, ExpansionDoublesHigh)
{
    std::vector<double> order;
    auto f = [&](double x) { order.push_back(x); return x - 10; };

    const Bracket bracket = expand_bracket(f, 1, 2, 3);

    EXPECT_EQ(order, (std::vector<double>{1, 2, 4, 8, 16}));
    EXPECT_EQ(bracket.low, 8);
    EXPECT_EQ(bracket.high, 16);
    EXPECT_EQ(bracket.f_low, -2);
    EXPECT_EQ(bracket.f_high, 6);
}

TEST(Search, ExpansionOnePastLimit)
{
    auto f = [](double x) { return x - 10; };

    expect_error([&] { expand_bracket(f, 1, 2, 2); }, "SearchBracket");
}

TEST(Search, ExpansionOfDecreasingFunction)
{
    auto f = [](double x) { return 10 - x; };

    const Bracket bracket = expand_bracket(f, 1, 2, 3);

    EXPECT_EQ(bracket.low, 8);
    EXPECT_EQ(bracket.high, 16);
}

TEST(Search, ExpansionWithoutSignChange)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return x * x + 1; };

    expect_error([&] { expand_bracket(f, 1, 2, 4); }, "SearchBracket");
    EXPECT_EQ(evaluations, 6);
}

TEST(Search, BrentEndsOfSameSign)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return x + 1; };
    const Bracket bracket = ends(f, 0, 2);
    evaluations = 0;

    expect_error([&] { brent(f, bracket, 1e-9, 0, 50); }, "SearchBracket");
    EXPECT_EQ(evaluations, 0);
}

TEST(Search, StepCapJustEnough)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return step_function(x); };
    const Bracket bracket = ends(step_function, 0, 1);

    const SearchResult result = brent(f, bracket, 1.0 / 1024, 0, 10);

    EXPECT_EQ(result.steps, 10);
    EXPECT_EQ(evaluations, 10);
    EXPECT_NEAR(result.x, 0.3, 1.0 / 1024);
}

TEST(Search, StepCapOneShort)
{
    const Bracket bracket = ends(step_function, 0, 1);

    expect_error([&] { brent(step_function, bracket, 1.0 / 1024, 0, 9); }, "SearchSteps");
}

TEST(Search, StopsOnValueTolerance)
{
    int evaluations = 0;
    auto f = [&](double x) { ++evaluations; return x * x * x - 2; };
    const Bracket bracket = ends(f, 0, 2);
    evaluations = 0;

    const SearchResult result = brent(f, bracket, 1e-12, 1e-3, 50);

    EXPECT_LE(std::fabs(result.f), 1e-3);
    EXPECT_NEAR(result.x, std::cbrt(2.0), 1e-3);
    EXPECT_EQ(result.steps, evaluations);
}

// one evaluation at a time

TEST(Search, SteppedSearchTakesTheSameSteps)
{
    auto f = [](double x) { return x * x * x - 2; };
    std::vector<double> called;
    auto logged = [&](double x) { called.push_back(x); return f(x); };
    const SearchResult whole = brent(logged, ends(f, 0, 2), 1e-9, 0, 50);

    BrentSearch search(ends(f, 0, 2), 1e-9, 0, 50);
    std::vector<double> stepped;
    while (!search.done()) {
        stepped.push_back(search.next());
        search.feed(f(stepped.back()));
    }

    EXPECT_EQ(stepped, called);
    EXPECT_EQ(search.result().x, whole.x);
    EXPECT_EQ(search.result().steps, whole.steps);
}

TEST(Search, InterleavedSearchesStayApart)
{
    auto first = [](double x) { return x - 0.25; };
    auto second = [](double x) { return x * x - 0.5; };
    BrentSearch one(ends(first, 0, 1), 1e-9, 0, 50), two(ends(second, 0, 1), 1e-9, 0, 50);

    while (!one.done() || !two.done()) {
        if (!one.done())
            one.feed(first(one.next()));
        if (!two.done())
            two.feed(second(two.next()));
    }

    EXPECT_NEAR(one.result().x, 0.25, 1e-9);
    EXPECT_NEAR(two.result().x, std::sqrt(0.5), 1e-9);
}

TEST(Search, SteppedSearchEndsAndRefuses)
{
    BrentSearch search(ends(step_function, 0, 1), 1e-3, 0, 50);
    EXPECT_THROW(search.result(), Error);
    while (!search.done())
        search.feed(step_function(search.next()));

    EXPECT_NEAR(search.result().x, 0.3, 1e-3);
    expect_error([&] { search.next(); }, "Search");
    expect_error([&] { search.feed(1); }, "Search");
}

TEST(Search, SteppedSearchPastItsSteps)
{
    BrentSearch search(ends(step_function, 0, 1), 1e-9, 0, 3);

    expect_error([&] {
        while (!search.done())
            search.feed(step_function(search.next()));
    }, "SearchSteps");
}
