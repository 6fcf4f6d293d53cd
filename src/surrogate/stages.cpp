#include "surrogate/stages.h"

#include "common/sha256.h"
#include "liberty/corner_library.h"
#include "liberty/qcrit_table.h"
#include "liberty/writer.h"
#include "measure/characterise.h"
#include "signoff/pending.h"
#include "spice/ngspice.h"
#include "strike/qcrit.h"
#include "surrogate/corner.h"
#include "surrogate/corner_check.h"
#include "surrogate/model.h"
#include "surrogate/provenance.h"
#include "surrogate/validation.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>

namespace amtis {

namespace {

double offset_per_slew(const Thresholds &t) { return t.input_rise * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise); }

}  // namespace

std::string model_path(const Project &project, const Cell &cell) { return project.path("build/models/" + cell.name + ".json"); }

std::string validation_path(const Project &project, const Cell &cell) { return project.path("build/validation/" + cell.name + ".csv"); }

void fit_cell(const Project &project, const Cell &cell)
{
    const std::string path = model_path(project, cell);
    std::remove(path.c_str());

    const Verdict verdict = read_verdict(project.path("build/screening/" + cell.name + ".csv"), cell.name);
    CellModel model;
    model.cell = cell.name;
    carry_verdict(model, verdict);
    if (project.processes.empty())
        throw Error("Process", "the cell description has no training grid");

    const TrainingRun run = current_training_run(project, cell);
    if (run.digest.empty())
        throw Error("Results", cell.name + " has no complete training run in " + run.folder + "; run `amtis characterise " + cell.name +
                                   "`");
    const std::string results = project.path(run.folder + "/results.csv");
    const auto rows = read_results(results);
    if (training_digest(run.folder, read_text(results)) != run.digest)
        throw Error("Results", results + " changed while " + cell.name + " was fitted; run `amtis fit " + cell.name + "` again");

    for (const auto &[name, process] : project.processes) {
        const auto start = std::chrono::steady_clock::now();
        ProcessModel fitted = fit_process(cell, process, process_rows(rows, process),
                                          offset_per_slew(kit_thresholds(project, process.training()).at(name)));
        fitted.qcrit = fit_qcrit(cell, process, process_rows(rows, process), model.qcrit_pulses, model.qcrit_loads);
        fitted.training_run = run.hash;
        fitted.training_folder = run.folder;
        fitted.training_digest = run.digest;
        fitted.description_digest = description_digest(process);
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        std::map<std::string, std::pair<int, int>> per_figure;
        for (const auto &entry : fitted.entries) {
            auto &count = per_figure[entry.related_pin.empty() ? entry.figure : entry.related_pin + " to " + entry.pin + " " + entry.figure];
            ++count.first;
            count.second += entry.surface.direct ? 1 : 0;
        }
        std::printf("%s: %s, %zu entries fitted in %.1f s, %d marked direct\n", cell.name.c_str(), name.c_str(), fitted.entries.size(),
                    seconds, fitted.direct_count());
        for (const auto &[figure, count] : per_figure)
            if (count.second > 0)
                std::printf("  %s: %d of %d direct\n", figure.c_str(), count.second, count.first);
        for (const auto &entry : fitted.qcrit)
            std::printf("  %s: %s, score %.3f%s\n", entry.text().c_str(), entry.surface.form.text().c_str(), entry.surface.score,
                        entry.surface.direct ? ", direct" : "");
        model.processes.push_back(fitted);
    }

    make_dirs(project.path("build/models"));
    write_text(path, model_json(model).dump(1) + "\n");
    std::printf("  kept factors:");
    for (const auto &factor : model.kept)
        std::printf(" %s", factor.c_str());
    std::printf("\n  %s\n", path.c_str());
}

