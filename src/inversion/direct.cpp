#include "inversion/direct.h"

#include "inversion/crossover.h"
#include "measure/characteriser.h"
#include "spice/code_digest.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <tuple>

namespace amtis {

namespace {

using PairKey = std::tuple<std::string, std::string, long, double>;   // process, from pin, VDD in resolution steps, temperature

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(a)); }

long vdd_step(double vdd) { return std::lround(vdd / inversion_resolution); }

std::string run_name(const std::string &process, const std::string &from, double vdd, double temp)
{
    char text[96];
    std::snprintf(text, sizeof text, "%s_%s_%.4fV_%gC", process.c_str(), from.c_str(), vdd, temp);
    return text;
}

// one load instance a circuit: a row on the process circuit also loads heavy loads, and in a probe a
// 0.2 pF load on isobufsrc_4 at 1.20 V, ss, -40 C did not settle within eight times its hold
Settings one_instance()
{
    Settings settings;
    settings.instances = 1;
    return settings;
}

struct Plan {
    std::string header, deck;
    std::vector<std::pair<std::string, std::string>> files;
};

const ProcessIndex &index_of(const std::map<std::string, ProcessIndex> &indexes, const std::string &process)
{
    const auto found = indexes.find(process);
    if (found == indexes.end() || found->second.loads.empty())
        throw Error("Inversion", "no index loads of process " + process + " for the inversion rows");
    return found->second;
}

void check_entry_load(const Cell &cell, const ProcessIndex &index, const std::string &process)
{
    for (double load : index.loads)
        if (same(load, cell.inversion_load))
            return;
    throw Error("Inversion", "the " + process + " index of " + cell.name + " does not hold the inversion load " +
                                 spice_number(cell.inversion_load) + " pF");
}

Plan make_plan(const Project &project, const Cell &cell, const std::map<std::string, ProcessIndex> &indexes,
               const std::map<std::string, Thresholds> &thresholds, const Settings &settings)
{
    Plan plan;
    std::vector<std::string> processes;
    for (const auto &[name, process] : project.processes)
        processes.push_back(name);
    plan.header = session_header(project, cell, "inversion", processes);

    std::ostringstream text;
    text << "* cell " << cell.name << "\n* inversion slew " << spice_number(cell.inversion_slew) << " load "
         << spice_number(cell.inversion_load) << " hot " << spice_number(inversion_hot) << " cold " << spice_number(inversion_cold)
         << " tolerance " << spice_number(inversion_tolerance) << " margin " << spice_number(inversion_margin) << " resolution "
         << spice_number(inversion_resolution) << "\n";
    for (const auto &[name, process] : project.processes) {
        text << "* bracket " << name;
        for (double vdd : inversion_bracket(process))
            text << " " << spice_number(vdd);
        const ProcessIndex &index = index_of(indexes, name);
        check_entry_load(cell, index, name);
        text << "\n* hold " << name << " " << spice_number(hold_after(settings, index.slope * index.loads.back(), thresholds.at(name))) << "\n";
    }
    text << thresholds_and_arcs(cell, thresholds) << settings.text();

    plan.deck = plan.header + text.str();
    for (const auto &name : processes) {
        const Bench bench = make_bench(project, cell, name, bench_vdd, settings.instances);
        plan.files.emplace_back("bench_" + name + ".cir", bench.text);
        plan.deck += bench.text;
    }
    return plan;
}

