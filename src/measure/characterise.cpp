#include "measure/characterise.h"

#include "measure/characteriser.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runlock.h"

#include <cmath>
#include <set>

namespace amtis {

namespace {

template <typename Body>
CharacteriseOutcome run_session(const Project &project, const Cell &cell, const std::string &stage,
                                const std::vector<Corner> &points, const std::map<std::string, Thresholds> &thresholds,
                                const Settings &settings, const std::string &runs, Body body, const std::string &lines = "",
                                bool strike = false)
{
    const SessionPlan plan = session_plan(project, cell, stage, points, thresholds, settings, lines, strike);
    const RunFolder folder = session_folder(project, cell, plan, runs);
    CharacteriseOutcome outcome;
    outcome.folder = folder.path;
    if (folder.complete()) {
        outcome.reused = true;
        outcome.rows = read_results(folder.path + "/results.csv");
        return outcome;
    }

    outcome.rows = run_in_folder(folder, plan.header, plan.deck, plan.files, [&](Session &session) {
        Characteriser characteriser(project, cell, points, thresholds, settings, session);
        return body(characteriser);
    }, outcome.seconds);
    return outcome;
}

}  // namespace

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

CharacteriseOutcome characterise(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                 const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                 const std::string &runs)
{
    return run_session(project, cell, "characterise", points, thresholds, settings, runs,
                       [](Characteriser &characteriser) { return characteriser.run(); });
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

CharacteriseOutcome validate_runs(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                  const std::map<std::string, ProcessIndex> &indexes,
                                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                  const std::string &runs)
{
    return run_session(project, cell, "validate", points, thresholds, settings, runs,
                       [&](Characteriser &characteriser) {
                           auto rows = characteriser.on_index(indexes);
                           if (has_strike(cell)) {
                               const auto qcrit = characteriser.qcrit_rows();
                               rows.insert(rows.end(), qcrit.begin(), qcrit.end());
                           }
                           return rows;
                       }, validation_lines(indexes), has_strike(cell));
}

CharacteriseOutcome corner_rows(const Project &project, const Cell &cell, const Corner &corner,
                                const std::vector<DirectRow> &requests, double slope, bool capacitance,
                                const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                const std::string &runs, const std::vector<double> &qcrit_starts)
{
    return run_session(project, cell, "corner", {corner}, thresholds, settings, runs,
                       [&](Characteriser &characteriser) {
                           auto rows = characteriser.rows_at(requests, slope, capacitance);
                           if (!qcrit_starts.empty()) {
                               const auto qcrit = characteriser.qcrit_rows_from(qcrit_starts);
                               rows.insert(rows.end(), qcrit.begin(), qcrit.end());
                           }
                           return rows;
                       }, corner_lines(requests, slope, capacitance, qcrit_starts), !qcrit_starts.empty());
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
