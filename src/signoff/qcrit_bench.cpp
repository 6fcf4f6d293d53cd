#include "signoff/qcrit_bench.h"

#include "liberty/qcrit_table.h"
#include "signoff/environment.h"

#include "common/model.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "strike/qcrit.h"

#include <fnmatch.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>

namespace amtis {

namespace {

std::size_t instance_of(const QcritInstances &instances, const QcritTableRow &row)
{
    for (std::size_t k = 0; k < instances.shapes.size(); ++k)
        if (instances.shapes[k] == row.pulse && instances.loads[k] == row.load)
            return k;
    throw Error("QcritTable", "no Qcrit instance of pulse " + row.pulse + " at " + spice_number(row.load * 1e3) + " fF");
}

// the row of each instance, or for an instance without one the row nearest it: the same pulse
// first, then the nearest load on a log scale
std::vector<double> qcrit_starts(const std::vector<const QcritTableRow *> &rows, const QcritInstances &instances)
{
    std::vector<double> starts;
    for (std::size_t k = 0; k < instances.shapes.size(); ++k) {
        const QcritTableRow *nearest = nullptr;
        double least = 0;
        for (const QcritTableRow *row : rows) {
            const double distance =
                (row->pulse == instances.shapes[k] ? 0 : 100) + std::fabs(std::log(row->load / instances.loads[k]));
            if (!nearest || distance < least) {
                nearest = row;
                least = distance;
            }
        }
        starts.push_back(nearest->qcrit);
    }
    return starts;
}

std::string session_sources(const Project &project, const std::vector<const Cell *> &cells, const Corner &corner,
                            const std::string &header, const std::string &netlist, const std::string &folder)
{
    std::string sources;
    for (const Cell *cell : cells) {
        const Bench bench = make_strike_bench(project, *cell, "playback", corner.process, corner.vdd, qcrit_instances().shapes,
                                              QcritLimits().strike_start, header, netlist);
        const std::string file = "playback_" + cell->name + ".cir";
        write_text(folder + "/" + file, bench.text);
        sources += "source " + file + "\n";
    }
    return sources;
}

std::unique_ptr<Session> open_playback(const Project &project, const std::vector<const Cell *> &cells, const Corner &corner)
{
    const std::string header = signoff_file("SIGNOFF_HEADER");
    const std::string netlist = signoff_file("SIGNOFF_NETLIST");
    const std::string folder = std::filesystem::absolute(signoff_variable("SIGNOFF_DIR")).string();
    make_dirs(folder);

    const std::string sources = session_sources(project, cells, corner, header, netlist, folder);
    const std::string path = project.path("decks/session.sp");
    const std::string text = render(read_text(path), {{"stage", "playback"}, {"cell", corner.name}, {"sources", sources}}, path);
    auto session = std::make_unique<Session>(folder, text.substr(0, text.find('\n')));
    session->run(text.substr(text.find('\n') + 1));
    return session;
}

std::vector<QcritPlayback> play_cell(const Cell &cell, const std::vector<const QcritTableRow *> &rows, const Corner &corner,
                                     Session &session, Circuits &circuits)
{
    const QcritInstances instances = qcrit_instances();
    Striker striker(cell, "playback", instances.shapes, QcritLimits(), session, circuits);
    const auto found = striker.qcrit(corner, instances.loads, instances.pulses, qcrit_starts(rows, instances));

    std::vector<QcritPlayback> played;
    for (const QcritTableRow *row : rows)
        played.push_back({*row, found[instance_of(instances, *row)].qcrit});
    return played;
}

// the cells of the command line by their full names
std::vector<std::string> bench_cells(const Project &project, const std::vector<std::string> &cells)
{
    if (cells.empty())
        throw Error("Usage", "qcrit-bench needs at least one cell");
    std::vector<std::string> names;
    for (const auto &name : cells) {
        const std::string full = project.cell(name).name;
        if (std::find(names.begin(), names.end(), full) != names.end())
            throw Error("Usage", "qcrit-bench names " + full + " twice");
        names.push_back(full);
    }
    return names;
}

std::map<std::string, std::vector<const QcritTableRow *>> rows_by_cell(const std::vector<QcritTableRow> &rows)
{
    std::map<std::string, std::vector<const QcritTableRow *>> by_cell;
    for (const auto &row : rows)
        by_cell[row.cell].push_back(&row);
    return by_cell;
}

void print_cell(const std::string &cell, const std::vector<QcritPlayback> &played)
{
    std::vector<double> differences;
    for (const auto &row : played)
        differences.push_back(row.difference());
    const QcritPlayback &worst = played[worst_difference(differences)];
    std::printf("%s: %zu rows, worst %.4f fC (%s, %s fF: %.4f against %.4f)\n", cell.c_str(), played.size(), worst.difference(),
                worst.row.pulse.c_str(), spice_number(worst.row.load * 1e3).c_str(), worst.row.qcrit, worst.simulated);
}

}  // namespace

const PendingRow *qcrit_excuse(const std::vector<PendingRow> &pending, const std::string &config, const std::string &cell,
                               const Corner &corner)
{
    if (const PendingRow *row = left_out_row(pending, config, cell, corner.name))
        return row;
    const std::string key = "amtis:qcrit:" + cell + "/" + corner.process;
    for (const auto &row : pending)
        if (fnmatch(row.key.c_str(), key.c_str(), 0) == 0)
            return &row;
    return nullptr;
}

void check_qcrit_cells(const std::vector<QcritTableRow> &rows, const std::vector<PendingRow> &pending,
                       const std::string &config, const std::vector<std::string> &cells, const Corner &corner)
{
    std::vector<std::string> bare;
    for (const auto &cell : cells) {
        const bool has_row = std::any_of(rows.begin(), rows.end(), [&](const QcritTableRow &row) { return row.cell == cell; });
        if (!has_row && !qcrit_excuse(pending, config, cell, corner))
            bare.push_back(cell);
    }
    if (bare.empty())
        return;

    std::string names;
    for (const auto &cell : bare)
        names += (names.empty() ? "" : ", ") + cell;
    const std::string name = config.empty() ? "*" : config;
    throw Error("QcritBench", names + " " + (bare.size() == 1 ? "has" : "have") + " no Qcrit row at " + corner.name +
                                  " and no pending row " + name + ":liberty:CELL/" + corner.name +
                                  "/present or amtis:qcrit:CELL/" + corner.process);
}

std::size_t worst_difference(const std::vector<double> &differences)
{
    std::size_t worst = differences.size();
    for (std::size_t k = 0; k < differences.size(); ++k)
        if (worst == differences.size() || std::fabs(differences[k]) > std::fabs(differences[worst]))
            worst = k;
    return worst;
}

QcritBenchOutcome qcrit_bench(const Project &project, const std::string &dir, const std::string &config,
                              const std::string &pending, const std::vector<std::string> &cells)
{
    const auto started = std::chrono::steady_clock::now();
    const Corner corner = signoff_corner();
    if (!project.processes.count(corner.process))
        throw Error("Signoff", "SIGNOFF_PROCESS " + corner.process + " is not a process of the cell description");
    const std::vector<std::string> names = bench_cells(project, cells);

    // table and pending list
    const std::string table = qcrit_table_path(project, dir, corner.name);
    const auto rows = read_qcrit_table(project, table, names);
    const auto listed = read_pending(project.path(pending));
    check_qcrit_cells(rows, listed, config, names, corner);
    if (rows.empty())
        throw Error("QcritBench", table + " holds no rows to play back");

    // one session for every cell with rows
    const auto by_cell = rows_by_cell(rows);
    std::vector<const Cell *> struck;
    for (const auto &name : names)
        if (by_cell.count(name))
            struck.push_back(&project.cell(name));
    const auto session = open_playback(project, struck, corner);
    Circuits circuits(*session, corner.vdd);
    QcritBenchOutcome outcome;
    for (const auto &name : names) {
        auto rows_of = by_cell.find(name);
        if (rows_of == by_cell.end()) {
            const PendingRow *row = qcrit_excuse(listed, config, name, corner);
            std::printf("%s: no rows, listed in %s line %d\n", name.c_str(), pending.c_str(), row->line);
            continue;
        }
        const auto found = play_cell(project.cell(name), rows_of->second, corner, *session, circuits);
        print_cell(name, found);
        outcome.rows.insert(outcome.rows.end(), found.begin(), found.end());
    }
    session->close();

    // figures for signoff
    std::vector<double> differences;
    for (const auto &row : outcome.rows)
        differences.push_back(row.difference());
    outcome.worst = std::fabs(outcome.rows[worst_difference(differences)].difference());
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("worst_fc = %.4f\n", outcome.worst);
    std::printf("rows = %zu\n", outcome.rows.size());
    std::fflush(stdout);
    return outcome;
}

}  // namespace amtis
