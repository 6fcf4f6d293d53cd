#include "measure/characterise.h"

#include "common/logic.h"
#include "liberty/kit_header.h"
#include "measure/search.h"
#include "spice/circuits.h"
#include "spice/code_digest.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runlock.h"
#include "strike/qcrit.h"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <sstream>

namespace amtis {

namespace {

// ngspice wants seconds and farads in the commands
std::string ns(double value) { return spice_number(value * 1e-9); }

std::string pf(double value) { return spice_number(value * 1e-12); }

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double need(const std::map<std::string, double> &values, const std::string &name)
{
    auto found = values.find(lower(name));
    if (found == values.end())
        throw Error("Measurement", "ngspice gave no value for " + name);
    return found->second;
}

bool output_rises_first(const Arc &arc) { return arc.sense != "negative_unate"; }

const char *const table_kinds[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

double edge_value(const EdgeValues &edge, int kind)
{
    return kind == 0 ? edge.cell_rise : kind == 1 ? edge.cell_fall : kind == 2 ? edge.rise_transition : edge.fall_transition;
}

// wall time and transients of a step, as a row of the results (slew holds the transients)
class Clock {
public:
    explicit Clock(const int &transients) : transients_(transients), first_(transients), start_(std::chrono::steady_clock::now()) {}
    void row(const std::string &point, const std::string &figure, std::vector<ResultRow> &rows) const
    {
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
        rows.push_back({point, figure, "", "", static_cast<double>(transients_ - first_), 0, seconds});
    }

private:
    const int &transients_;
    int first_;
    std::chrono::steady_clock::time_point start_;
};

}  // namespace

std::string Settings::text() const
{
    std::ostringstream out;
    out << "* settings instances=" << instances << " start_points=" << start_points << " max_points=" << max_points
        << " slew_low=" << slew_low << " load_low=" << load_low << " interpolation=" << interpolation_relative << "/"
        << interpolation_absolute << " max_step=" << max_step << "/" << top_slew_max_step << "/" << capacitance_max_step
        << " start_delay=" << start_delay
        << " settle_base=" << settle_base << " hold=" << hold_transitions << (hold_from_reached ? "/reached" : "/slope") << "/"
        << settle_retries << " capacitance=" << capacitance_slew << "/" << capacitance_load
        << " search=" << search_start << "/" << max_expansions << "/" << max_steps << "/" << load_tolerance << "/"
        << transition_tolerance << " rail=" << rail_fraction << " settle=" << settle_fraction << "\n";
    return out.str();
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

void check_table_max_capacitance(const std::string &where, double table, double searched, double relative)
{
    if (!(searched > 0) || !(table > 0) || std::fabs(table - searched) > relative * searched) {
        std::ostringstream message;
        message << where << ": max_capacitance " << table << " pF from the transition table against " << searched
                << " pF searched, more than " << relative * 100 << "% apart";
        throw Error("MaxCapacitance", message.str());
    }
}

bool near_rail(double level, double rail, double vdd, double fraction) { return std::fabs(level - rail) <= fraction * vdd; }

std::map<std::string, Thresholds> kit_thresholds(const Project &project, const std::vector<Corner> &points)
{
    std::map<std::string, Thresholds> thresholds;
    std::vector<std::string> processes{"tt"};
    for (const auto &point : points)
        processes.push_back(point.process);
    for (const auto &process : processes) {
        if (thresholds.count(process))
            continue;
        auto file = project.kit_liberty.find(process);
        if (file == project.kit_liberty.end())
            throw Error("KitLiberty", "cells description names no kit Liberty for process " + process);
        const KitHeader header = read_kit_header(project.kit.liberty(file->second));
        Thresholds t;
        t.input_rise = header.input_threshold_rise();
        t.input_fall = header.input_threshold_fall();
        t.output_rise = header.output_threshold_rise();
        t.output_fall = header.output_threshold_fall();
        t.slew_lower_rise = header.slew_lower_threshold_rise();
        t.slew_upper_rise = header.slew_upper_threshold_rise();
        t.slew_lower_fall = header.slew_lower_threshold_fall();
        t.slew_upper_fall = header.slew_upper_threshold_fall();
        t.slew_derate = header.slew_derate();
        t.max_transition = header.default_max_transition();
        thresholds[process] = t;
    }
    return thresholds;
}

std::unique_ptr<Session> open_session(const Project &project, const Cell &cell, const std::string &stage,
                                      const std::vector<std::string> &processes, const Settings &settings,
                                      const std::string &folder)
{
    make_dirs(folder);
    const std::string header = session_header(project, cell, stage, processes);
    for (const auto &process : processes) {
        const Bench bench = make_bench(project, cell, process, bench_vdd, row_instances(cell, process, settings));
        write_text(folder + "/bench_" + process + ".cir", bench.text);
    }
    auto session = std::make_unique<Session>(folder, header.substr(0, header.find('\n')));
    session->run(header.substr(header.find('\n') + 1));
    return session;
}

std::string session_header(const Project &project, const Cell &cell, const std::string &stage,
                           const std::vector<std::string> &processes, bool strike)
{
    std::string sources;
    for (const auto &process : processes) {
        sources += "source bench_" + process + ".cir\n";
        if (strike)
            for (const auto &group : qcrit_groups())
                sources += "source " + group.kind + "_" + process + ".cir\n";
    }
    const std::string path = project.path("decks/session.sp");
    return render(read_text(path), {{"stage", stage}, {"cell", cell.name}, {"sources", sources}}, path);
}

Characteriser::Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                             const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                             Session &session)
    : Characteriser(project, cell, points, thresholds, settings, session, nullptr)
{
}

Characteriser::Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                             const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                             Session &session, Circuits *circuits)
    : project_(project), cell_(cell), points_(points), thresholds_(thresholds), settings_(settings), session_(session)
{
    if (!circuits) {
        owned_ = std::make_unique<Circuits>(session, bench_vdd);
        circuits = owned_.get();
    }
    circuits_ = circuits;
    if (points_.empty())
        throw Error("Characterise", "no points to characterise " + cell.name + " at");
    for (const auto &point : points_) {
        if (!circuits_->has("bench", cell.name, point.process))
            throw Error("Characterise", "session has no circuit for process " + point.process);
        if (!thresholds_.count(point.process))
            throw Error("Characterise", "no kit thresholds for process " + point.process);
    }
}

Characteriser::~Characteriser() = default;

Striker &Characteriser::striker(std::size_t group)
{
    if (strikers_.empty()) {
        if (cell_.strike_node.empty())
            throw Error("CellDescription", cell_.name + " has no strike node to search Qcrit on");
        for (const auto &each : qcrit_groups())
            strikers_.push_back(std::make_unique<Striker>(cell_, each.kind, group_instances(each).shapes, each.limits, session_,
                                                          *circuits_));
    }
    return *strikers_.at(group);
}

void Characteriser::qcrit_point(const Corner &point, const std::vector<double> &starts, std::vector<ResultRow> &rows)
{
    const QcritInstances instances = qcrit_instances();
    const auto start = std::chrono::steady_clock::now();
    session_.note("Qcrit at " + point.name);
    std::vector<QcritResult> found;
    std::size_t transients = 0;
    const auto &groups = qcrit_groups();
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const QcritInstances group = group_instances(groups[g]);
        std::vector<double> group_starts;
        if (!starts.empty())
            group_starts.assign(starts.begin() + static_cast<std::ptrdiff_t>(found.size()),
                                starts.begin() + static_cast<std::ptrdiff_t>(found.size() + group.loads.size()));
        const auto searched = striker(g).qcrit(point, group.loads, group.pulses, group_starts);
        transients += searched.front().log.size();
        found.insert(found.end(), searched.begin(), searched.end());
    }
    if (found.size() != instances.shapes.size())
        throw Error("Pulse", "the Qcrit groups hold " + std::to_string(found.size()) + " of " +
                                 std::to_string(instances.shapes.size()) + " instances");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (std::size_t k = 0; k < found.size(); ++k)
        rows.push_back({point.name, "qcrit", cell_.strike_node, instances.shapes[k], 0, instances.loads[k], found[k].qcrit});
    rows.push_back({point.name, "time_qcrit", "", "", static_cast<double>(transients), 0, seconds});
}

