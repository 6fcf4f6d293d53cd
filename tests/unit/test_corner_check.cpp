#include "common/model.h"
#include "surrogate/corner_check.h"

#include "expect_error.h"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

using namespace amtis;

namespace {

Table table(const std::vector<double> &slews, const std::vector<double> &loads, const std::vector<std::vector<double>> &values)
{
    Table made;
    made.slews = slews;
    made.loads = loads;
    made.values = values;
    return made;
}

// a cell with one arc A to Y at tt_085C_1v65, every one of its four tables the one given
CellResult result(const std::string &cell, const Table &each)
{
    CellResult made;
    made.cell.name = cell;
    made.corner.name = "tt_085C_1v65";
    made.slews = each.slews;
    made.loads = each.loads;
    ArcTables tables;
    tables.arc.from = "A";
    tables.arc.to = "Y";
    tables.arc.sense = "negative_unate";
    for (Table *kind : tables.all())
        *kind = each;
    made.arcs.push_back(tables);
    made.cell.arcs.push_back(tables.arc);
    return made;
}

// 100 ps and 20 ps on a 2 by 2 index in every table
const Table base = table({0.01, 1.5}, {0.0005, 0.15}, {{0.100, 0.020}, {0.300, 0.500}});

Table with_entry(const Table &from, size_t i, size_t j, double value)
{
    Table changed = from;
    changed.values[i][j] = value;
    return changed;
}

const char *const cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const char *const other = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

}  // namespace

// 104 ps read from the surfaces against 100 ps direct is 0.8 of 5%; 21 ps against 20 ps is 0.5 of 2 ps
TEST(CornerCheck, HandCheckedRatios)
{
    CellResult surface = result(cell, base);
    surface.arcs[0].cell_rise = with_entry(base, 0, 0, 0.104);
    const CellCheck relative = check_cell(surface, result(cell, base));
    EXPECT_NEAR(relative.worst.ratio, 0.8, 1e-9);
    EXPECT_EQ(relative.worst.table, "cell_rise");
    EXPECT_EQ(relative.worst.from, "A");
    EXPECT_EQ(relative.worst.to, "Y");
    EXPECT_DOUBLE_EQ(relative.worst.slew, 0.01);
    EXPECT_DOUBLE_EQ(relative.worst.load, 0.0005);
    EXPECT_DOUBLE_EQ(relative.worst.surface, 0.104);
    EXPECT_DOUBLE_EQ(relative.worst.direct, 0.100);
    EXPECT_EQ(relative.compared, 16);
    EXPECT_EQ(relative.outside, 0);

    surface = result(cell, base);
    surface.arcs[0].rise_transition = with_entry(base, 0, 1, 0.021);
    const CellCheck absolute = check_cell(surface, result(cell, base));
    EXPECT_NEAR(absolute.worst.ratio, 0.5, 1e-9);
    EXPECT_EQ(absolute.worst.table, "rise_transition");
    EXPECT_DOUBLE_EQ(absolute.worst.load, 0.15);
}

TEST(CornerCheck, JustPastTheBound)
{
    EXPECT_GT(unseen_ratio(0.105005, 0.100), 1.0);
    EXPECT_LT(unseen_ratio(0.105005, 0.100), 1.002);
    EXPECT_LT(unseen_ratio(0.104995, 0.100), 1.0);
    EXPECT_GT(unseen_ratio(0.020005, 0.018), 1.0);
    EXPECT_LT(unseen_ratio(0.020005, 0.018), 1.003);
    EXPECT_LT(unseen_ratio(0.019995, 0.018), 1.0);

    CellResult surface = result(cell, base);
    surface.arcs[0].cell_fall = with_entry(base, 1, 1, 0.52501);
    const CellCheck check = check_cell(surface, result(cell, base));
    EXPECT_GT(check.worst.ratio, 1.0);
    EXPECT_LT(check.worst.ratio, 1.002);
    EXPECT_EQ(check.worst.table, "cell_fall");
}