void validate_cell(const Project &project, const Cell &cell)
{
    const std::string path = model_path(project, cell);
    const CellModel model = read_current_model(project, cell, path);
    const std::string digest = sha256_hex(read_text(path));

    // every validation and regression point of every process in the cell's one validation session
    std::vector<Corner> points;
    std::map<std::string, ProcessIndex> indexes;
    for (const auto &fitted : model.processes) {
        const auto validated = project.process(fitted.process).validated();
        points.insert(points.end(), validated.begin(), validated.end());
        indexes[fitted.process] = {fitted.slews, fitted.loads, fitted.ns_per_pf};
    }
    const auto thresholds = kit_thresholds(project, points);
    const auto outcome = validate_runs(project, cell, points, indexes, thresholds, Settings(), project.path("build/runs"));
    std::printf("%s: validation %s %s", cell.name.c_str(), outcome.reused ? "reused" : "ran", outcome.folder.c_str());
    if (!outcome.reused)
        std::printf(" in %.1f s", outcome.seconds);
    std::printf("\n");

    std::vector<ValidationRow> all;
    for (const auto &fitted : model.processes) {
        const Process &process = project.process(fitted.process);
        const auto validated = process.validated();
        const auto rows = compare_validation(fitted, validated, rows_at(outcome.rows, validated),
                                             thresholds.at(fitted.process).max_transition, Settings().transition_tolerance);
        const ValidationVerdict verdict = judge_validation(rows);
        std::vector<ReportCorner> corners;
        for (const auto &corner : project.corners)
            if (corner.process == fitted.process)
                corners.push_back({corner.name, predicted_corner_extrapolated(project, corner)});
        std::set<std::string> regression;
        for (const auto &point : process.regression)
            regression.insert(point.name);
        std::ostringstream run;
        run << "validation run " << outcome.folder.substr(outcome.folder.rfind('/') + 1, 16);
        if (!outcome.reused)
            run << " (" << static_cast<int>(std::lround(outcome.seconds)) << " s)";
        make_dirs(project.path("reports/validation"));
        write_text(project.path("reports/validation/" + cell.name + "." + fitted.process + ".md"),
                   validation_report(cell.name, fitted, rows, regression, corners, process.training_temp.back(), run.str()));
        std::printf("  %s: %d predicted entries, %d marked direct, worst %.3f of the share, median signed error %.3f%%: %s\n",
                    fitted.process.c_str(), verdict.predicted, verdict.direct, verdict.worst_ratio, verdict.median_signed_pct,
                    verdict.pass ? "pass" : ("miss, " + verdict.reason).c_str());
        if (!fitted.qcrit.empty()) {
            const QcritVerdict qcrit = judge_qcrit(rows);
            std::printf("  %s: Qcrit %d predicted values, %d marked direct, worst %.4f fC: %s\n", fitted.process.c_str(), qcrit.predicted,
                        qcrit.direct, qcrit.worst_fc, qcrit.pass ? "pass" : ("miss, " + qcrit.reason).c_str());
        }
        all.insert(all.end(), rows.begin(), rows.end());
    }
    make_dirs(project.path("build/validation"));
    write_text(validation_path(project, cell), validation_csv(cell.name, all, digest));
    std::printf("  %s\n", validation_path(project, cell).c_str());
}

namespace {

const PendingRow *qcrit_row(const std::vector<PendingRow> &rows, const std::string &cell, const std::string &process)
{
    for (const auto &row : rows)
        if (row.key == "amtis:qcrit:" + cell + "/" + process)
            return &row;
    return nullptr;
}

// the surface's value of every instance of the Qcrit circuit, where each has a surface, for the
// searches of a corner to start from
std::vector<double> qcrit_starts(const ProcessModel &fitted, const Corner &corner)
{
    const QcritInstances instances = qcrit_instances();
    std::vector<double> starts;
    for (std::size_t k = 0; k < instances.shapes.size(); ++k) {
        const EntryModel *entry = find_qcrit(fitted, instances.shapes[k], instances.loads[k]);
        if (!entry)
            return std::vector<double>(instances.shapes.size(), 0.0);
        starts.push_back(predict_qcrit(*entry, corner.vdd, corner.temp));
    }
    return starts;
}

// rows of the corner's Qcrit table: the surface, or the corner's own search where a value is marked direct
std::vector<QcritTableRow> qcrit_table_rows(const std::string &cell, const ProcessModel &fitted, const Corner &corner,
                                            const std::vector<ResultRow> &direct, bool extrapolated)
{
    std::vector<QcritTableRow> rows;
    for (const auto &entry : fitted.qcrit) {
        QcritTableRow row{cell, entry.pin, entry.related_pin, entry.load, 0, "surface", extrapolated};
        if (entry.surface.direct) {
            const auto found = std::find_if(direct.begin(), direct.end(), [&](const ResultRow &run) {
                return run.figure == "qcrit" && run.related_pin == entry.related_pin && same_value(run.load, entry.load);
            });
            if (found == direct.end())
                throw Error("Corner", cell + ": " + entry.text() + " is marked direct and has no search at " + corner.name);
            row.qcrit = found->value;
            row.source = "direct";
        } else {
            row.qcrit = predict_qcrit(entry, corner.vdd, corner.temp);
        }
        rows.push_back(row);
    }
    return rows;
}

}  // namespace