std::vector<ResultRow> Characteriser::qcrit_rows()
{
    // spans of each process's points, for the neighbour distance
    std::map<std::string, std::array<double, 4>> ranges;   // lowest and highest VDD, lowest and highest T
    for (const auto &point : points_) {
        auto found = ranges.find(point.process);
        if (found == ranges.end()) {
            ranges[point.process] = {point.vdd, point.vdd, point.temp, point.temp};
            continue;
        }
        auto &r = found->second;
        r = {std::min(r[0], point.vdd), std::max(r[1], point.vdd), std::min(r[2], point.temp), std::max(r[3], point.temp)};
    }
    std::map<std::string, std::pair<double, double>> spans;
    for (const auto &[process, r] : ranges)
        spans[process] = {r[1] > r[0] ? r[1] - r[0] : 1.0, r[3] > r[2] ? r[3] - r[2] : 1.0};

    std::vector<ResultRow> rows;
    std::vector<Corner> searched;
    std::vector<std::vector<double>> values;
    for (const auto &point : points_) {
        const auto &[vdd_span, temp_span] = spans.at(point.process);
        const std::size_t near = nearest_point(point, searched, vdd_span, temp_span);
        const std::vector<double> starts = near < searched.size() ? values[near] : std::vector<double>{};
        std::vector<ResultRow> point_rows;
        qcrit_point(point, starts, point_rows);
        std::vector<double> found;
        for (const auto &row : point_rows)
            if (row.figure == "qcrit")
                found.push_back(row.value);
        searched.push_back(point);
        values.push_back(found);
        rows.insert(rows.end(), point_rows.begin(), point_rows.end());
    }
    return rows;
}