// the larger of two errors is the worst whichever table or cell holds it
TEST(CornerCheck, WorstPickedInEitherOrder)
{
    for (bool first : {true, false}) {
        CellResult surface = result(cell, base);
        surface.arcs[0].cell_rise = with_entry(base, 0, 0, first ? 0.104 : 0.1025);
        surface.arcs[0].fall_transition = with_entry(base, 0, 0, first ? 0.1025 : 0.104);
        const CellCheck check = check_cell(surface, result(cell, base));
        EXPECT_NEAR(check.worst.ratio, 0.8, 1e-9);
        EXPECT_EQ(check.worst.table, first ? "cell_rise" : "fall_transition");
    }

    for (bool first : {true, false}) {
        CellResult worse = result(cell, base), better = result(other, base);
        worse.arcs[0].cell_rise = with_entry(base, 0, 0, 0.104);
        better.arcs[0].cell_rise = with_entry(base, 0, 0, 0.102);
        const std::vector<CellResult> surface = first ? std::vector<CellResult>{worse, better} : std::vector<CellResult>{better, worse};
        const std::vector<CellResult> direct = first ? std::vector<CellResult>{result(cell, base), result(other, base)}
                                                     : std::vector<CellResult>{result(other, base), result(cell, base)};
        const CornerCheck check = check_corner(surface, direct);
        ASSERT_EQ(check.cells.size(), 2u);
        EXPECT_EQ(check.cells[check.worst].cell, cell);
        EXPECT_EQ(check.worst, first ? 0u : 1u);
        EXPECT_NEAR(check.cells[check.worst].worst.ratio, 0.8, 1e-9);
        EXPECT_NEAR(check.cells[1 - check.worst].worst.ratio, 0.4, 1e-9);
    }
}

