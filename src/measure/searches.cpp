#include "measure/characteriser.h"

#include "common/search.h"
#include "measure/table.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"

#include <algorithm>
#include <set>

namespace amtis {

double Characteriser::rank_transition(const Corner &point, double load)
{
    const double top_slew = thresholds_.at(point.process).max_transition;
    const auto arcs = timing_arcs();
    double worse = 0;
    for (size_t a = 0; a < arcs.size(); ++a) {
        fill(point, a, {top_slew}, {load});
        worse = std::max(worse, worse_transition(cache_.at({point.name, a, top_slew, load})));
    }
    return worse;
}

double Characteriser::max_capacitance(const Arc &arc, double &ns_per_pf)
{
    const Thresholds &t = thresholds_.at(current().process);
    const double slew = t.max_transition;
    // the hold after each edge follows the transition per pF seen at the last load past the start
    double per_pf = 20.0;
    auto transition_excess = [&](double load) {
        const double hold = settings_.settle_base + 4 * std::max(per_pf * load, t.max_transition);
        const double worse = worse_transition(row(arc, slew, {load}, hold).front());
        if (load >= settings_.search_start)
            per_pf = worse / load;
        return worse - t.max_transition;
    };
    const Bracket bracket = expand_bracket(transition_excess, settings_.load_low, settings_.search_start, settings_.max_expansions);
    if (bracket.f_low >= 0)
        throw Error("SearchBracket", cell_.name + ": transition already exceeds " + spice_number(t.max_transition) + " ns at " +
                                         spice_number(settings_.load_low) + " pF");
    const SearchResult found = brent(transition_excess, bracket, settings_.load_tolerance, settings_.transition_tolerance,
                                     settings_.max_steps);
    ns_per_pf = t.max_transition / found.x;
    return found.x;
}

double Characteriser::search_point(const Corner &point, std::vector<ResultRow> &rows, const std::string &figure)
{
    select(point);
    const double top_slew = thresholds_.at(point.process).max_transition;
    double slope = 0;
    std::vector<std::pair<std::string, double>> arc_loads;
    for (const auto &arc : timing_arcs()) {
        double arc_slope = 0;
        arc_loads.emplace_back(arc.to, max_capacitance(arc, arc_slope));
        slope = std::max(slope, arc_slope);
    }
    double least = 0;
    bool first = true;
    for (const auto &[output, load] : least_per_output(arc_loads)) {
        rows.push_back({point.name, figure, output, "", top_slew, round_index(load), round_index(load)});
        least = first ? load : std::min(least, load);
        first = false;
    }
    slopes_[point.name] = slope;
    return least;
}

double Characteriser::slope_at(const Corner &point) const
{
    auto found = slopes_.find(point.name);
    if (found != slopes_.end())
        return found->second;

    // a training point takes the slowest search of its own temperature and process
    double slope = 0;
    for (const auto &other : points_)
        if (other.process == point.process && other.temp == point.temp && slopes_.count(other.name))
            slope = std::max(slope, slopes_.at(other.name));
    return slope > 0 ? slope : slope_;
}

Characteriser::Extremes Characteriser::find_extremes(const std::string &process, const std::vector<Corner> &points,
                                                     std::vector<ResultRow> &rows)
{
    // the drive need not be monotonic in temperature (clkinvkapwr_2 is strongest at 0 C and 2.00 V, not
    // at -45 C), so the lowest and the highest VDD of every temperature are ranked by one row at the top
    // slew on the load that the named grid ends at
    const Thresholds &t = thresholds_.at(process);
    double vdd_low = points.front().vdd, vdd_high = vdd_low;
    for (const auto &point : points) {
        vdd_low = std::min(vdd_low, point.vdd);
        vdd_high = std::max(vdd_high, point.vdd);
    }
    if (!(vdd_high > vdd_low))
        throw Error("Characterise", cell_.name + ": the " + process + " training grid has no two voltages to rank its points at");
    const auto named = cell_.start_grids.find(process);
    const double rank_load = named != cell_.start_grids.end() ? named->second.loads.back() : settings_.search_start;
    std::vector<Corner> lowest, highest;
    std::vector<double> lowest_transitions, highest_transitions;
    for (const auto &point : points) {
        if (point.vdd != vdd_low && point.vdd != vdd_high)
            continue;
        const StepClock clock(transients_);
        const double worse = rank_transition(point, rank_load);
        clock.row(point.name, "time_rank", rows);
        rows.push_back({point.name, "rank_transition", "", "", t.max_transition, rank_load, worse});
        slopes_[point.name] = worse / rank_load;
        (point.vdd == vdd_low ? lowest : highest).push_back(point);
        (point.vdd == vdd_low ? lowest_transitions : highest_transitions).push_back(worse);
    }
    Extremes extremes;
    extremes.slowest = lowest[pick_extreme(lowest_transitions, true)];
    extremes.fastest = highest[pick_extreme(highest_transitions, false)];

    // one search at the fastest point fixes the index top; a point of the highest VDD whose transition
    // at that top is still short of the limit reaches further, so it is searched as well
    std::set<std::string> searched;
    Corner next = extremes.fastest;
    for (;;) {
        const StepClock clock(transients_);
        search_point(next, rows, "max_capacitance_search");
        clock.row(next.name, "time_search", rows);
        searched.insert(next.name);
        double greatest = 0;
        for (const auto &row : rows)
            if (row.figure == "max_capacitance_search" && row.point == next.name)
                greatest = std::max(greatest, row.value);
        if (greatest > extremes.top_load) {
            extremes.top_load = greatest;
            extremes.fastest = next;
        }
        const double top = start_index(cell_, process, settings_, t.max_transition, round_index(extremes.top_load)).loads.back();
        bool again = false;
        for (const auto &point : highest)
            if (!searched.count(point.name) && rank_transition(point, top) < t.max_transition - settings_.transition_tolerance) {
                next = point;
                again = true;
                break;
            }
        if (!again)
            break;
    }
    if (extremes.top_load <= settings_.load_low)
        throw Error("Characterise", cell_.name + ": max_capacitance below the first load index at " + process);
    return extremes;
}

}  // namespace amtis
