#include "paths/paths_bench.h"

#include "signoff/environment.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include <nlohmann/json.hpp>

#include <sys/wait.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>

namespace amtis {

namespace {

std::string ns(double value) { return spice_number(value) + "n"; }

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value + 0.0);
    return text;
}

// the cells that a Liberty file holds, by the names of its cell groups
std::set<std::string> liberty_cells(const std::string &path)
{
    std::set<std::string> cells;
    std::istringstream in(read_text(path));
    for (std::string line; std::getline(in, line);) {
        const auto at = line.find("cell (\"");
        if (at == std::string::npos)
            continue;
        const auto end = line.find('"', at + 7);
        if (end != std::string::npos)
            cells.insert(line.substr(at + 7, end - at - 7));
    }
    return cells;
}

// runs OpenSTA on the script in folder and returns its whole output; a non-zero exit is Error("Sta")
std::string run_sta(const std::string &folder, const std::string &script)
{
    const std::string command = "cd '" + folder + "' && sta -no_init -no_splash -exit '" + script + "' 2>&1";
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Error("Sta", "could not start sta in " + folder);
    std::string output;
    char buffer[4096];
    for (std::size_t n; (n = std::fread(buffer, 1, sizeof buffer, pipe)) > 0;)
        output.append(buffer, n);
    const int status = pclose(pipe);
    write_text(folder + "/" + script + ".log", output);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        const auto complaints = sta_complaints(output);
        throw Error("Sta", folder + "/" + script + " exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) +
                               (complaints.empty() ? "" : ", first saying '" + complaints.front() + "'") + "; its log is " + folder +
                               "/" + script + ".log");
    }
    return output;
}

std::string supply_lines(const Project &project, const Chain &chain, double vdd)
{
    std::map<std::string, bool> supplies;
    for (const auto &stage : chain.stages)
        for (const auto &supply : project.cell(stage.cell).supplies) {
            const auto found = supplies.find(supply.name);
            if (found != supplies.end() && found->second != supply.at_vdd)
                throw Error("PathsBench", chain.name + ": supply " + supply.name + " is at VDD in one cell and at 0 V in another");
            supplies[supply.name] = supply.at_vdd;
        }
    std::string lines;
    for (const auto &[name, at_vdd] : supplies)
        lines += supply_source(name) + " " + spice_name(name) + " 0 dc " + spice_number(at_vdd ? vdd : 0) + "\n";
    return lines;
}

}  // namespace

double PathTiming::arrival_error() const { return (sta_arrival - spice_arrival) / spice_arrival * 100; }
double PathTiming::slew_error() const { return (sta_slew - spice_slew) / spice_slew * 100; }

std::size_t worst_of(const std::vector<double> &values)
{
    std::size_t worst = values.size();
    for (std::size_t k = 0; k < values.size(); ++k)
        if (worst == values.size() || std::fabs(values[k]) > std::fabs(values[worst]))
            worst = k;
    return worst;
}

std::vector<std::string> sta_complaints(const std::string &log)
{
    std::vector<std::string> lines;
    std::istringstream in(log);
    for (std::string line; std::getline(in, line);) {
        std::string lowered = line;
        for (auto &c : lowered)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        const auto start = lowered.find_first_not_of(" \t");
        if (start == std::string::npos)
            continue;
        if (lowered.compare(start, 7, "warning") == 0 || lowered.compare(start, 5, "error") == 0)
            lines.push_back(line);
    }
    return lines;
}

StaEnd read_sta_path(const std::string &json_text, const std::string &port, const std::string &name)
{
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(json_text);
    } catch (const nlohmann::json::exception &error) {
        throw Error("Sta", name + " is not JSON: " + error.what());
    }
    try {
        const auto &checks = report.at("checks");
        if (checks.size() != 1)
            throw Error("Sta", name + " holds " + std::to_string(checks.size()) + " paths, not one");
        const auto &points = checks.at(0).at("source_path");
        if (points.empty())
            throw Error("Sta", name + ": its path has no points");
        const auto &end = points.back();
        if (end.at("pin").get<std::string>() != port)
            throw Error("Sta", name + ": its path ends at " + end.at("pin").get<std::string>() + ", not at port " + port);
        StaEnd found{end.at("arrival").get<double>() * 1e9, end.at("slew").get<double>() * 1e9};
        if (!std::isfinite(found.arrival) || !std::isfinite(found.slew) || !(found.arrival > 0) || !(found.slew > 0))
            throw Error("Sta", name + ": arrival or slew at " + port + " is not a positive number");
        return found;
    } catch (const nlohmann::json::exception &error) {
        throw Error("Sta", name + " is not a report_checks report: " + error.what());
    }
}

