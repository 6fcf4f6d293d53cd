#include "measure/plan.h"

#include "spice/circuits.h"
#include "spice/code_digest.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "strike/qcrit.h"

#include <set>
#include <sstream>

namespace amtis {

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

// the Qcrit lines: every instance of the Qcrit circuit and the search limits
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

}  // namespace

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

bool has_strike(const Cell &cell) { return !cell.strike_node.empty(); }

SessionPlan session_plan(const Project &project, const Cell &cell, const std::string &stage, const std::vector<Corner> &points,
                         const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &lines,
                         bool strike)
{
    SessionPlan plan;
    const auto processes = processes_of(points);
    plan.header = session_header(project, cell, stage, processes, strike);
    plan.deck = plan.header + plan_text(cell, points, thresholds, settings) + lines + (strike ? qcrit_plan() : "");
    for (const auto &process : processes) {
        const Bench bench = make_bench(project, cell, process, bench_vdd, row_instances(cell, process, settings));
        plan.files.emplace_back("bench_" + process + ".cir", bench.text);
        plan.deck += bench.text;
        if (strike)
            for (const auto &group : qcrit_groups()) {
                const Bench qcrit = make_strike_bench(project, cell, group.kind, process, bench_vdd, group_instances(group).shapes,
                                                      group.limits.strike_start);
                plan.files.emplace_back(group.kind + "_" + process + ".cir", qcrit.text);
                plan.deck += qcrit.text;
            }
    }
    return plan;
}

RunFolder session_folder(const Project &project, const Cell &cell, const SessionPlan &plan, const std::string &runs)
{
    return run_folder(runs, cell.name, plan.deck, ngspice_version(), kit_stamps(project, cell), code_digest());
}

std::string index_lines(const std::vector<double> &slews, const std::vector<double> &loads, double slope)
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

std::string validation_lines(const std::map<std::string, ProcessIndex> &indexes)
{
    std::string lines;
    for (const auto &[process, index] : indexes)
        lines += "* index of " + process + "\n" + index_lines(index.slews, index.loads, index.slope);
    return lines;
}

std::string corner_lines(const std::vector<DirectRow> &requests, double slope, bool capacitance,
                         const std::vector<double> &qcrit_starts)
{
    std::string lines = index_lines({}, {}, slope);
    if (!qcrit_starts.empty()) {
        lines += "* qcrit_start";
        for (double start : qcrit_starts)
            lines += " " + spice_number(start);
        lines += "\n";
    }
    for (const auto &[from, slew, loads] : requests) {
        lines += "* row " + from + " " + spice_number(slew);
        for (double load : loads)
            lines += " " + spice_number(load);
        lines += "\n";
    }
    lines += capacitance ? "* capacitance\n" : "";
    return lines;
}

RunFolder characterise_folder(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                              const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                              const std::string &runs)
{
    return session_folder(project, cell, session_plan(project, cell, "characterise", points, thresholds, settings), runs);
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

RunFolder train_folder(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                       const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs)
{
    return session_folder(project, cell,
                          session_plan(project, cell, "train", training_points(processes), thresholds, settings, "", has_strike(cell)), runs);
}

}  // namespace amtis
