#include "common/config.h"
#include "measure/characterise.h"
#include "measure/table.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "project_copy.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const char *const isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

bool holds(const std::vector<double> &axis, double value)
{
    for (double x : axis)
        if (std::fabs(x - value) <= 1e-12)
            return true;
    return false;
}

// equal ratios between neighbours from first to last
void expect_geometric(const std::vector<double> &axis, std::size_t first, std::size_t last)
{
    const double ratio = axis[first + 1] / axis[first];
    for (std::size_t i = first + 1; i < last; ++i)
        EXPECT_NEAR(axis[i + 1] / axis[i], ratio, 1e-4) << "point " << i;
}


}  // namespace

// the starting axis

TEST(StartGrid, EntryIsOneOfEightPoints)
{
    const auto slews = start_axis(0.01, 0.1, 1.5, 8);

    ASSERT_EQ(slews.size(), 8u);
    EXPECT_DOUBLE_EQ(slews.front(), 0.01);
    EXPECT_DOUBLE_EQ(slews.back(), 1.5);
    EXPECT_DOUBLE_EQ(slews[3], 0.1);
    expect_geometric(slews, 0, 3);
    expect_geometric(slews, 3, 7);
}

TEST(StartGrid, EachSideTakesItsShareOfTheSpan)
{
    // 200 ps lies at 0.60 of the span in log, so four of the seven intervals fall below it
    const auto slews = start_axis(0.01, 0.2, 1.5, 8);
    EXPECT_DOUBLE_EQ(slews[4], 0.2);

    // an entry next to an end still leaves one interval on that side
    const auto near_low = start_axis(0.0005, 0.00051, 0.5, 8);
    EXPECT_DOUBLE_EQ(near_low[1], 0.00051);
    const auto near_high = start_axis(0.0005, 0.49, 0.5, 8);
    EXPECT_DOUBLE_EQ(near_high[6], 0.49);
}

TEST(StartGrid, EntryOutsideTheSpanFails)
{
    expect_error([] { start_axis(0.01, 0.01, 1.5, 8); }, "IndexGrid");
    expect_error([] { start_axis(0.01, 1.5, 1.5, 8); }, "IndexGrid");
    expect_error([] { start_axis(0.01, 2.0, 1.5, 8); }, "IndexGrid");
    expect_error([] { start_axis(0.0, 0.1, 1.5, 8); }, "IndexGrid");
    expect_error([] { start_axis(0.01, 0.1, 1.5, 2); }, "IndexGrid");
}

// the index top

TEST(StartGrid, TopBelowTheSearchIsExtended)
{
    const std::vector<double> loads{0.0005, 0.01, 0.1772};
    EXPECT_EQ(reaching_top(loads, 0.1773), (std::vector<double>{0.0005, 0.01, 0.1772, 0.1773}));
    EXPECT_EQ(reaching_top(loads, 0.1772001), (std::vector<double>{0.0005, 0.01, 0.1772, 0.1772001}));
}

TEST(StartGrid, TopAboveTheSearchIsNotClamped)
{
    const std::vector<double> loads{0.0005, 0.01, 0.1772};
    EXPECT_EQ(reaching_top(loads, 0.1772), loads);
    EXPECT_EQ(reaching_top(loads, 0.1771999), loads);
    EXPECT_EQ(reaching_top(loads, 0.05), loads);
    expect_error([&] { reaching_top({}, 0.1); }, "IndexGrid");
    expect_error([&] { reaching_top(loads, 0.0); }, "IndexGrid");
}

TEST(StartGrid, NamedGridStartsTheIndex)
{
    const Project project = load_project(source_folder());
    const Cell &cell = project.cell(isolation);
    const IndexGrid &named = cell.start_grids.at("tt");
    const Settings settings;

    const ProcessIndex held = start_index(cell, "tt", settings, 1.5, named.loads.back());
    EXPECT_EQ(held.slews, named.slews);
    EXPECT_EQ(held.loads, named.loads);

    // a search above the named top adds it as a point, and every named point stays
    const ProcessIndex extended = start_index(cell, "tt", settings, 1.5, named.loads.back() + 0.002);
    ASSERT_EQ(extended.loads.size(), named.loads.size() + 1);
    EXPECT_DOUBLE_EQ(extended.loads.back(), named.loads.back() + 0.002);
    EXPECT_TRUE(holds(extended.loads, named.loads.back()));

    // a search below it leaves the named axis whole
    EXPECT_EQ(start_index(cell, "tt", settings, 1.5, named.loads.back() - 0.002).loads, named.loads);

    expect_error([&] { start_index(cell, "tt", settings, 1.2, named.loads.back()); }, "IndexGrid", "max_transition");
}