std::vector<ResultRow> Characteriser::qcrit_rows_from(const std::vector<double> &starts)
{
    if (starts.size() != qcrit_instances().shapes.size())
        throw Error("Characterise", cell_.name + ": " + std::to_string(starts.size()) + " Qcrit starts for " +
                                        std::to_string(qcrit_instances().shapes.size()) + " instances");
    std::vector<ResultRow> rows;
    for (const auto &point : points_)
        qcrit_point(point, starts, rows);
    return rows;
}

void Characteriser::select(const Corner &point)
{
    circuits_->select(circuits_->find("bench", cell_.name, point.process), point.vdd, point.temp, vdd_sources(cell_));
    current_ = point;
}

int Characteriser::instances() const { return row_instances(cell_, current().process, settings_); }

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

double Characteriser::hold_for(double load) const
{
    const Thresholds &t = thresholds_.at(current().process);
    const double per_pf = ns_per_pf_ > 0 ? ns_per_pf_ : 20.0;
    return settings_.settle_base + settings_.hold_transitions * std::max(per_pf * load, 0.1 * t.max_transition);
}

double Characteriser::hold_for_row(size_t arc_index, const std::vector<double> &loads) const
{
    const auto found = reached_.find({current().name, arc_index, loads.back()});
    if (!settings_.hold_from_reached || found == reached_.end())
        return hold_for(loads.back());
    double largest = found->second;
    for (double load : loads) {
        const auto other = reached_.find({current().name, arc_index, load});
        if (other != reached_.end())
            largest = std::max(largest, other->second);
    }
    const Thresholds &t = thresholds_.at(current().process);
    return settings_.settle_base + settings_.hold_transitions * std::max(largest, 0.1 * t.max_transition);
}

std::vector<EdgeValues> Characteriser::row(const Arc &arc, double slew, const std::vector<double> &loads, double hold)
{
    // a hold that only just passes the 2% check still moves the second edge's delay by about 1%, so a
    // row that needed a longer hold is taken from one more run with the hold doubled again
    for (int attempt = 0;; ++attempt) {
        try {
            const auto edges = row_once(arc, slew, loads, hold);
            return attempt == 0 ? edges : row_once(arc, slew, loads, 2 * hold);
        } catch (const Error &error) {
            if (error.name() != "Settle" || attempt >= settings_.settle_retries)
                throw;
            hold *= 2;
        }
    }
}

