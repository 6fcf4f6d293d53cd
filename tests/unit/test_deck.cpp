#include "common/model.h"
#include "spice/deck.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <functional>
#include <map>
#include <string>

using namespace amtis;

TEST(Deck, FillsKeys)
{
    const std::string text = render("* {{cell}}\n.lib {{models}} {{process}}\n.end\n",
                                     {{"cell", "sky130_fd_sc_hd__lpflow_inputiso1p_1"},
                                      {"models", "sky130.lib.spice"},
                                      {"process", "tt"}},
                                     "bench.cir");

    EXPECT_EQ(text, "* sky130_fd_sc_hd__lpflow_inputiso1p_1\n.lib sky130.lib.spice tt\n.end\n");
}

TEST(Deck, FillsRepeatedKey)
{
    EXPECT_EQ(render("{{vdd}} {{vdd}}", {{"vdd", "1.8"}}, "bench.cir"), "1.8 1.8");
}

TEST(Deck, PlainText)
{
    EXPECT_EQ(render(".end }}\n", {}, "bench.cir"), ".end }}\n");
}

TEST(Deck, KeyWithoutValue)
{
    expect_error([] { render("{{cell}} {{vdd}}", {{"cell", "inv"}}, "bench.cir"); }, "Deck", "vdd");
}

TEST(Deck, ValueWithoutPlace)
{
    expect_error([] { render("{{cell}}", {{"cell", "inv"}, {"vdd", "1.8"}}, "bench.cir"); }, "Deck", "vdd");
}

TEST(Deck, UnclosedBraces)
{
    expect_error([] { render("{{cell}} {{vdd", {{"cell", "inv"}, {"vdd", "1.8"}}, "bench.cir"); }, "Deck", "bench.cir");
}
