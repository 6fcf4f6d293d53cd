#include "common/config.h"
#include "measure/characterise.h"
#include "measure/characteriser.h"
#include "measure/table.h"
#include "spice/ngspice.h"

#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <tuple>
#include <vector>

using namespace amtis;

namespace {

using Key = std::tuple<std::string, std::string, std::string, double, double>;

std::map<Key, double> by_entry(const std::vector<ResultRow> &rows)
{
    std::map<Key, double> entries;
    for (const auto &row : rows)
        entries[{row.figure, row.pin, row.related_pin, row.slew, row.load}] = row.value;
    return entries;
}

std::vector<double> geometric(double low, double high, int count)
{
    std::vector<double> values;
    for (int k = 0; k < count; ++k)
        values.push_back(low * std::pow(high / low, static_cast<double>(k) / (count - 1)));
    return values;
}

double seconds_since(std::chrono::steady_clock::time_point start)
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// the entries of one training point (1.76 V, 45 C, between the searched columns) on four rows of a
// 14 by 14 index up to the cell's tt index top, with the release 1 settings (20 ps maximum step, hold
// from the slope of the 1.35 V search) and with the defaults; tables within 0.2% or 0.1 ps, capacitances
// within 0.2%. The rows are the first slew and the three largest, where the long ramps hold the
// inverter's light-load entries that move most. The search at 1.35 V runs in the first session,
// before its point is timed.
void hold_point(const std::string &cell_name, double index_top)
{
    const Project project = load_project(source_folder());
    const Cell &cell = project.cell(cell_name);
    const Corner searched{"tt_045C_1v35", "tt", 1.35, 45};
    const Corner point{"tt_045C_1v76", "tt", 1.76, 45};
    const auto thresholds = kit_thresholds(project, {point});
    const auto grid = geometric(0.01, 1.5, 14);
    const std::vector<double> slews{grid[0], grid[11], grid[12], grid[13]};
    const auto loads = geometric(0.0005, index_top, 14);

    Settings before;
    before.max_step = 0.02;
    before.hold_from_reached = false;
    before.instances = 15;
    const Settings after;

    // each setting in a session of its own, so each session.log times one setting's rows
    double slope = 0;
    const auto timed = [&](const Settings &settings, const std::string &name, double &seconds, std::string &folder) {
        folder = scratch_folder(name);
        auto session = open_session(project, cell, "test", {"tt"}, settings, folder);
        if (slope == 0) {
            Characteriser search(project, cell, {searched}, thresholds, before, *session);
            search.select(searched);
            for (const auto &arc : cell.arcs) {
                double arc_slope = 0;
                search.max_capacitance(arc, arc_slope);
                slope = std::max(slope, arc_slope);
            }
        }
        const auto start = std::chrono::steady_clock::now();
        Characteriser characteriser(project, cell, {point}, thresholds, settings, *session);
        const auto entries = by_entry(characteriser.on_index(slews, loads, slope));
        seconds = seconds_since(start);
        session->close();
        return entries;
    };
    double old_seconds = 0, new_seconds = 0;
    std::string old_folder, new_folder;
    const auto old_entries = timed(before, "point-before", old_seconds, old_folder);
    const auto new_entries = timed(after, "point-after", new_seconds, new_folder);

    ASSERT_EQ(old_entries.size(), new_entries.size());
    int compared = 0, outside = 0;
    double worst = 0;
    for (const auto &[key, old_value] : old_entries) {
        const auto found = new_entries.find(key);
        ASSERT_NE(found, new_entries.end()) << std::get<0>(key);
        const std::string &figure = std::get<0>(key);
        const bool table = figure == "cell_rise" || figure == "cell_fall" || figure == "rise_transition" || figure == "fall_transition";
        const double bound = table ? std::max(0.002 * std::fabs(old_value), 0.0001) : 0.002 * std::fabs(old_value);
        const double ratio = std::fabs(found->second - old_value) / bound;
        worst = std::max(worst, ratio);
        ++compared;
        if (ratio > 1) {
            ++outside;
            ADD_FAILURE() << figure << " " << std::get<2>(key) << " to " << std::get<1>(key) << " at " << std::get<3>(key) << " ns, "
                          << std::get<4>(key) << " pF: " << found->second << " against " << old_value;
        }
    }
    std::printf("%s at %s: %d entries, worst %.2f of 0.2%% or 0.1 ps, %d outside; point %.1f s before (%s), %.1f s after (%s)\n",
                cell_name.c_str(), point.name.c_str(), compared, worst, outside, old_seconds, old_folder.c_str(), new_seconds,
                new_folder.c_str());
}

}  // namespace

// a known miss: three light-load entries (32 ps to 125 ps) move by up to 1.15 times the bound
TEST(PointCostMiss, InverterTablesHoldAcrossSettings)
{
    hold_point("sky130_fd_sc_hd__lpflow_clkinvkapwr_2", 0.4775);
}

TEST(PointCost, IsolationTablesHoldAcrossSettings)
{
    hold_point("sky130_fd_sc_hd__lpflow_inputiso1p_1", 0.1772);
}