std::vector<std::string> unannotated_drivers(const std::string &log)
{
    std::istringstream in(log);
    std::vector<std::string> drivers;
    bool listing = false, found = false;
    for (std::string line; std::getline(in, line);) {
        if (line.rfind("Found ", 0) == 0 && line.find(" unannotated drivers.") != std::string::npos &&
            line.find("partially") == std::string::npos) {
            listing = found = true;
            continue;
        }
        if (line.rfind("Found ", 0) == 0)
            listing = false;
        else if (listing && line.size() > 1 && line[0] == ' ')
            drivers.push_back(line.substr(line.find_first_not_of(' ')));
    }
    if (!found)
        throw Error("Sta", "the log has no report_parasitic_annotation lines");
    return drivers;
}

RampTimes ramp_times(const Chain &chain, const Thresholds &thresholds, double longest_arrival)
{
    RampTimes times;
    times.rise_ramp = chain.input_transition * thresholds.slew_derate / (thresholds.slew_upper_rise - thresholds.slew_lower_rise);
    times.fall_ramp = chain.input_transition * thresholds.slew_derate / (thresholds.slew_upper_fall - thresholds.slew_lower_fall);
    // each edge settles for four times the longest arrival that OpenSTA gives, and at least 2 ns
    const double settle = std::max(2.0, 4 * longest_arrival);
    times.rise_at = 0.1;
    times.fall_at = times.rise_at + times.rise_ramp + settle;
    times.stop = times.fall_at + times.fall_ramp + settle;
    return times;
}

std::string chain_circuit(const Project &project, const Chain &chain, const std::vector<SpefElement> &wires, const Corner &corner,
                          const RampTimes &ramp, const std::string &header, const std::string &netlist)
{
    const double vdd = corner.vdd;
    const std::string input = spice_name(chain_input());
    const std::string source = "v_" + input + " " + input + " 0 pwl(0 0 " + ns(ramp.rise_at) + " 0 " + ns(ramp.rise_at + ramp.rise_ramp) +
                               " " + spice_number(vdd) + " " + ns(ramp.fall_at) + " " + spice_number(vdd) + " " +
                               ns(ramp.fall_at + ramp.fall_ramp) + " 0)\n";
    std::string ties = "v_tie1 tie1 0 dc " + spice_number(vdd) + "\nv_tie0 tie0 0 dc 0\n";

    std::string instances;
    for (std::size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage &stage = chain.stages[k];
        const Cell &cell = project.cell(stage.cell);
        instances += instance_line(cell, "x" + stage_instance(k), [&](const Pin &pin) -> std::string {
            if (pin.name == stage.arc.from)
                return k == 0 ? input : spice_node(stage_instance(k) + ":" + pin.name);
            if (pin.name == stage.arc.to)
                return spice_node(stage_instance(k) + ":" + pin.name);
            const auto side = stage.arc.side.find(pin.name);
            if (side != stage.arc.side.end())
                return side->second ? "tie1" : "tie0";
            if (pin.direction == "output")
                return "nc_" + stage_instance(k) + "_" + spice_name(pin.name);
            throw Error("PathsBench", chain.name + ": " + cell.name + " input " + pin.name + " has no net");
        });
    }

    std::string elements;
    int resistors = 0, capacitors = 0;
    for (const auto &element : wires) {
        if (element.kind == 'R')
            elements += "r" + std::to_string(++resistors) + " " + spice_node(element.from) + " " + spice_node(element.to) + " " +
                        spice_number(element.value) + "\n";
        else
            elements += "c" + std::to_string(++capacitors) + " " + spice_node(element.from) + " 0 " + spice_number(element.value) + "\n";
    }

    const std::string path = project.path("benches/paths/chain.cir");
    return render(read_text(path),
                  {{"chain", chain.name},
                   {"process", corner.process},
                   {"header", header},
                   {"netlist", netlist},
                   {"supplies", supply_lines(project, chain, vdd)},
                   {"rise_at", spice_number(ramp.rise_at)},
                   {"fall_at", spice_number(ramp.fall_at)},
                   {"input", source},
                   {"ties", ties},
                   {"instances", instances},
                   {"wires", elements},
                   {"load", "c_load " + spice_name(chain_output()) + " 0 " + spice_number(chain.load * 1e-12) + "\n"}},
                  path);
}