// the bisection of every arc and table; pair gives the hot and cold runs at a VDD, from a session or
// from the rows of one
std::vector<DirectArc> search(const Project &project, const Cell &cell,
                              const std::function<DirectPair(const std::string &, const Arc &, double)> &pair)
{
    std::vector<DirectArc> found;
    for (const auto &[name, process] : project.processes)
        for (const auto &arc : cell.timing_arcs()) {
            std::map<long, DirectPair> seen;
            auto at = [&](double vdd) -> const DirectPair & {
                const long step = vdd_step(vdd);
                auto known = seen.find(step);
                if (known == seen.end())
                    known = seen.emplace(step, pair(name, arc, direct_vdd(vdd))).first;
                return known->second;
            };
            DirectArc result;
            result.process = name;
            result.arc = arc;
            result.low = process.vdd_low;
            result.high = process.vdd_high;
            const auto bracket = inversion_bracket(process);
            result.rise = bisect_roots([&](double vdd) { return hot_less_cold(at(vdd), "cell_rise"); }, bracket, inversion_tolerance);
            result.fall = bisect_roots([&](double vdd) { return hot_less_cold(at(vdd), "cell_fall"); }, bracket, inversion_tolerance);
            result.at_low = at(process.vdd_low);
            result.at_high = at(process.vdd_high);
            result.transients = 2 * static_cast<int>(seen.size());
            found.push_back(result);
        }
    return found;
}

// a value of the row by its figure; false for a figure outside the four tables
bool set_value(EdgeValues &edge, const std::string &figure, double value)
{
    if (figure == "cell_rise")
        edge.cell_rise = value;
    else if (figure == "cell_fall")
        edge.cell_fall = value;
    else if (figure == "rise_transition")
        edge.rise_transition = value;
    else if (figure == "fall_transition")
        edge.fall_transition = value;
    else
        return false;
    return true;
}

void add_rows(std::vector<ResultRow> &rows, const Corner &run, const Arc &arc, const Cell &cell, const EdgeValues &edge)
{
    rows.push_back({run.name, "vdd", "", "", 0, 0, run.vdd});
    rows.push_back({run.name, "temp", "", "", 0, 0, run.temp});
    rows.push_back({run.name, "cell_rise", arc.to, arc.from, cell.inversion_slew, cell.inversion_load, edge.cell_rise});
    rows.push_back({run.name, "cell_fall", arc.to, arc.from, cell.inversion_slew, cell.inversion_load, edge.cell_fall});
    rows.push_back({run.name, "rise_transition", arc.to, arc.from, cell.inversion_slew, cell.inversion_load, edge.rise_transition});
    rows.push_back({run.name, "fall_transition", arc.to, arc.from, cell.inversion_slew, cell.inversion_load, edge.fall_transition});
}

// the runs of a folder by process, from pin, VDD and temperature
std::map<PairKey, EdgeValues> read_runs(const std::vector<ResultRow> &rows, const std::string &folder)
{
    std::map<std::string, std::pair<double, double>> where;
    for (const auto &row : rows) {
        if (row.figure == "vdd")
            where[row.point].first = row.value;
        if (row.figure == "temp")
            where[row.point].second = row.value;
    }
    std::map<PairKey, EdgeValues> runs;
    for (const auto &row : rows) {
        if (row.figure == "vdd" || row.figure == "temp")
            continue;
        const auto point = where.find(row.point);
        const auto cut = row.point.find('_');
        if (point == where.end() || cut == std::string::npos)
            throw Error("Inversion", folder + " has a row at " + row.point + " with no VDD and temperature");
        EdgeValues &edge = runs[{row.point.substr(0, cut), row.related_pin, vdd_step(point->second.first), point->second.second}];
        if (!set_value(edge, row.figure, row.value))
            throw Error("Inversion", folder + " has a row of an unknown figure " + row.figure);
    }
    return runs;
}

}  // namespace

std::vector<double> inversion_bracket(const Process &process)
{
    if (!(process.vdd_high > process.vdd_low))
        throw Error("Inversion", "process " + process.name + " has no voltage domain");
    return {direct_vdd(process.vdd_low - inversion_margin), direct_vdd(process.vdd_low), direct_vdd(process.vdd_high),
            direct_vdd(process.vdd_high + inversion_margin)};
}

