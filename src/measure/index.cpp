#include "measure/index.h"

#include "measure/table.h"
#include "spice/deck.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace amtis {

const char *const table_kinds[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

double edge_value(const EdgeValues &edge, int kind)
{
    return kind == 0 ? edge.cell_rise : kind == 1 ? edge.cell_fall : kind == 2 ? edge.rise_transition : edge.fall_transition;
}


std::map<std::string, double> least_per_output(const std::vector<std::pair<std::string, double>> &loads)
{
    std::map<std::string, double> least;
    for (const auto &[output, load] : loads) {
        auto found = least.find(output);
        if (found == least.end() || load < found->second)
            least[output] = load;
    }
    return least;
}

std::size_t pick_extreme(const std::vector<double> &values, bool greatest)
{
    if (values.empty())
        throw Error("Characterise", "no values to pick from");
    std::size_t pick = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (greatest ? values[i] > values[pick] : values[i] < values[pick])
            pick = i;
    return pick;
}

std::vector<double> start_axis(double low, double entry, double high, int points)
{
    if (points < 3 || !(low > 0) || !(entry > low) || !(high > entry)) {
        std::ostringstream message;
        message << "a starting axis of " << points << " points needs 0 < low < entry < high, not " << low << ", " << entry << ", "
                << high;
        throw Error("IndexGrid", message.str());
    }
    const int intervals = points - 1;
    const int below = std::clamp(static_cast<int>(std::lround(intervals * std::log(entry / low) / std::log(high / low))), 1,
                                 intervals - 1);
    const int above = intervals - below;
    std::vector<double> axis;
    for (int i = 0; i < below; ++i)
        axis.push_back(round_index(low * std::pow(entry / low, static_cast<double>(i) / below)));
    axis.push_back(entry);
    for (int i = 1; i < above; ++i)
        axis.push_back(round_index(entry * std::pow(high / entry, static_cast<double>(i) / above)));
    axis.push_back(high);
    return axis;
}

std::vector<double> reaching_top(std::vector<double> loads, double top)
{
    if (loads.empty() || !(top > 0))
        throw Error("IndexGrid", "a load axis needs points and a positive top");
    if (top > loads.back())
        loads.push_back(top);
    return loads;
}

ProcessIndex start_index(const Cell &cell, const std::string &process, const Settings &settings, double top_slew,
                         double top_load)
{
    ProcessIndex index;
    const auto named = cell.start_grids.find(process);
    if (named != cell.start_grids.end()) {
        if (std::fabs(named->second.slews.back() - top_slew) > 1e-12) {
            std::ostringstream message;
            message << cell.name << ": the named " << process << " grid ends at a slew of " << named->second.slews.back()
                    << " ns, not at the max_transition of " << top_slew << " ns";
            throw Error("IndexGrid", message.str());
        }
        if (static_cast<int>(named->second.slews.size()) > settings.max_points ||
            static_cast<int>(named->second.loads.size()) > settings.max_points)
            throw Error("IndexGrid", cell.name + ": the named " + process + " grid has more than " +
                                         std::to_string(settings.max_points) + " points on an axis");
        index.slews = named->second.slews;
        index.loads = reaching_top(named->second.loads, top_load);
        return index;
    }
    if (!(cell.inversion_slew > 0))
        throw Error("CellDescription", cell.name + " names no inversion entry to start its index around");
    index.slews = start_axis(settings.slew_low, cell.inversion_slew, top_slew, settings.start_points);
    index.loads = start_axis(settings.load_low, cell.inversion_load, top_load, settings.start_points);
    return index;
}

int row_instances(const Cell &cell, const std::string &process, const Settings &settings)
{
    if (settings.instances > 0)
        return settings.instances;
    const auto named = cell.start_grids.find(process);
    return named != cell.start_grids.end() ? static_cast<int>(named->second.loads.size()) : settings.start_points;
}

double index_top(const std::vector<double> &loads)
{
    if (loads.empty())
        throw Error("Characterise", "no max_capacitance to end the load index at");
    return *std::max_element(loads.begin(), loads.end());
}

double worse_transition(const EdgeValues &edge) { return std::max(edge.rise_transition, edge.fall_transition); }

double load_at_transition(const std::vector<double> &loads, const std::vector<double> &transitions, double limit,
                          double tolerance)
{
    if (loads.size() < 2 || loads.size() != transitions.size())
        throw Error("MaxCapacitance", "a load row needs two or more loads with a transition each");
    for (size_t j = 0; j < transitions.size(); ++j)
        if (!std::isfinite(transitions[j]) || transitions[j] <= 0)
            throw Error("MaxCapacitance", "transition " + std::to_string(transitions[j]) + " ns at load " + std::to_string(loads[j]) + " pF");
    if (transitions.front() >= limit)
        throw Error("MaxCapacitance", "transition already at " + std::to_string(transitions.front()) + " ns at the first load");
    for (size_t j = 0; j + 1 < loads.size(); ++j)
        if (transitions[j + 1] >= limit) {
            const double share = (limit - transitions[j]) / (transitions[j + 1] - transitions[j]);
            return loads[j] + share * (loads[j + 1] - loads[j]);
        }
    // the index ends at the searched max_capacitance, which the search holds only to its tolerance
    if (transitions.back() >= limit - tolerance)
        return loads.back();
    throw Error("IndexTop", "transition " + std::to_string(transitions.back()) + " ns at the last load " +
                                std::to_string(loads.back()) + " pF is short of " + std::to_string(limit) + " ns");
}

std::map<std::string, double> least_reached(const std::vector<ArcReach> &reaches)
{
    if (reaches.empty())
        throw Error("MaxCapacitance", "no arcs to read max_capacitance from");
    std::vector<std::pair<std::string, double>> reached;
    std::map<std::string, std::string> short_of;
    for (const auto &reach : reaches) {
        if (reach.reached)
            reached.emplace_back(reach.output, reach.load);
        else if (!short_of.count(reach.output))
            short_of[reach.output] = reach.shortfall;
    }
    auto least = least_per_output(reached);
    for (const auto &[output, shortfall] : short_of)
        if (!least.count(output))
            throw Error("IndexTop", shortfall);
    return least;
}

void check_table_max_capacitance(const std::string &where, double table, double searched, double relative)
{
    if (!(searched > 0) || !(table > 0) || std::fabs(table - searched) > relative * searched) {
        std::ostringstream message;
        message << where << ": max_capacitance " << table << " pF from the transition table against " << searched
                << " pF searched, more than " << relative * 100 << "% apart";
        throw Error("MaxCapacitance", message.str());
    }
}

std::vector<std::vector<double>> load_chunks(std::vector<double> loads, int instances)
{
    if (instances < 1)
        throw Error("Characterise", "a bench holds no row instance");
    std::sort(loads.begin(), loads.end());
    const size_t size = static_cast<size_t>(instances);
    std::vector<std::vector<double>> chunks((loads.size() + size - 1) / size);
    for (size_t k = 0; k < loads.size(); ++k)
        chunks[k % chunks.size()].push_back(loads[k]);
    return chunks;
}

double hold_after(const Settings &settings, double transition, const Thresholds &thresholds)
{
    return settings.settle_base + settings.hold_transitions * std::max(transition, 0.1 * thresholds.max_transition);
}

}  // namespace amtis
