#include "measure/characteriser.h"

#include "measure/table.h"
#include "spice/circuits.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <iostream>
#include <set>

namespace amtis {

std::vector<ResultRow> Characteriser::run()
{
    std::vector<ResultRow> rows;
    rail_check(rows);

    // max_capacitance searched at every point; the load index reaches the greatest
    const double top_slew = thresholds_.at(points_.front().process).max_transition;
    std::vector<double> point_loads;
    for (const auto &point : points_)
        search_point(point, rows, "max_capacitance");
    for (const auto &row : rows)
        if (row.figure == "max_capacitance")
            point_loads.push_back(row.value);
    const double top_load = index_top(point_loads);
    if (top_load <= settings_.load_low)
        throw Error("Characterise", cell_.name + ": max_capacitance below the first load index");

    std::vector<double> slews = geometric_grid(settings_.slew_low, top_slew, settings_.start_points);
    std::vector<double> loads = geometric_grid(settings_.load_low, round_index(top_load), settings_.start_points);
    const auto misses = refine_index(points_, slews, loads);
    rows.insert(rows.end(), misses.begin(), misses.end());

    for (const auto &point : points_)
        table_rows(point, slews, loads, rows);
    for (const auto &point : points_)
        capacitance_rows(point, rows);
    return rows;
}

std::vector<ResultRow> Characteriser::train()
{
    std::vector<ResultRow> rows;
    rail_check(rows);
    std::vector<std::string> processes;
    for (const auto &point : points_)
        if (std::find(processes.begin(), processes.end(), point.process) == processes.end())
            processes.push_back(point.process);
    for (const auto &process : processes) {
        std::vector<Corner> points;
        for (const auto &point : points_)
            if (point.process == process)
                points.push_back(point);
        train_process(process, points, rows);
    }
    return rows;
}

void Characteriser::train_process(const std::string &process, const std::vector<Corner> &points, std::vector<ResultRow> &rows)
{
    const double top_slew = thresholds_.at(process).max_transition;
    const auto named = cell_.start_grids.find(process);
    slope_ = 0;
    const Extremes extremes = find_extremes(process, points, rows);
    const Corner &slowest = extremes.slowest, &fastest = extremes.fastest;
    std::set<std::string> names;
    for (const auto &point : points)
        names.insert(point.name);
    const double top_load = extremes.top_load;

    // the index is refined at the slowest and the fastest point only, then holds at every point
    const ProcessIndex start = start_index(cell_, process, settings_, top_slew, round_index(top_load));
    std::vector<double> slews = start.slews;
    std::vector<double> loads = start.loads;
    if (named != cell_.start_grids.end() && loads.size() > named->second.loads.size()) {
        std::cerr << cell_.name << ": the named " << process << " load axis ends at " << named->second.loads.back()
                  << " pF, below the searched " << loads.back() << " pF, and is extended to it\n";
        rows.push_back({process, "index_extended", "", "", 0, loads.back(), named->second.loads.back()});
    }
    std::vector<Corner> refined{slowest};
    if (fastest.name != slowest.name)
        refined.push_back(fastest);
    const StepClock refinement_clock(transients_);
    const auto misses = refine_index(refined, slews, loads);
    refinement_clock.row(process, "time_refinement", rows);
    rows.insert(rows.end(), misses.begin(), misses.end());
    for (const auto &point : refined)
        rows.push_back({point.name, "refinement_point", "", "", 0, 0, point.name == slowest.name ? 0.0 : 1.0});

    // the hold slope of every later row and of validation: the greatest per pF seen in the process
    for (const auto &point : points)
        if (slopes_.count(point.name))
            slope_ = std::max(slope_, slopes_.at(point.name));
    rows.push_back({process, "ns_per_pf", "", "", 0, 0, slope_});

    split_rows_ = 0;
    for (const auto &point : points) {
        const StepClock clock(transients_);
        table_rows(point, slews, loads, rows);
        clock.row(point.name, "time_tables", rows);
        for (const auto &[output, load] : table_max_capacitance(point, loads))
            rows.push_back({point.name, "max_capacitance", output, "", top_slew, 0, load});
    }
    rows.push_back({process, "split_rows", "", "", 0, static_cast<double>(loads.size()), static_cast<double>(split_rows_)});

    // the table value against the search where both exist
    for (const auto &row : rows)
        if (row.figure == "max_capacitance_search" && names.count(row.point))
            for (const auto &other : rows)
                if (other.figure == "max_capacitance" && other.point == row.point && other.pin == row.pin)
                    check_table_max_capacitance(cell_.name + " " + row.pin + " at " + row.point, other.value, row.value,
                                                settings_.max_capacitance_relative);

    for (const auto &point : points) {
        const StepClock clock(transients_);
        capacitance_rows(point, rows);
        clock.row(point.name, "time_capacitance", rows);
    }
}

std::vector<ResultRow> Characteriser::on_index(const std::vector<double> &slews, const std::vector<double> &loads, double slope)
{
    std::map<std::string, ProcessIndex> indexes;
    for (const auto &point : points_)
        indexes[point.process] = {slews, loads, slope};
    return on_index(indexes);
}

std::vector<ResultRow> Characteriser::on_index(const std::map<std::string, ProcessIndex> &indexes)
{
    auto index_at = [&](const Corner &point) -> const ProcessIndex & {
        const auto found = indexes.find(point.process);
        if (found == indexes.end())
            throw Error("Characterise", cell_.name + " has no index for process " + point.process);
        slope_ = found->second.slope;
        return found->second;
    };
    std::vector<ResultRow> rows;
    std::map<std::string, int> split;
    for (const auto &point : points_) {
        const ProcessIndex &index = index_at(point);
        split_rows_ = 0;
        table_rows(point, index.slews, index.loads, rows);
        split[point.process] += split_rows_;
        const double top_slew = thresholds_.at(point.process).max_transition;
        for (const auto &[output, load] : table_max_capacitance(point, index.loads))
            rows.push_back({point.name, "max_capacitance", output, "", top_slew, 0, load});
    }
    for (const auto &point : points_) {
        index_at(point);
        capacitance_rows(point, rows);
    }
    for (const auto &[process, count] : split)
        rows.push_back({process, "split_rows", "", "", 0, static_cast<double>(indexes.at(process).loads.size()),
                        static_cast<double>(count)});
    return rows;
}

std::vector<ResultRow> Characteriser::rows_at(const std::vector<DirectRow> &requests, double slope, bool capacitance)
{
    std::vector<ResultRow> rows;
    slope_ = slope;
    const auto arcs = timing_arcs();
    for (const auto &point : points_) {
        for (const auto &[from, slew, loads] : requests) {
            size_t a = 0;
            while (a < arcs.size() && arcs[a].from != from)
                ++a;
            if (a == arcs.size())
                throw Error("Characterise", cell_.name + " has no arc from " + from);
            if (loads.empty())
                throw Error("Characterise", cell_.name + " row from " + from + " at " + spice_number(slew) + " ns has no load");
            fill(point, a, {slew}, loads);
            for (double load : loads) {
                const EdgeValues &e = cache_.at({point.name, a, slew, load});
                for (int kind = 0; kind < 4; ++kind)
                    rows.push_back({point.name, table_kinds[kind], arcs[a].to, arcs[a].from, slew, load, edge_value(e, kind)});
            }
        }
        if (capacitance)
            capacitance_rows(point, rows);
    }
    return rows;
}

}  // namespace amtis