std::map<std::string, StaEnd> sta_chain(const Project &project, const Chain &chain, const std::string &liberty,
                                        const std::string &verilog, const std::string &spef, const std::string &folder)
{
    const std::string top = "path_" + chain.name;
    make_dirs(folder);
    write_text(folder + "/" + top + ".v", verilog);
    write_text(folder + "/" + top + ".spef", spef);
    for (const char *edge : {"rise", "fall"})
        std::remove((folder + "/" + top + "." + edge + ".json").c_str());
    const std::string path = project.path("benches/paths/chain.tcl");
    write_text(folder + "/" + top + ".tcl", render(read_text(path),
                                                   {{"chain", chain.name},
                                                    {"liberty", liberty},
                                                    {"verilog", top + ".v"},
                                                    {"top", top},
                                                    {"spef", top + ".spef"},
                                                    {"input", chain_input()},
                                                    {"output", chain_output()},
                                                    {"slew", spice_number(chain.input_transition)},
                                                    {"load", spice_number(chain.load)},
                                                    {"rise_json", top + ".rise.json"},
                                                    {"fall_json", top + ".fall.json"}},
                                                   path));
    const std::string log = run_sta(folder, top + ".tcl");
    const auto complaints = sta_complaints(log);
    if (!complaints.empty())
        throw Error("Sta", top + ".tcl: OpenSTA says '" + complaints.front() + "' (" + std::to_string(complaints.size()) +
                               " warning and error lines in " + folder + "/" + top + ".tcl.log)");
    const auto unannotated = unannotated_drivers(log);
    if (unannotated != std::vector<std::string>{chain_input()})
        throw Error("Sta", top + ": the drivers without parasitics are not the input port alone (" + std::to_string(unannotated.size()) +
                               " listed in " + folder + "/" + top + ".tcl.log)");
    std::map<std::string, StaEnd> ends;
    for (const char *edge : {"rise", "fall"}) {
        const std::string json = folder + "/" + top + "." + edge + ".json";
        if (!std::ifstream(json))
            throw Error("Sta", top + ".tcl wrote no " + json);
        ends[edge] = read_sta_path(read_text(json), chain_output(), json);
    }
    return ends;
}

std::map<std::string, std::map<std::string, SpiceEnd>> simulate_chains(const Project &project, const std::vector<const Chain *> &chains,
                                                                         const std::map<std::string, std::string> &sources,
                                                                         const std::map<std::string, RampTimes> &ramps,
                                                                         const Corner &corner, const Thresholds &thresholds,
                                                                         const std::string &folder)
{
    std::string lines;
    for (const Chain *chain : chains)
        lines += "source " + sources.at(chain->name) + "\n";
    const std::string session_path = project.path("decks/session.sp");
    const std::string text = render(read_text(session_path), {{"stage", "paths"}, {"cell", corner.name}, {"sources", lines}}, session_path);
    Session session(folder, text.substr(0, text.find('\n')));
    session.run(text.substr(text.find('\n') + 1));
    Circuits circuits(session, corner.vdd);

    std::map<std::string, std::map<std::string, SpiceEnd>> ends;
    for (const Chain *chain : chains) {
        const RampTimes &ramp = ramps.at(chain->name);
        circuits.select(circuits.find("path", chain->name, corner.process), corner.vdd, corner.temp, {});
        session.note("path " + chain->name + " at " + corner.name);
        session.analyse("tran 1p " + ns(ramp.stop) + " 0 1p", corner.temp);
        std::string commands;
        const std::string in = "v(" + spice_name(chain_input()) + ")", out = "v(" + spice_name(chain_output()) + ")";
        for (const std::string edge : {"rise", "fall"}) {
            const std::string end = chain->end_edge(edge);
            const double in_level = (edge == "rise" ? thresholds.input_rise : thresholds.input_fall) * corner.vdd;
            const double out_level = (end == "rise" ? thresholds.output_rise : thresholds.output_fall) * corner.vdd;
            const double lower = (end == "rise" ? thresholds.slew_lower_rise : thresholds.slew_lower_fall) * corner.vdd;
            const double upper = (end == "rise" ? thresholds.slew_upper_rise : thresholds.slew_upper_fall) * corner.vdd;
            // the falling input's measurements start just before its ramp, so none takes the rising edge's crossings
            const std::string td = edge == "rise" ? "" : " td=" + ns(ramp.fall_at - 0.01);
            commands += "meas tran delay_" + edge + " trig " + in + " val=" + spice_number(in_level) + " " + edge + "=1" + td +
                        " targ " + out + " val=" + spice_number(out_level) + " " + end + "=1" + td + "\n";
            const double first = end == "rise" ? lower : upper, second = end == "rise" ? upper : lower;
            commands += "meas tran slew_" + edge + " trig " + out + " val=" + spice_number(first) + " " + end + "=1" + td + " targ " +
                        out + " val=" + spice_number(second) + " " + end + "=1" + td + "\n";
        }
        const auto values = Session::values(session.run(commands + "destroy all\n"));
        for (const std::string edge : {"rise", "fall"}) {
            const auto delay = values.find("delay_" + edge), slew = values.find("slew_" + edge);
            if (delay == values.end() || slew == values.end())
                throw Error("PathsBench", chain->name + " " + edge + ": ngspice printed no delay or slew");
            SpiceEnd found{delay->second * 1e9, slew->second * 1e9 / thresholds.slew_derate};
            if (!(found.delay > 0) || !(found.slew > 0) || !std::isfinite(found.delay) || !std::isfinite(found.slew))
                throw Error("PathsBench", chain->name + " " + edge + ": ngspice gave a delay or slew that is not a positive number");
            ends[chain->name][edge] = found;
        }
    }
    session.close();
    return ends;
}