ModelCorner model_corner(const Project &project, const Corner &corner, const std::vector<Cell> &cells, const std::string &config,
                         const std::string &pending)
{
    ModelCorner built;
    built.corner = corner;
    built.extrapolated = predicted_corner_extrapolated(project, corner);
    const bool locked = locked_corner(project, corner.name);
    const auto rows = read_pending(project.path(pending));
    const auto thresholds = kit_thresholds(project, {corner});
    built.max_transition = thresholds.at(corner.process).max_transition;

    // cells whose validation missed, or that stand in the pending list at this corner; Qcrit is judged apart
    std::map<std::string, CellMiss> misses;
    std::vector<std::string> unlisted;
    for (const auto &cell : cells) {
        const std::string path = model_path(project, cell);
        const CellModel &model = built.models[cell.name] = read_current_model(project, cell, path);
        const ProcessModel &fitted = model.process(corner.process);
        const auto validation = read_validation(validation_path(project, cell), model, sha256_hex(read_text(path)), project);
        std::vector<ValidationRow> of_process;
        for (const auto &row : validation)
            if (row.process == corner.process)
                of_process.push_back(row);
        const ValidationVerdict verdict = judge_validation(of_process);
        if (!verdict.pass)
            misses[cell.name] = validation_miss(cell.name, verdict);
        else if (const PendingRow *row = present_row(rows, config, cell.name + "/" + corner.name))
            misses[cell.name] = listed_miss(cell.name, *row, pending);

        if (fitted.qcrit.empty())
            continue;
        const QcritVerdict qcrit = judge_qcrit(of_process);
        built.qcrit_kept[cell.name] = qcrit.pass;
        const PendingRow *row = qcrit_row(rows, cell.name, corner.process);
        if (!qcrit.pass) {
            std::printf("%s: %s left out of the Qcrit table, %s\n", corner.name.c_str(), cell.name.c_str(), qcrit.reason.c_str());
            if (!row || row->reason.find(qcrit.reason) == std::string::npos)
                unlisted.push_back((row ? "rewrite line " + std::to_string(row->line) + " as " : std::string("add ")) + "amtis:qcrit:" +
                                   cell.name + "/" + corner.process + "  left out of the Qcrit tables of " + corner.process +
                                   ", because " + qcrit.reason);
        } else if (row) {
            unlisted.push_back("remove " + row->key + ", because the Qcrit of " + cell.name + " passes at " + corner.process);
        }
    }
    built.decision = decide_corner(cells, misses);
    const CornerDecision &decision = built.decision;

    for (const auto &[cell, miss] : decision.left_out)
        std::printf("%s: %s\n", corner.name.c_str(), miss.text().c_str());
    if (!decision.written)
        std::printf("%s: %s\n", corner.name.c_str(), decision.reason.c_str());
    // the pending list holds the corners of the locked limits; a corner on request prints what it leaves out
    if (locked) {
        const auto timing = pending_mismatches(decision, rows, config, corner.name);
        unlisted.insert(unlisted.end(), timing.begin(), timing.end());
    } else {
        unlisted.clear();
    }
    if (!unlisted.empty()) {
        for (const auto &line : unlisted)
            std::printf("  %s: %s\n", pending.c_str(), line.c_str());
        throw Error("Pending", std::to_string(unlisted.size()) + " row(s) of " + pending + " do not match what " + corner.name +
                                   " leaves out");
    }

    // direct rows and Qcrit searches of each cell in one corner session
    for (const auto &cell : cells) {
        std::vector<ResultRow> &session = built.direct[cell.name];
        const ProcessModel &fitted = built.models.at(cell.name).process(corner.process);
        const bool timed = decision.written && std::count(decision.cells.begin(), decision.cells.end(), cell.name) > 0;
        bool capacitance = false;
        const auto requests = timed ? direct_requests(fitted, capacitance) : std::vector<DirectRow>{};
        const bool searched = built.qcrit_kept.count(cell.name) && built.qcrit_kept.at(cell.name) &&
                              std::any_of(fitted.qcrit.begin(), fitted.qcrit.end(), [](const EntryModel &entry) { return entry.surface.direct; });
        if (requests.empty() && !capacitance && !searched)
            continue;
        const auto outcome = corner_rows(project, cell, corner, requests, fitted.ns_per_pf, capacitance, thresholds, Settings(),
                                         project.path("build/runs"), searched ? qcrit_starts(fitted, corner) : std::vector<double>{});
        session = outcome.rows;
        std::printf("%s: %s, %zu direct rows%s %s %s", corner.name.c_str(), cell.name.c_str(), requests.size(),
                    searched ? " and Qcrit" : "", outcome.reused ? "reused" : "ran", outcome.folder.c_str());
        if (!outcome.reused)
            std::printf(" in %.1f s", outcome.seconds);
        std::printf("\n");
    }
    return built;
}