double table_delay(const EdgeValues &edge, const std::string &table)
{
    if (table == "cell_rise")
        return edge.cell_rise;
    if (table == "cell_fall")
        return edge.cell_fall;
    throw Error("Inversion", "no delay table " + table);
}

double hot_less_cold(const DirectPair &pair, const std::string &table)
{
    return table_delay(pair.hot, table) - table_delay(pair.cold, table);
}

DirectOutcome direct_inversion(const Project &project, const Cell &cell, const std::map<std::string, ProcessIndex> &indexes,
                               const std::string &runs, bool may_run)
{
    if (!(cell.inversion_slew > 0) || !(cell.inversion_load > 0))
        throw Error("Inversion", cell.name + " names no inversion entry");
    if (cell.timing_arcs().empty())
        throw Error("Inversion", cell.name + " has no combinational arc");

    const Settings settings = one_instance();
    std::vector<Corner> nominal;
    for (const auto &[name, process] : project.processes)
        nominal.push_back({name, name, process.vdd_low, inversion_hot});
    const auto thresholds = kit_thresholds(project, nominal);
    const Plan plan = make_plan(project, cell, indexes, thresholds, settings);
    const RunFolder folder = run_folder(runs, cell.name, plan.deck, ngspice_version(), kit_stamps(project, cell), code_digest());

    DirectOutcome outcome;
    outcome.folder = folder.path;
    if (folder.complete()) {
        outcome.reused = true;
        const auto known = read_runs(read_results(folder.path + "/results.csv"), folder.path);
        auto lookup = [&](double vdd, double temp, const std::string &process, const Arc &arc) {
            const auto found = known.find({process, arc.from, vdd_step(vdd), temp});
            if (found == known.end()) {
                std::ostringstream text;
                text << folder.path << " has no run of " << arc.from << " to " << arc.to << " at " << process << ", " << vdd
                     << " V, " << temp << " C; remove the folder to run the search again";
                throw Error("Inversion", text.str());
            }
            return found->second;
        };
        outcome.arcs = search(project, cell, [&](const std::string &process, const Arc &arc, double vdd) {
            return DirectPair{vdd, lookup(vdd, inversion_hot, process, arc), lookup(vdd, inversion_cold, process, arc)};
        });
    } else if (!may_run) {
        throw Error("Inversion", cell.name + " has no direct inversion runs in " + folder.path + "; run `amtis inversion " + cell.name + "`");
    } else {
        run_in_folder(folder, plan.header, plan.deck, plan.files, [&](Session &session) {
            std::vector<Corner> ends;
            for (const auto &[name, process] : project.processes)
                for (double temp : {inversion_hot, inversion_cold})
                    ends.push_back({run_name(name, "end", process.vdd_low, temp), name, process.vdd_low, temp});
            Characteriser characteriser(project, cell, ends, thresholds, settings, session);
            std::vector<ResultRow> rows;
            outcome.arcs = search(project, cell, [&](const std::string &process, const Arc &arc, double vdd) {
                // the hold that a row of the whole index takes, from its heaviest load and the hold slope of the
                // training searches, because the second edge's delay moves with how far slow internal nodes settle
                const ProcessIndex &index = index_of(indexes, process);
                const double hold = hold_after(settings, index.slope * index.loads.back(), thresholds.at(process));
                DirectPair pair{vdd, {}, {}};
                for (double temp : {inversion_hot, inversion_cold}) {
                    const Corner run{run_name(process, arc.from, vdd, temp), process, vdd, temp};
                    characteriser.select(run);
                    const EdgeValues edge = characteriser.row(arc, cell.inversion_slew, {cell.inversion_load}, hold).front();
                    add_rows(rows, run, arc, cell, edge);
                    (temp == inversion_hot ? pair.hot : pair.cold) = edge;
                }
                return pair;
            });
            return rows;
        }, outcome.seconds);
    }
    for (const auto &arc : outcome.arcs)
        outcome.transients += arc.transients;
    return outcome;
}

}  // namespace amtis