TEST(StartGrid, EveryNamedGridHoldsTheEntryAndFitsTheLimit)
{
    const Project project = load_project(source_folder());
    const Settings settings;
    for (const char *name : {inverter, isolation, "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"}) {
        const Cell &cell = project.cell(name);
        for (const auto &[process, unused] : project.processes) {
            ASSERT_TRUE(cell.start_grids.count(process)) << name << " " << process;
            const IndexGrid &grid = cell.start_grids.at(process);
            EXPECT_TRUE(holds(grid.slews, cell.inversion_slew)) << name << " " << process;
            EXPECT_TRUE(holds(grid.loads, cell.inversion_load)) << name << " " << process;
            EXPECT_LE(static_cast<int>(grid.slews.size()), settings.max_points);
            EXPECT_LE(static_cast<int>(grid.loads.size()), settings.max_points);
        }
    }
}

TEST(StartGrid, UnnamedGridStartsAroundTheEntry)
{
    const Project project = load_project(source_folder());
    const Cell &cell = project.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4");
    const Settings settings;
    ASSERT_FALSE(cell.start_grids.count("tt"));

    const ProcessIndex index = start_index(cell, "tt", settings, 1.5, 0.95);
    EXPECT_EQ(index.slews.size(), 8u);
    EXPECT_EQ(index.loads.size(), 8u);
    EXPECT_TRUE(holds(index.slews, 0.1));
    EXPECT_TRUE(holds(index.loads, 0.05));
    EXPECT_DOUBLE_EQ(index.loads.back(), 0.95);

    Cell without = cell;
    without.inversion_slew = without.inversion_load = 0;
    expect_error([&] { start_index(without, "tt", settings, 1.5, 0.3); }, "CellDescription", "inversion entry");
}

// the row instances of a process circuit