std::vector<CellResult> model_tables(const Project &project, const ModelCorner &built)
{
    std::vector<CellResult> results;
    for (const auto &name : built.decision.cells)
        results.push_back(predict_corner(project.cell(name), built.models.at(name).process(built.corner.process), built.corner,
                                         built.direct.at(name), built.max_transition, Settings().transition_tolerance));
    return results;
}

void liberty_from_models(const Project &project, const std::string &corner_name, const std::string &out, const std::string &config,
                         const std::string &pending, const std::vector<std::string> &names)
{
    const Corner corner = requested_corner(project, corner_name);
    const std::vector<Cell> cells = named_cells(project, names);
    const std::string output = library_file(project, out, corner);
    const std::string qcrit_output = qcrit_table_path(project, out, corner.name);
    std::remove(output.c_str());
    std::remove(qcrit_output.c_str());

    const ModelCorner built = model_corner(project, corner, cells, config, pending);
    const CornerDecision &decision = built.decision;
    const bool extrapolated = built.extrapolated;

    // the Qcrit table stands apart from the Liberty, so it is written even where the Liberty is not
    std::vector<QcritTableRow> qcrit;
    for (const auto &cell : cells)
        if (built.qcrit_kept.count(cell.name) && built.qcrit_kept.at(cell.name)) {
            const auto table = qcrit_table_rows(cell.name, built.models.at(cell.name).process(corner.process), corner,
                                                built.direct.at(cell.name), extrapolated);
            qcrit.insert(qcrit.end(), table.begin(), table.end());
        }
    make_dirs(project.path(out + "/" + corner.name));
    write_text(qcrit_output, qcrit_table_text(qcrit));
    std::printf("%s (%zu rows)%s\n", qcrit_output.c_str(), qcrit.size(), extrapolated ? " (extrapolated)" : "");
    if (!decision.written)
        return;

    const KitHeader header = process_header(project, corner.process);

    const std::vector<CellResult> results = model_tables(project, built);
    std::string comment = "amtis liberty " + corner.name + " from the fitted surfaces of";
    std::string direct_list;
    for (const auto &name : decision.cells) {
        const ProcessModel &fitted = built.models.at(name).process(corner.process);
        comment += " " + name + " (training run " + fitted.training_run.substr(0, 16) + ")";
        const auto marked = direct_entries(fitted);
        direct_list += " " + name + ": " + std::to_string(marked.size()) + " of " + std::to_string(fitted.entries.size());
        for (const auto &entry : marked)
            direct_list += "; " + entry;
        direct_list += ".";
    }
    comment += ". Entries simulated at the corner, one row transient each:" + direct_list;
    if (extrapolated)
        comment += " Extrapolated: " + corner.name + " lies above " + spice_number(project.extrapolated_above) +
                   " C; the surfaces are trained to " + spice_number(project.process(corner.process).training_temp.back()) + " C.";
    for (const auto &[cell, miss] : decision.left_out)
        comment += " Left out: " + miss.text() + ".";

    const std::string text = write_liberty(project.library_name + "__" + corner.name, header, corner, project.supplies, results, comment);
    write_text(output, text);
    std::printf("%s%s\n", output.c_str(), extrapolated ? " (extrapolated)" : "");
}

CornerCheck compare_direct(const Project &project, const std::string &corner_name, const std::vector<std::string> &session,
                           const std::vector<std::string> &names)
{
    const Corner corner = requested_corner(project, corner_name);
    const std::vector<Cell> cells = named_cells(project, names);

    // the direct side first, because the surface side may start a corner session
    std::string runs;
    const std::vector<CellResult> direct = direct_results(project, corner, holding_session(project, corner, session), cells, runs);

    const ModelCorner built = model_corner(project, corner, cells, "", "signoff/pending");
    if (!built.decision.written)
        throw Error("Compare", corner.name + " is " + built.decision.reason + ", so it has no tables to compare");
    if (!built.decision.left_out.empty()) {
        std::string left;
        for (const auto &[cell, miss] : built.decision.left_out)
            left += (left.empty() ? "" : "; ") + miss.text();
        throw Error("Compare", corner.name + " leaves cells out of its library, so they have no surface tables: " + left);
    }
    return check_corner(model_tables(project, built), direct);
}

}  // namespace amtis
