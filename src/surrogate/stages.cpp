#include "surrogate/stages.h"

#include "common/sha256.h"
#include "liberty/corner_library.h"
#include "liberty/writer.h"
#include "measure/characterise.h"
#include "signoff/pending.h"
#include "spice/ngspice.h"
#include "surrogate/corner.h"
#include "surrogate/model.h"
#include "surrogate/provenance.h"
#include "surrogate/validation.h"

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
        all.insert(all.end(), rows.begin(), rows.end());
    }
    make_dirs(project.path("build/validation"));
    write_text(validation_path(project, cell), validation_csv(cell.name, all, digest));
    std::printf("  %s\n", validation_path(project, cell).c_str());
}

void liberty_from_models(const Project &project, const std::string &corner_name, const std::string &out, const std::string &config,
                         const std::string &pending, const std::vector<std::string> &names)
{
    const Corner corner = requested_corner(project, corner_name);
    const bool locked = locked_corner(project, corner.name);
    const std::vector<Cell> cells = named_cells(project, names);
    const bool extrapolated = predicted_corner_extrapolated(project, corner);
    const std::string output = library_file(project, out, corner);
    std::remove(output.c_str());
    const auto rows = read_pending(project.path(pending));
    const auto thresholds = kit_thresholds(project, {corner});
    const Thresholds &t = thresholds.at(corner.process);

    // cells whose validation missed, or that stand in the pending list at this corner
    std::map<std::string, CellModel> models;
    std::map<std::string, CellMiss> misses;
    for (const auto &cell : cells) {
        const std::string path = model_path(project, cell);
        const CellModel &model = models[cell.name] = read_current_model(project, cell, path);
        model.process(corner.process);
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
    }
    const CornerDecision decision = decide_corner(cells, misses);

    for (const auto &[cell, miss] : decision.left_out)
        std::printf("%s: %s\n", corner.name.c_str(), miss.text().c_str());
    if (!decision.written)
        std::printf("%s: %s\n", corner.name.c_str(), decision.reason.c_str());
    // the pending list holds the corners of the locked limits; a corner on request prints what it leaves out
    const auto unlisted = locked ? pending_mismatches(decision, rows, config, corner.name) : std::vector<std::string>{};
    if (!unlisted.empty()) {
        for (const auto &line : unlisted)
            std::printf("  %s: %s\n", pending.c_str(), line.c_str());
        throw Error("Pending", std::to_string(unlisted.size()) + " row(s) of " + pending + " do not match what " + corner.name +
                                   " leaves out");
    }
    if (!decision.written)
        return;

    const KitHeader header = process_header(project, corner.process);

    std::vector<CellResult> results;
    std::string comment = "amtis liberty " + corner.name + " from the fitted surfaces of";
    std::string direct_list;
    for (const auto &name : decision.cells) {
        const Cell &cell = project.cell(name);
        const ProcessModel &fitted = models.at(name).process(corner.process);
        bool capacitance = false;
        const auto requests = direct_requests(fitted, capacitance);
        std::vector<ResultRow> direct;
        if (!requests.empty() || capacitance) {
            const auto outcome = corner_rows(project, cell, corner, requests, fitted.ns_per_pf, capacitance, thresholds,
                                             Settings(), project.path("build/runs"));
            direct = outcome.rows;
            std::printf("%s: %s, %zu direct rows %s %s", corner.name.c_str(), name.c_str(), requests.size(),
                        outcome.reused ? "reused" : "ran", outcome.folder.c_str());
            if (!outcome.reused)
                std::printf(" in %.1f s", outcome.seconds);
            std::printf("\n");
        }
        results.push_back(predict_corner(cell, fitted, corner, direct, t.max_transition, Settings().transition_tolerance));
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
    make_dirs(project.path(out + "/" + corner.name));
    write_text(output, text);
    std::printf("%s%s\n", output.c_str(), extrapolated ? " (extrapolated)" : "");
}

}  // namespace amtis