std::vector<EdgeValues> Characteriser::row_once(const Arc &arc, double slew, const std::vector<double> &loads, double hold)
{
    const Corner &point = current();
    const Thresholds &t = thresholds_.at(point.process);
    const double vdd = point.vdd;
    const std::string out_pin = arc.to;
    const int instances = this->instances();
    if (loads.empty() || static_cast<int>(loads.size()) > instances)
        throw Error("Characterise", "a row holds 1 to " + std::to_string(instances) + " loads");

    // input ramp: full swing over slew / (upper - lower), times the derate
    const double ramp = slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double fall_ramp = slew * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    const double start = settings_.start_delay;
    const double second_edge = start + ramp + hold;
    const double stop = start + ramp + fall_ramp + 2 * hold;

    std::string commands;
    for (const auto &pin : cell_.inputs()) {
        std::string pulse;
        if (pin == arc.from)
            pulse = "[ 0 " + spice_number(vdd) + " " + ns(start) + " " + ns(ramp) + " " + ns(fall_ramp) + " " + ns(hold) + " " +
                    ns(2 * stop) + " ]";
        else
            pulse = dc_pulse(arc.side.count(pin) ? arc.side.at(pin) * vdd : 0.0);
        commands += "alter @" + input_source(pin) + "[pulse] = " + pulse + "\n";
        commands += "alter @" + capacitance_source(pin) + "[pulse] = " + dc_pulse(0) + "\n";
    }
    for (int k = 0; k < instances; ++k) {
        const double load = k < static_cast<int>(loads.size()) ? loads[k] : settings_.load_low;
        for (const auto &output : cell_.outputs())
            commands += "alter " + load_name(k, output) + " = " + pf(load) + "\n";
    }
    session_.run(commands);
    std::ostringstream note;
    note << "row " << point.name << " " << arc.from << " slew " << slew << " loads " << loads.size() << " top " << loads.back()
         << " hold " << hold << " stop " << stop;
    session_.note(note.str());
    // the search and the table rows at the top slew must agree within the search tolerance (1 ps), which
    // the coarser step of the other rows does not hold on a 1.5 ns edge
    const double max_step = slew >= t.max_transition ? settings_.top_slew_max_step : settings_.max_step;
    session_.analyse("tran 1e-12 " + ns(stop) + " 0 " + ns(max_step), point.temp);
    ++transients_;

    const bool rises_first = output_rises_first(arc);
    const std::string in = "v(" + input_node(arc.from) + ")";
    // the input rises first; a negative-unate output falls on that edge
    const std::string in_for_out_rise = rises_first ? "rise=1" : "fall=1";
    const std::string in_for_out_fall = rises_first ? "fall=1" : "rise=1";
    const double in_level_for_out_rise = (rises_first ? t.input_rise : t.input_fall) * vdd;
    const double in_level_for_out_fall = (rises_first ? t.input_fall : t.input_rise) * vdd;

    commands.clear();
    std::set<std::string> edges;
    for (size_t k = 0; k < loads.size(); ++k) {
        const std::string out = "v(" + output_node(static_cast<int>(k), out_pin) + ")";
        const std::string id = std::to_string(k);
        for (const char *name : {"dr", "df", "tr", "tf"})
            edges.insert(name + id);
        commands += "meas tran dr" + id + " trig " + in + " val=" + spice_number(in_level_for_out_rise) + " " + in_for_out_rise +
                    " targ " + out + " val=" + spice_number(t.output_rise * vdd) + " rise=1\n";
        commands += "meas tran df" + id + " trig " + in + " val=" + spice_number(in_level_for_out_fall) + " " + in_for_out_fall +
                    " targ " + out + " val=" + spice_number(t.output_fall * vdd) + " fall=1\n";
        commands += "meas tran tr" + id + " trig " + out + " val=" + spice_number(t.slew_lower_rise * vdd) + " rise=1 targ " + out +
                    " val=" + spice_number(t.slew_upper_rise * vdd) + " rise=1\n";
        commands += "meas tran tf" + id + " trig " + out + " val=" + spice_number(t.slew_upper_fall * vdd) + " fall=1 targ " + out +
                    " val=" + spice_number(t.slew_lower_fall * vdd) + " fall=1\n";
        commands += "meas tran sa" + id + " find " + out + " at=" + ns(start) + "\n";
        commands += "meas tran sb" + id + " find " + out + " at=" + ns(second_edge) + "\n";
        commands += "meas tran sc" + id + " find " + out + " at=" + ns(stop - 0.001) + "\n";
    }
    commands += "destroy all";

    // an edge that does not complete within the run is a row that did not settle, which row() runs
    // again with a longer hold
    const std::string output = session_.run(commands, edges);
    const auto failed = Session::failed_measurements(output);
    if (!failed.empty()) {
        std::ostringstream message;
        message << cell_.name << " " << arc.from << " to " << arc.to << " at " << point.name << ", slew " << slew << " ns, hold "
                << hold << " ns: the edge measurement " << *failed.begin() << " found no crossing within the run";
        throw Error("Settle", message.str());
    }
    const auto values = Session::values(output);

    std::vector<EdgeValues> result;
    const double low_level = 0, high_level = vdd;
    const double first_level = rises_first ? high_level : low_level;
    const double other_level = rises_first ? low_level : high_level;
    for (size_t k = 0; k < loads.size(); ++k) {
        const std::string id = std::to_string(k);
        const double levels[3] = {need(values, "sa" + id), need(values, "sb" + id), need(values, "sc" + id)};
        const double wanted[3] = {other_level, first_level, other_level};
        for (int s = 0; s < 3; ++s)
            if (!near_rail(levels[s], wanted[s], vdd, settings_.settle_fraction)) {
                std::ostringstream message;
                message << cell_.name << " " << arc.from << " to " << arc.to << " at " << point.name << ", slew " << slew
                        << " ns, load " << loads[k] << " pF: output at " << levels[s] << " V, not settled at "
                        << wanted[s] << " V before " << (s == 0 ? "the first edge" : s == 1 ? "the second edge" : "the end");
                throw Error("Settle", message.str());
            }
        EdgeValues edge;
        edge.cell_rise = need(values, "dr" + id) * 1e9;
        edge.cell_fall = need(values, "df" + id) * 1e9;
        edge.rise_transition = need(values, "tr" + id) * 1e9 / t.slew_derate;
        edge.fall_transition = need(values, "tf" + id) * 1e9 / t.slew_derate;
        if (edge.rise_transition <= 0 || edge.fall_transition <= 0)
            throw Error("Measurement", cell_.name + ": non-positive transition at " + point.name);
        result.push_back(edge);
    }
    return result;
}

