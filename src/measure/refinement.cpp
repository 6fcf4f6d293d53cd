#include "measure/characteriser.h"

#include "measure/table.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <iostream>
#include <set>

namespace amtis {

void Characteriser::fill(const Corner &point, size_t arc_index, const std::vector<double> &row_slews,
                         const std::vector<double> &row_loads)
{
    const auto arcs = timing_arcs();
    bool selected = false;
    for (double slew : row_slews) {
        std::vector<double> missing;
        for (double load : row_loads)
            if (!cache_.count({point.name, arc_index, slew, load}))
                missing.push_back(load);
        if (missing.empty())
            continue;
        if (!selected) {
            select(point);
            ns_per_pf_ = slope_at(point);
            selected = true;
        }
        // every transient of a row, in whichever round it runs, holds as long as the row's heaviest load
        // needs: the second edge's delay depends on how far slow internal nodes have settled (the PMOS
        // stack node of inputiso1p_1 moves SLEEP to X cell_fall by 0.6 ps between a 1.1 ns and an 8 ns hold)
        std::vector<double> row_sorted = row_loads;
        std::sort(row_sorted.begin(), row_sorted.end());
        const double hold = hold_for_row(arc_index, row_sorted);
        const auto chunks = load_chunks(missing, instances());
        if (chunks.size() > 1)
            ++split_rows_;
        for (const auto &chunk : chunks) {
            const auto edges = row(arcs[arc_index], slew, chunk, hold);
            for (size_t k = 0; k < chunk.size(); ++k) {
                cache_[{point.name, arc_index, slew, chunk[k]}] = edges[k];
                double &reached = reached_[{point.name, arc_index, chunk[k]}];
                reached = std::max(reached, worse_transition(edges[k]));
            }
        }
    }
}

std::vector<ResultRow> Characteriser::refine_index(const std::vector<Corner> &points, std::vector<double> &slews,
                                                   std::vector<double> &loads)
{
    const auto arcs = timing_arcs();
    for (int round = 0;; ++round) {
        const auto dense_slews = with_midpoints(slews);
        const auto dense_loads = with_midpoints(loads);
        std::vector<Miss> misses;
        std::vector<std::tuple<std::string, size_t, int>> tables;
        for (const auto &point : points)
            for (size_t a = 0; a < arcs.size(); ++a) {
                fill(point, a, dense_slews, dense_loads);
                for (int kind = 0; kind < 4; ++kind) {
                    std::vector<std::vector<double>> values(dense_slews.size(), std::vector<double>(dense_loads.size()));
                    for (size_t i = 0; i < dense_slews.size(); ++i)
                        for (size_t j = 0; j < dense_loads.size(); ++j)
                            values[i][j] = edge_value(cache_.at({point.name, a, dense_slews[i], dense_loads[j]}), kind);
                    auto found = interpolation_misses(dense_slews, dense_loads, values, settings_.interpolation_relative,
                                                      settings_.interpolation_absolute);
                    for (auto &miss : found)
                        miss.source = static_cast<int>(tables.size());
                    tables.emplace_back(point.name, a, kind);
                    misses.insert(misses.end(), found.begin(), found.end());
                    if (!found.empty()) {
                        const auto worst = *std::max_element(found.begin(), found.end(),
                                                             [](const Miss &a, const Miss &b) { return a.excess < b.excess; });
                        std::cerr << "  " << point.name << " " << arcs[a].from << " " << table_kinds[kind] << ": " << found.size()
                                  << " misses, worst " << worst.error << " ns against " << worst.simulated << " ns at the "
                                  << (worst.axis == 0 ? "slew" : "load") << " midpoint " << worst.value << "\n";
                    }
                }
            }
        const Refinement refined = refine(slews, loads, misses, settings_.max_points);
        std::cerr << cell_.name << ": grid round " << round << ", " << slews.size() << " slews x " << loads.size()
                  << " loads, " << misses.size() << " midpoint misses\n";
        if (!refined.changed) {
            // a cell centre misses on both axes and is written once
            std::vector<ResultRow> rows;
            std::set<std::tuple<int, double, double>> written;
            for (const auto &miss : refined.unresolved) {
                if (!written.insert({miss.source, miss.slew, miss.load}).second)
                    continue;
                const auto &[point, a, kind] = tables[miss.source];
                rows.push_back({point, "interpolation_miss", arcs[a].to, arcs[a].from + " " + table_kinds[kind], miss.slew,
                                miss.load, miss.error});
            }
            return rows;
        }
        slews = refined.slews;
        loads = refined.loads;
    }
}

void Characteriser::table_rows(const Corner &point, const std::vector<double> &slews, const std::vector<double> &loads,
                               std::vector<ResultRow> &rows)
{
    const auto arcs = timing_arcs();
    for (size_t a = 0; a < arcs.size(); ++a)
        fill(point, a, slews, loads);
    for (double slew : slews)
        rows.push_back({point.name, "index_slew", "", "", slew, 0, slew});
    for (double load : loads)
        rows.push_back({point.name, "index_load", "", "", 0, load, load});
    for (size_t a = 0; a < arcs.size(); ++a)
        for (double slew : slews)
            for (double load : loads) {
                const EdgeValues &e = cache_.at({point.name, a, slew, load});
                for (int kind = 0; kind < 4; ++kind)
                    rows.push_back({point.name, table_kinds[kind], arcs[a].to, arcs[a].from, slew, load, edge_value(e, kind)});
            }
}

std::map<std::string, double> Characteriser::table_max_capacitance(const Corner &point, const std::vector<double> &loads)
{
    const auto arcs = timing_arcs();
    const Thresholds &t = thresholds_.at(point.process);
    std::vector<ArcReach> reaches;
    for (size_t a = 0; a < arcs.size(); ++a) {
        fill(point, a, {t.max_transition}, loads);
        std::vector<double> worse;
        for (double load : loads)
            worse.push_back(worse_transition(cache_.at({point.name, a, t.max_transition, load})));
        ArcReach reach;
        reach.output = arcs[a].to;
        try {
            reach.load = load_at_transition(loads, worse, t.max_transition, settings_.transition_tolerance);
            reach.reached = true;
        } catch (const Error &error) {
            const std::string message = cell_.name + " " + arcs[a].from + " to " + arcs[a].to + " at " + point.name + ": " +
                                        std::string(error.what()).substr(error.name().size() + 2);
            if (error.name() != "IndexTop")
                throw Error(error.name(), message);
            reach.shortfall = message;
        }
        reaches.push_back(reach);
    }
    return least_reached(reaches);
}

void Characteriser::capacitance_rows(const Corner &point, std::vector<ResultRow> &rows)
{
    select(point);
    ns_per_pf_ = slope_at(point);
    for (const auto &pin : cell_.inputs()) {
        const PinCapacitance c = capacitance(pin);
        rows.push_back({point.name, "rise_capacitance", pin, "", settings_.capacitance_slew, settings_.capacitance_load, c.rise});
        rows.push_back({point.name, "fall_capacitance", pin, "", settings_.capacitance_slew, settings_.capacitance_load, c.fall});
    }
}

}  // namespace amtis