std::string paths_csv(const std::string &corner, const std::vector<PathTiming> &paths)
{
    std::string text = "corner,chain,edge,end_edge,sta_arrival_ns,spice_arrival_ns,arrival_error_pct,sta_slew_ns,spice_slew_ns,slew_error_pct\n";
    for (const auto &path : paths)
        text += corner + "," + path.chain + "," + path.edge + "," + path.end_edge + "," + fixed(path.sta_arrival, 5) + "," +
                fixed(path.spice_arrival, 5) + "," + fixed(path.arrival_error(), 3) + "," + fixed(path.sta_slew, 5) + "," +
                fixed(path.spice_slew, 5) + "," + fixed(path.slew_error(), 3) + "\n";
    return text + "end," + std::to_string(paths.size()) + "\n";
}

std::vector<PathTiming> read_paths_csv(const std::string &path, std::string &corner)
{
    std::istringstream in(read_text(path));
    std::string line;
    std::getline(in, line);
    if (line.rfind("corner,chain,edge,end_edge,", 0) != 0)
        throw Error("PathsCsv", path + " has no header line");
    std::vector<PathTiming> paths;
    bool ended = false;
    while (std::getline(in, line)) {
        std::vector<std::string> fields;
        std::istringstream row(line);
        for (std::string field; std::getline(row, field, ',');)
            fields.push_back(field);
        if (ended)
            throw Error("PathsCsv", path + " has a line after its end line");
        if (fields.size() == 2 && fields[0] == "end") {
            if (fields[1] != std::to_string(paths.size()))
                throw Error("PathsCsv", path + " ends with " + fields[1] + " rows and holds " + std::to_string(paths.size()));
            ended = true;
            continue;
        }
        if (fields.size() != 10)
            throw Error("PathsCsv", path + ": '" + line + "' is not ten fields");
        if (!corner.empty() && fields[0] != corner)
            throw Error("PathsCsv", path + " holds corners " + corner + " and " + fields[0]);
        corner = fields[0];
        auto number = [&](const std::string &text) {
            char *end = nullptr;
            const double value = std::strtod(text.c_str(), &end);
            if (text.empty() || *end != '\0' || !std::isfinite(value))
                throw Error("PathsCsv", path + ": '" + text + "' is not a number");
            return value;
        };
        PathTiming timing;
        timing.chain = fields[1];
        timing.edge = fields[2];
        timing.end_edge = fields[3];
        timing.sta_arrival = number(fields[4]);
        timing.spice_arrival = number(fields[5]);
        number(fields[6]);
        timing.sta_slew = number(fields[7]);
        timing.spice_slew = number(fields[8]);
        number(fields[9]);
        paths.push_back(timing);
    }
    if (!ended)
        throw Error("PathsCsv", path + " has no end line");
    return paths;
}