PinCapacitance Characteriser::capacitance(const std::string &pin)
{
    const Corner &point = current();
    const Thresholds &t = thresholds_.at(point.process);
    const double vdd = point.vdd;
    std::map<std::string, int> side;
    for (const auto &arc : cell_.arcs)
        if (arc.from == pin && arc.type == "combinational") {
            side = arc.side;
            break;
        }

    const double ramp = settings_.capacitance_slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double fall_ramp = settings_.capacitance_slew * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    const double hold = hold_for(settings_.capacitance_load);
    const double start = settings_.start_delay;
    const double stop = start + ramp + fall_ramp + 2 * hold;

    std::string commands;
    for (const auto &input : cell_.inputs()) {
        commands += "alter @" + input_source(input) + "[pulse] = " + dc_pulse(0) + "\n";
        std::string pulse;
        if (input == pin)
            pulse = "[ 0 " + spice_number(vdd) + " " + ns(start) + " " + ns(ramp) + " " + ns(fall_ramp) + " " + ns(hold) + " " +
                    ns(2 * stop) + " ]";
        else
            pulse = dc_pulse(side.count(input) ? side.at(input) * vdd : 0.0);
        commands += "alter @" + capacitance_source(input) + "[pulse] = " + pulse + "\n";
    }
    for (const auto &output : cell_.outputs())
        commands += "alter " + capacitance_load_name(output) + " = " + pf(settings_.capacitance_load) + "\n";
    session_.run(commands);
    session_.note("capacitance " + point.name + " " + pin + " stop " + std::to_string(stop));
    session_.analyse("tran 1e-12 " + ns(stop) + " 0 " + ns(settings_.capacitance_max_step), point.temp);

    const std::string current_vector = "i(" + capacitance_source(pin) + ")";
    const double middle = start + ramp + hold;
    commands = "meas tran qr integ " + current_vector + " from=" + ns(start) + " to=" + ns(middle) + "\n";
    commands += "meas tran qf integ " + current_vector + " from=" + ns(middle) + " to=" + ns(stop) + "\n";
    commands += "destroy all";
    const auto values = Session::values(session_.run(commands));

    // the source delivers the rising charge, so its branch current is negative then
    PinCapacitance result;
    result.rise = -need(values, "qr") / vdd * 1e12;
    result.fall = need(values, "qf") / vdd * 1e12;
    if (result.rise <= 0 || result.fall <= 0) {
        std::ostringstream message;
        message << cell_.name << " pin " << pin << " at " << point.name << ": charge gives " << result.rise << " pF rising and "
                << result.fall << " pF falling";
        throw Error("Capacitance", message.str());
    }
    return result;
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

void Characteriser::rail_check(std::vector<ResultRow> &rows)
{
    const Corner nominal{"rail", "tt", 1.80, 25};
    select(nominal);
    const auto inputs = cell_.inputs();
    const double vdd = nominal.vdd;
    for (unsigned state = 0; state < (1u << inputs.size()); ++state) {
        std::map<std::string, int> levels;
        for (size_t i = 0; i < inputs.size(); ++i)
            levels[inputs[i]] = (state >> i) & 1u;
        if (!cell_.latch_enable.empty() && levels[cell_.latch_enable] == 0)
            continue;

        std::string commands;
        std::string label;
        for (const auto &input : inputs) {
            commands += "alter @" + input_source(input) + "[pulse] = " + dc_pulse(levels[input] * vdd) + "\n";
            label += (label.empty() ? "" : " ") + input + "=" + std::to_string(levels[input]);
        }
        session_.run(commands);
        session_.analyse("op", nominal.temp);
        std::string print = "print";
        for (const auto &output : cell_.outputs())
            print += " v(" + output_node(0, output) + ")";
        const auto values = Session::values(session_.run(print + "\ndestroy all"));

        for (const auto &output : cell_.outputs()) {
            const Pin &pin = *cell_.pin(output);
            const bool high = cell_.latch_enable.empty() ? evaluate_function(pin.function, levels)
                                                         : levels.at(cell_.latch_data) != 0;
            const double level = need(values, "v(" + output_node(0, output) + ")");
            const double rail = high ? vdd : 0.0;
            rows.push_back({nominal.name, "rail", output, label, 0, 0, level});
            if (!near_rail(level, rail, vdd, settings_.rail_fraction)) {
                std::ostringstream message;
                message << cell_.name << " output " << output << " sits at " << level << " V for " << label << ", not within "
                        << settings_.rail_fraction * 100 << "% of " << (high ? pin.related_power : pin.related_ground) << " ("
                        << rail << " V) at tt, 1.80 V, 25 C";
                throw Error("RailCheck", message.str());
            }
        }
    }
}

std::vector<Arc> Characteriser::timing_arcs() const
{
    std::vector<Arc> arcs;
    for (const auto &arc : cell_.arcs)
        if (arc.type == "combinational")
            arcs.push_back(arc);
    return arcs;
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

std::string dc_pulse(double level) { return "[ " + held_pulse(level) + " ]"; }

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
    std::vector<std::pair<std::string, double>> arc_loads;
    for (size_t a = 0; a < arcs.size(); ++a) {
        fill(point, a, {t.max_transition}, loads);
        std::vector<double> worse;
        for (double load : loads)
            worse.push_back(worse_transition(cache_.at({point.name, a, t.max_transition, load})));
        try {
            arc_loads.emplace_back(arcs[a].to, load_at_transition(loads, worse, t.max_transition, settings_.transition_tolerance));
        } catch (const Error &error) {
            throw Error(error.name(), cell_.name + " " + arcs[a].from + " to " + arcs[a].to + " at " + point.name + ": " +
                                          std::string(error.what()).substr(error.name().size() + 2));
        }
    }
    return least_per_output(arc_loads);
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
        const Clock clock(transients_);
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
        const Clock clock(transients_);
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
    const Clock refinement_clock(transients_);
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
        const Clock clock(transients_);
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
        const Clock clock(transients_);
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

std::vector<ResultRow> run_in_folder(const RunFolder &folder, const std::string &header, const std::string &deck,
                                     const std::vector<std::pair<std::string, std::string>> &files,
                                     const std::function<std::vector<ResultRow>(Session &)> &body, double &seconds)
{
    const RunLock lock(folder);
    folder.prepare();
    write_text(folder.path + "/deck.sp", deck);
    for (const auto &[name, text] : files)
        write_text(folder.path + "/" + name, text);
    std::vector<ResultRow> rows;
    try {
        Session session(folder.path, header.substr(0, header.find('\n')));
        session.run(header.substr(header.find('\n') + 1));
        rows = body(session);
        seconds = session.seconds();
        session.close();
        write_results(folder.path + "/results.csv", rows);
    } catch (const Error &error) {
        // the session's own error leads even when its folder was removed from under it
        std::string kept;
        try {
            kept = "session folder " + folder.fail();
        } catch (const Error &rename) {
            kept = rename.what();
        }
        throw Error(error.name(), std::string(error.what()).substr(error.name().size() + 2) + " (" + kept + ")");
    }
    return rows;
}

std::string thresholds_and_arcs(const Cell &cell, const std::map<std::string, Thresholds> &thresholds)
{
    std::ostringstream out;
    for (const auto &[process, t] : thresholds)
        out << "* thresholds " << process << " " << t.input_rise << " " << t.input_fall << " " << t.output_rise << " "
            << t.output_fall << " " << t.slew_lower_rise << " " << t.slew_upper_rise << " " << t.slew_lower_fall << " "
            << t.slew_upper_fall << " " << t.slew_derate << " " << t.max_transition << "\n";
    for (const auto &arc : cell.arcs) {
        out << "* arc " << arc.from << " " << arc.to << " " << arc.sense << " " << arc.type;
        for (const auto &[pin, level] : arc.side)
            out << " " << pin << "=" << level;
        out << "\n";
    }
    return out.str();
}

std::string kit_stamps(const Project &project, const Cell &cell)
{
    std::vector<std::string> files{project.kit.models(), project.kit.netlist()};
    if (!cell.netlist.empty())
        files.push_back(project.path(cell.netlist));
    const std::string corners = project.kit.root + "/libs.tech/combined/corners/";
    for (const auto &name : {"tt.spice", "ss.spice", "ff.spice"})
        files.push_back(corners + name);
    return file_stamps(files);
}

namespace {

std::vector<std::string> processes_of(const std::vector<Corner> &points)
{
    std::set<std::string> processes{"tt"};
    for (const auto &point : points)
        processes.insert(point.process);
    return {processes.begin(), processes.end()};
}

std::string plan_text(const Cell &cell, const std::vector<Corner> &points,
                      const std::map<std::string, Thresholds> &thresholds, const Settings &settings)
{
    std::ostringstream out;
    out << "* cell " << cell.name << "\n";
    for (const auto &point : points)
        out << "* point " << point.name << " " << point.process << " " << spice_number(point.vdd) << " " << spice_number(point.temp) << "\n";
    out << thresholds_and_arcs(cell, thresholds) << settings.text();
    return out.str();
}

struct Generated {
    std::string deck;           // header, plan and every circuit, hashed
    std::string header;
    std::vector<std::pair<std::string, std::string>> files;   // circuit files of the session, by name
};

// the Qcrit plan: every instance of the Qcrit circuit and the search limits
bool has_strike(const Cell &cell) { return !cell.strike_node.empty(); }

std::string qcrit_plan()
{
    const QcritInstances instances = qcrit_instances();
    std::ostringstream out;
    for (std::size_t k = 0; k < instances.pulses.size(); ++k) {
        const StrikePulse &pulse = instances.pulses[k];
        out << "* qcrit_instance " << k << " " << pulse.shape << " " << spice_number(pulse.ta) << " " << spice_number(pulse.tb) << " "
            << spice_number(pulse.tau) << " " << spice_number(instances.loads[k]) << "\n";
    }
    for (const auto &group : qcrit_groups()) {
        const QcritLimits &limits = group.limits;
        out << "* qcrit " << group.kind;
        for (double load : group.loads)
            out << " " << spice_number(load);
        out << " limits " << spice_number(limits.start) << " " << limits.expansions << " " << spice_number(limits.tolerance) << " "
            << limits.steps << " " << spice_number(limits.max_step) << " " << spice_number(limits.strike_start) << " "
            << spice_number(limits.stop) << "\n";
    }
    return out.str();
}

Generated generate(const Project &project, const Cell &cell, const std::string &stage, const std::vector<Corner> &points,
                   const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                   const std::string &plan = "", bool strike = false)
{
    Generated generated;
    const auto processes = processes_of(points);
    generated.header = session_header(project, cell, stage, processes, strike);
    generated.deck = generated.header + plan_text(cell, points, thresholds, settings) + plan + (strike ? qcrit_plan() : "");
    for (const auto &process : processes) {
        const Bench bench = make_bench(project, cell, process, bench_vdd, row_instances(cell, process, settings));
        generated.files.emplace_back("bench_" + process + ".cir", bench.text);
        generated.deck += bench.text;
        if (strike)
            for (const auto &group : qcrit_groups()) {
                const Bench qcrit = make_strike_bench(project, cell, group.kind, process, bench_vdd, group_instances(group).shapes,
                                                      group.limits.strike_start);
                generated.files.emplace_back(group.kind + "_" + process + ".cir", qcrit.text);
                generated.deck += qcrit.text;
            }
    }
    return generated;
}

// the one key of every session's run folder
RunFolder session_folder(const Project &project, const Cell &cell, const Generated &generated, const std::string &runs)
{
    return run_folder(runs, cell.name, generated.deck, ngspice_version(), kit_stamps(project, cell), code_digest());
}

template <typename Body>
CharacteriseOutcome run_session(const Project &project, const Cell &cell, const std::string &stage,
                                const std::vector<Corner> &points, const std::map<std::string, Thresholds> &thresholds,
                                const Settings &settings, const std::string &runs, Body body, const std::string &plan = "",
                                bool strike = false)
{
    const Generated generated = generate(project, cell, stage, points, thresholds, settings, plan, strike);
    const RunFolder folder = session_folder(project, cell, generated, runs);
    CharacteriseOutcome outcome;
    outcome.folder = folder.path;
    if (folder.complete()) {
        outcome.reused = true;
        outcome.rows = read_results(folder.path + "/results.csv");
        return outcome;
    }

    outcome.rows = run_in_folder(folder, generated.header, generated.deck, generated.files, [&](Session &session) {
        Characteriser characteriser(project, cell, points, thresholds, settings, session);
        return body(characteriser);
    }, outcome.seconds);
    return outcome;
}

}  // namespace

RunFolder characterise_folder(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                              const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                              const std::string &runs)
{
    return session_folder(project, cell, generate(project, cell, "characterise", points, thresholds, settings), runs);
}

CharacteriseOutcome characterise(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                 const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                 const std::string &runs)
{
    return run_session(project, cell, "characterise", points, thresholds, settings, runs,
                       [](Characteriser &characteriser) { return characteriser.run(); });
}

std::vector<Corner> training_points(const std::vector<Process> &processes)
{
    std::vector<Corner> points;
    for (const auto &process : processes) {
        const auto grid = process.training();
        points.insert(points.end(), grid.begin(), grid.end());
    }
    return points;
}

std::vector<ResultRow> rows_at(const std::vector<ResultRow> &rows, const std::vector<Corner> &points, const std::string &own)
{
    std::set<std::string> names;
    for (const auto &point : points)
        names.insert(point.name);
    if (!own.empty())
        names.insert(own);
    std::vector<ResultRow> kept;
    for (const auto &row : rows)
        if (names.count(row.point))
            kept.push_back(row);
    return kept;
}

std::vector<ResultRow> process_rows(const std::vector<ResultRow> &rows, const Process &process)
{
    return rows_at(rows, process.training(), process.name);
}

RunFolder train_folder(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                       const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs)
{
    return session_folder(project, cell,
                          generate(project, cell, "train", training_points(processes), thresholds, settings, "", has_strike(cell)), runs);
}

CharacteriseOutcome train(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                          const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs)
{
    return run_session(project, cell, "train", training_points(processes), thresholds, settings, runs,
                       [&](Characteriser &characteriser) {
                           auto rows = characteriser.train();
                           if (has_strike(cell)) {
                               const auto qcrit = characteriser.qcrit_rows();
                               rows.insert(rows.end(), qcrit.begin(), qcrit.end());
                           }
                           return rows;
                       }, "", has_strike(cell));
}

namespace {

std::string index_plan(const std::vector<double> &slews, const std::vector<double> &loads, double slope)
{
    std::ostringstream out;
    out << "* index_slew";
    for (double slew : slews)
        out << " " << spice_number(slew);
    out << "\n* index_load";
    for (double load : loads)
        out << " " << spice_number(load);
    out << "\n* ns_per_pf " << spice_number(slope) << "\n";
    return out.str();
}

}  // namespace

CharacteriseOutcome validate_runs(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                  const std::map<std::string, ProcessIndex> &indexes,
                                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                  const std::string &runs)
{
    std::string plan;
    for (const auto &[process, index] : indexes)
        plan += "* index of " + process + "\n" + index_plan(index.slews, index.loads, index.slope);
    return run_session(project, cell, "validate", points, thresholds, settings, runs,
                       [&](Characteriser &characteriser) {
                           auto rows = characteriser.on_index(indexes);
                           if (has_strike(cell)) {
                               const auto qcrit = characteriser.qcrit_rows();
                               rows.insert(rows.end(), qcrit.begin(), qcrit.end());
                           }
                           return rows;
                       }, plan, has_strike(cell));
}

CharacteriseOutcome corner_rows(const Project &project, const Cell &cell, const Corner &corner,
                                const std::vector<DirectRow> &requests, double slope, bool capacitance,
                                const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                const std::string &runs, const std::vector<double> &qcrit_starts)
{
    std::string plan = index_plan({}, {}, slope);
    if (!qcrit_starts.empty()) {
        plan += "* qcrit_start";
        for (double start : qcrit_starts)
            plan += " " + spice_number(start);
        plan += "\n";
    }
    for (const auto &[from, slew, loads] : requests) {
        plan += "* row " + from + " " + spice_number(slew);
        for (double load : loads)
            plan += " " + spice_number(load);
        plan += "\n";
    }
    plan += capacitance ? "* capacitance\n" : "";
    return run_session(project, cell, "corner", {corner}, thresholds, settings, runs,
                       [&](Characteriser &characteriser) {
                           auto rows = characteriser.rows_at(requests, slope, capacitance);
                           if (!qcrit_starts.empty()) {
                               const auto qcrit = characteriser.qcrit_rows_from(qcrit_starts);
                               rows.insert(rows.end(), qcrit.begin(), qcrit.end());
                           }
                           return rows;
                       }, plan, !qcrit_starts.empty());
}

void rail_stage(const Project &project, const Cell &cell, const std::map<std::string, Thresholds> &thresholds,
                const Settings &settings, const std::string &runs)
{
    const std::vector<Corner> nominal{{"rail", "tt", 1.80, 25}};
    run_session(project, cell, "rail", nominal, thresholds, settings, runs, [](Characteriser &characteriser) {
        std::vector<ResultRow> rows;
        characteriser.rail_check(rows);
        return rows;
    });
}

CellResult collect(const Cell &cell, const Corner &corner, const std::vector<ResultRow> &rows)
{
    CellResult result;
    result.cell = cell;
    result.corner = corner;
    for (const auto &row : rows) {
        if (row.point != corner.name)
            continue;
        if (row.figure == "index_slew")
            result.slews.push_back(row.value);
        else if (row.figure == "index_load")
            result.loads.push_back(row.value);
        else if (row.figure == "max_capacitance")
            result.max_capacitance[row.pin] = row.value;
        else if (row.figure == "rise_capacitance")
            result.capacitance[row.pin].rise = row.value;
        else if (row.figure == "fall_capacitance")
            result.capacitance[row.pin].fall = row.value;
    }
    if (result.slews.empty() || result.loads.empty())
        throw Error("Results", cell.name + " has no index at " + corner.name);

    auto index_of = [](const std::vector<double> &axis, double value, const std::string &what) {
        for (size_t i = 0; i < axis.size(); ++i)
            if (std::fabs(axis[i] - value) <= 1e-9)
                return i;
        throw Error("Results", what + " " + std::to_string(value) + " is not on the index");
    };
    for (const auto &arc : cell.arcs) {
        if (arc.type != "combinational")
            continue;
        ArcTables tables;
        tables.arc = arc;
        const auto all = tables.all();
        for (Table *table : all) {
            table->slews = result.slews;
            table->loads = result.loads;
            table->values.assign(result.slews.size(), std::vector<double>(result.loads.size(), std::nan("")));
        }
        for (const auto &row : rows) {
            if (row.point != corner.name || row.pin != arc.to || row.related_pin != arc.from)
                continue;
            Table *table = row.figure == "cell_rise" ? &tables.cell_rise
                         : row.figure == "cell_fall" ? &tables.cell_fall
                         : row.figure == "rise_transition" ? &tables.rise_transition
                         : row.figure == "fall_transition" ? &tables.fall_transition : nullptr;
            if (!table)
                continue;
            table->values[index_of(result.slews, row.slew, "slew")][index_of(result.loads, row.load, "load")] = row.value;
        }
        for (Table *table : all)
            for (const auto &line : table->values)
                for (double value : line)
                    if (!std::isfinite(value))
                        throw Error("Results", cell.name + " " + arc.from + " to " + arc.to + " has a missing table entry at " + corner.name);
        result.arcs.push_back(tables);
    }
    for (const auto &input : cell.inputs())
        if (!result.capacitance.count(input))
            throw Error("Results", cell.name + " pin " + input + " has no capacitance at " + corner.name);
    for (const auto &output : cell.outputs())
        if (!result.max_capacitance.count(output))
            throw Error("Results", cell.name + " output " + output + " has no max_capacitance at " + corner.name);
    return result;
}

}  // namespace amtis