// entries between and past the surface index in both axes, on a last interval whose four corners differ:
// 0.2 and 0.4 ns at 0.1 ns, 0.3 and 0.7 ns at 0.5 ns, on loads of 0.01 and 0.05 pF
TEST(CornerCheck, OffTheSurfaceGridInTheLastInterval)
{
    const Table surface = table({0.01, 0.1, 0.5}, {0.001, 0.01, 0.05}, {{0.05, 0.10, 0.15}, {0.08, 0.20, 0.40}, {0.12, 0.30, 0.70}});

    // u = 0.5, w = 0.25: 0.375 * 0.2 + 0.375 * 0.3 + 0.125 * 0.4 + 0.125 * 0.7 = 0.325 ns
    const CellCheck inside = check_cell(result(cell, surface), result(cell, table({0.3}, {0.02}, {{0.33}})));
    EXPECT_NEAR(inside.worst.surface, 0.325, 1e-12);
    EXPECT_NEAR(inside.worst.ratio, 0.005 / 0.0165, 1e-9);
    EXPECT_EQ(inside.compared, 4);
    EXPECT_EQ(inside.outside, 0);
    EXPECT_FALSE(inside.worst.outside);

    // u = 2, w = 2 on the same interval: 0.2 - 2 * 0.3 - 2 * 0.4 + 4 * 0.7 = 1.6 ns
    const CellCheck beyond = check_cell(result(cell, surface), result(cell, table({0.9}, {0.09}, {{1.5}})));
    EXPECT_NEAR(beyond.worst.surface, 1.6, 1e-12);
    EXPECT_NEAR(beyond.worst.ratio, 0.1 / 0.075, 1e-9);
    EXPECT_EQ(beyond.outside, 4);
    EXPECT_TRUE(beyond.worst.outside);

    // past the load index alone, u = 0.5 and w = 2: -0.5 * 0.2 - 0.5 * 0.3 + 0.4 + 0.7 = 0.85 ns
    const CellCheck load = check_cell(result(cell, surface), result(cell, table({0.3}, {0.09}, {{0.85}})));
    EXPECT_NEAR(load.worst.surface, 0.85, 1e-12);
    EXPECT_NEAR(load.worst.ratio, 0, 1e-9);
    EXPECT_EQ(load.outside, 4);

    // below the first index point of both axes
    EXPECT_EQ(check_cell(result(cell, surface), result(cell, table({0.005}, {0.0005}, {{0.05}}))).outside, 4);

    const std::string text = check_markdown(check_corner({result(cell, surface)}, {result(cell, table({0.9}, {0.09}, {{1.5}}))}));
    EXPECT_NE(text.find("| " + std::string(cell) + " | 1.333 | cell_rise A to Y at 0.9 ns and 0.09 pF | 1.600000 | 1.500000 | "
                        "4, 4 outside the surface index |"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("Worst at tt_085C_1v65: 1.333 of 5% or 2 ps, " + std::string(cell) +
                        " cell_rise A to Y at 0.9 ns and 0.09 pF, 1.600000 ns from the surfaces against 1.500000 ns direct; 4 entries "
                        "compared, 4 of them outside the surface index and read on its end intervals."),
              std::string::npos)
        << text;
}

TEST(CornerCheck, MismatchedCellsArcsAndTablesFail)
{
    const CellResult direct = result(cell, base);
    expect_error([&] { check_cell(result(other, base), direct); }, "Compare", "surface tables of " + std::string(other));

    CellResult elsewhere = result(cell, base);
    elsewhere.corner.name = "tt_025C_1v80";
    expect_error([&] { check_cell(elsewhere, direct); }, "Compare", "at tt_025C_1v80 against direct tables at tt_085C_1v65");

    CellResult no_arc = result(cell, base);
    no_arc.arcs.clear();
    expect_error([&] { check_cell(no_arc, direct); }, "Compare", "0 arcs from the surfaces and 1 direct");

    CellResult renamed = result(cell, base);
    renamed.arcs[0].arc.from = "B";
    expect_error([&] { check_cell(renamed, direct); }, "Compare", "the arc B to Y");

    CellResult no_table = result(cell, base);
    no_table.arcs[0].fall_transition = Table();
    expect_error([&] { check_cell(no_table, direct); }, "Compare", "fall_transition A to Y (surfaces) has no table");
    expect_error([&] { check_cell(direct, no_table); }, "Compare", "fall_transition A to Y (direct) has no table");

    CellResult short_row = result(cell, base);
    short_row.arcs[0].cell_rise.values[1].pop_back();
    expect_error([&] { check_cell(short_row, direct); }, "Compare", "a row of 1 entries on 2 loads");

    expect_error([&] { check_corner({result(other, base)}, {direct}); }, "Compare", "and none from the surfaces");
    expect_error([&] { check_corner({direct, result(other, base)}, {direct}); }, "Compare", std::string(other) + " has tables from the surfaces");
    expect_error([&] { check_corner({direct}, {direct, direct}); }, "Compare", "two direct results");
    expect_error([&] { check_corner({direct}, {}); }, "Compare", "no direct tables");
}

TEST(CornerCheck, NonFiniteValueFails)
{
    const double nan = std::nan(""), inf = std::numeric_limits<double>::infinity();
    CellResult surface = result(cell, base);
    surface.arcs[0].cell_fall = with_entry(base, 1, 0, inf);
    expect_error([&] { check_cell(surface, result(cell, base)); }, "Compare", "cell_fall A to Y (surfaces) holds inf at 1.5 ns and 0.0005 pF");

    CellResult direct = result(cell, base);
    direct.arcs[0].rise_transition = with_entry(base, 0, 1, nan);
    expect_error([&] { check_cell(result(cell, base), direct); }, "Compare", "rise_transition A to Y (direct) holds nan");

    CellResult index = result(cell, base);
    index.arcs[0].cell_rise.loads[1] = nan;
    expect_error([&] { check_cell(index, result(cell, base)); }, "Compare", "an index point that is not finite");
}