TEST(StartGrid, InstancesFollowTheNamedLoadAxis)
{
    const Project project = load_project(source_folder());
    const Settings settings;
    const Cell &cell = project.cell(inverter);
    EXPECT_EQ(row_instances(cell, "tt", settings), static_cast<int>(cell.start_grids.at("tt").loads.size()));
    EXPECT_EQ(row_instances(cell, "ss", settings), static_cast<int>(cell.start_grids.at("ss").loads.size()));
    EXPECT_EQ(row_instances(project.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4"), "tt", settings), settings.start_points);

    Settings fixed;
    fixed.instances = 5;
    EXPECT_EQ(row_instances(cell, "tt", fixed), 5);
}

TEST(StartGrid, AxisOneLongerSplitsItsRows)
{
    // a row of one more load than the circuit holds runs as two transients that each span the row
    std::vector<double> loads{0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2};
    const auto chunks = load_chunks(loads, 8);
    ASSERT_EQ(chunks.size(), 2u);
    EXPECT_EQ(chunks[0].size() + chunks[1].size(), loads.size());
    EXPECT_DOUBLE_EQ(chunks[0].front(), 0.0005);
    EXPECT_DOUBLE_EQ(chunks[1].front(), 0.001);
    EXPECT_DOUBLE_EQ(chunks[0].back(), 0.2);
    EXPECT_EQ(load_chunks(std::vector<double>(loads.begin(), loads.end() - 1), 8).size(), 1u);
}

// the slowest and the fastest point

TEST(StartGrid, ExtremePickedInEitherOrder)
{
    EXPECT_EQ(pick_extreme({0.62, 0.54, 0.58}, true), 0u);
    EXPECT_EQ(pick_extreme({0.58, 0.54, 0.62}, true), 2u);
    EXPECT_EQ(pick_extreme({0.62, 0.54, 0.58}, false), 1u);
    EXPECT_EQ(pick_extreme({0.54, 0.62, 0.58}, false), 0u);
    EXPECT_EQ(pick_extreme({0.54, 0.54}, false), 0u);
    expect_error([] { pick_extreme({}, true); }, "Characterise");
}

// refinement from a named grid

TEST(StartGrid, NamedGridThatMissesGainsItsPoints)
{
    const Project project = load_project(source_folder());
    const IndexGrid &named = project.cell(isolation).start_grids.at("ss");

    // a slew midpoint and a load midpoint of the named grid that miss the interpolation bound
    Miss on_slew, on_load;
    on_slew.axis = 0;
    on_slew.value = with_midpoints(named.slews)[9];
    on_slew.excess = 1.3;
    on_load.axis = 1;
    on_load.value = with_midpoints(named.loads)[17];
    on_load.excess = 2.1;

    const Refinement refined = refine(named.slews, named.loads, {on_slew, on_load}, 18);
    EXPECT_TRUE(refined.changed);
    EXPECT_EQ(refined.slews.size(), named.slews.size() + 1);
    EXPECT_EQ(refined.loads.size(), named.loads.size() + 1);
    EXPECT_TRUE(holds(refined.slews, on_slew.value));
    EXPECT_TRUE(holds(refined.loads, on_load.value));
    for (double slew : named.slews)
        EXPECT_TRUE(holds(refined.slews, slew)) << slew;
    for (double load : named.loads)
        EXPECT_TRUE(holds(refined.loads, load)) << load;
    EXPECT_TRUE(refined.unresolved.empty());
}

TEST(StartGrid, NamedGridAtTheLimitKeepsItsMiss)
{
    const Project project = load_project(source_folder());
    const IndexGrid &named = project.cell(inverter).start_grids.at("tt");
    ASSERT_EQ(named.loads.size(), 18u);

    Miss miss;
    miss.axis = 1;
    miss.value = round_index(0.5 * (named.loads[9] + named.loads[10]));
    miss.excess = 1.2;
    const Refinement refined = refine(named.slews, named.loads, {miss}, 18);
    EXPECT_FALSE(refined.changed);
    ASSERT_EQ(refined.unresolved.size(), 1u);
    EXPECT_DOUBLE_EQ(refined.unresolved[0].value, miss.value);
}

// the description

TEST(StartGrid, GridWithoutTheEntryFails)
{
    const std::string root = copy_project_with("inversion = { slew = 0.100, load = 0.010 }", "inversion = { slew = 0.100, load = 0.011 }");
    try {
        load_project(root);
        ADD_FAILURE() << "a grid without the inversion load was taken";
    } catch (const Error &error) {
        std::printf("%s\n", error.what());
        EXPECT_EQ(error.name(), "CellDescription");
        EXPECT_NE(std::string(error.what()).find("loads does not hold the inversion entry 0.011"), std::string::npos);
    }
    std::filesystem::remove_all(root);
}

TEST(StartGrid, GridOfAnUnknownProcessFails)
{
    const std::string root = copy_project_with("[cell.grid.ff]\nslews = [0.01, 0.0215443", "[cell.grid.sf]\nslews = [0.01, 0.0215443");
    expect_error([&] { load_project(root); }, "CellDescription", "process sf");
    std::filesystem::remove_all(root);
}

TEST(StartGrid, GridThatDoesNotRiseFails)
{
    const std::string root = copy_project_with("slews = [0.01, 0.0215443, 0.0464159, 0.1,", "slews = [0.01, 0.0464159, 0.0215443, 0.1,");
    expect_error([&] { load_project(root); }, "CellDescription", "does not rise");
    std::filesystem::remove_all(root);
}

TEST(StartGrid, GridWithoutAnEntryFails)
{
    const std::string root = copy_project_with("inversion = { slew = 0.100, load = 0.010 }\n", "");
    expect_error([&] { load_project(root); }, "CellDescription", "names no inversion entry");
    std::filesystem::remove_all(root);
}

TEST(StartGrid, GarbledEntryFails)
{
    const std::string root = copy_project_with("inversion = { slew = 0.100, load = 0.010 }", "inversion = { slew = \"fast\", load = 0.010 }");
    expect_error([&] { load_project(root); }, "CellDescription", "inversion.slew");
    std::filesystem::remove_all(root);
}