PathsOutcome paths_bench(const Project &project, const std::string &description, const std::string &lib_dir,
                         const std::string &config, const std::string &pending, const std::string &out_dir)
{
    const auto started = std::chrono::steady_clock::now();
    const Corner corner = signoff_corner();
    const PathsDescription paths = read_paths(project, project.path(description));
    const std::string header = signoff_file("SIGNOFF_HEADER");
    const std::string netlist = signoff_file("SIGNOFF_NETLIST");
    const std::string folder = std::filesystem::absolute(signoff_variable("SIGNOFF_DIR")).string();
    make_dirs(folder);
    const std::string liberty = std::filesystem::absolute(project.path(lib_dir + "/" + corner.name + "/amtis_lpflow__" + corner.name + ".lib"));
    if (!std::ifstream(liberty))
        throw Error("PathsBench", "the corner's library " + liberty + " is missing");
    const std::set<std::string> written = liberty_cells(liberty);
    const auto listed = read_pending(project.path(pending));
    const Thresholds thresholds = kit_thresholds(project, {corner}).at(corner.process);

    // chains whose every cell the library holds; a cell left out must stand in the pending list
    std::vector<const Chain *> timed;
    for (const auto &chain : paths.chains) {
        std::string missing;
        for (const auto &stage : chain.stages)
            if (!written.count(stage.cell)) {
                const PendingRow *row = left_out_row(listed, config, stage.cell, corner.name);
                if (!row)
                    throw Error("PathsBench", chain.name + ": " + liberty + " has no cell " + stage.cell + " and " + pending +
                                                  " no row " + (config.empty() ? "*" : config) + ":liberty:" + stage.cell + "/" +
                                                  corner.name + "/present");
                missing = stage.cell + " (" + pending + " line " + std::to_string(row->line) + ")";
            }
        if (missing.empty())
            timed.push_back(&chain);
        else
            std::printf("%s: not timed, because the library leaves out %s\n", chain.name.c_str(), missing.c_str());
    }
    if (timed.empty())
        throw Error("PathsBench", "no chain of " + description + " can be timed at " + corner.name);

    // OpenSTA: one run a chain, its warnings and errors fail the bench; then the chain's circuit with
    // every R and C of the SPEF file that OpenSTA read
    std::map<std::string, std::map<std::string, StaEnd>> sta;
    std::map<std::string, std::string> sources;
    std::map<std::string, RampTimes> ramps;
    for (const Chain *chain : timed) {
        const std::string top = "path_" + chain->name;
        sta[chain->name] = sta_chain(project, *chain, liberty, chain_verilog(project, *chain, top), chain_spef(paths, *chain, top), folder);
        const auto elements = read_spef(read_text(folder + "/" + top + ".spef"), folder + "/" + top + ".spef");
        const double longest = std::max(sta[chain->name]["rise"].arrival, sta[chain->name]["fall"].arrival);
        ramps[chain->name] = ramp_times(*chain, thresholds, longest);
        write_text(folder + "/" + top + ".cir", chain_circuit(project, *chain, elements, corner, ramps[chain->name], header, netlist));
        sources[chain->name] = top + ".cir";
    }
    const auto spice = simulate_chains(project, timed, sources, ramps, corner, thresholds, folder);

    PathsOutcome outcome;
    for (const Chain *chain : timed)
        for (const std::string edge : {"rise", "fall"}) {
            PathTiming timing;
            timing.chain = chain->name;
            timing.edge = edge;
            timing.end_edge = chain->end_edge(edge);
            timing.sta_arrival = sta.at(chain->name).at(edge).arrival;
            timing.sta_slew = sta.at(chain->name).at(edge).slew;
            timing.spice_arrival = spice.at(chain->name).at(edge).delay;
            timing.spice_slew = spice.at(chain->name).at(edge).slew;
            std::printf("%s %s (end %s): OpenSTA %.5f ns, ngspice %.5f ns, %+.2f%%; end slew %.5f ns against %.5f ns, %+.2f%%\n",
                        chain->name.c_str(), edge.c_str(), timing.end_edge.c_str(), timing.sta_arrival, timing.spice_arrival,
                        timing.arrival_error(), timing.sta_slew, timing.spice_slew, timing.slew_error());
            outcome.paths.push_back(timing);
        }

    std::vector<double> arrivals, slews;
    for (const auto &path : outcome.paths) {
        arrivals.push_back(path.arrival_error());
        slews.push_back(path.slew_error());
    }
    outcome.worst_pct = std::fabs(arrivals[worst_of(arrivals)]);
    outcome.worst_slew_pct = std::fabs(slews[worst_of(slews)]);
    make_dirs(project.path(out_dir));
    write_text(project.path(out_dir + "/" + corner.name + ".csv"), paths_csv(corner.name, outcome.paths));
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("%s: %zu paths in %.1f s, %s\n", corner.name.c_str(), outcome.paths.size(), seconds,
                project.path(out_dir + "/" + corner.name + ".csv").c_str());
    std::printf("worst_pct = %.3f\n", outcome.worst_pct);
    std::printf("worst_slew_pct = %.3f\n", outcome.worst_slew_pct);
    std::printf("paths = %zu\n", outcome.paths.size());
    std::fflush(stdout);
    return outcome;
}

}  // namespace amtis
