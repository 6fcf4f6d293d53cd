#include "common/config.h"
#include "liberty/kit_header.h"
#include "liberty/writer.h"
#include "measure/characterise.h"
#include "screen/screening.h"
#include "signoff/pending.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "surrogate/corner.h"
#include "surrogate/model.h"
#include "surrogate/validation.h"
#include "common/sha256.h"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const usage =
    "usage: amtis [--root DIR] COMMAND ...\n"
    "  characterise CELL                   training grid of every process, in one session per process\n"
    "  characterise CELL --corners A,B     direct runs at the corners (the reference mode)\n"
    "  rail CELL                           DC rail check of every output, in a session of its own\n"
    "  screen CELL                         Plackett-Burman screening with fold-over, both variants, and Qcrit\n"
    "  fit CELL                            surfaces of every entry from the training runs, build/models/CELL.json\n"
    "  validate CELL                       direct runs at the validation points against the model\n"
    "  liberty CORNER [--out DIR] [--name CONFIG] [--pending FILE] CELL...\n"
    "                                      Liberty of the cells at a corner from their models\n"
    "  liberty --direct CORNER [--out DIR] CELL...\n"
    "                                      Liberty of the cells at a corner from their characterise runs\n"
    "  check-pending CONFIG [PENDING]      every locked corner has a lib or a row\n"
    "                                      NAME:liberty:CORNER/present, and no row stands under an\n"
    "                                      accuracy check\n";

std::vector<std::string> split_list(const std::string &text)
{
    std::vector<std::string> items;
    std::string item;
    std::istringstream in(text);
    while (std::getline(in, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

std::vector<Corner> direct_points(const Project &project, const std::string &list)
{
    std::vector<Corner> points;
    for (const auto &name : list.empty() ? project.direct_corners : split_list(list))
        points.push_back(project.corner(name));
    if (points.empty())
        throw Error("Corner", "no corners to characterise at");
    return points;
}

int command_train(const Project &project, const Cell &cell)
{
    for (const auto &[name, process] : project.processes) {
        const auto points = process.training();
        const auto outcome = train(project, cell, process, kit_thresholds(project, points), Settings(), project.path("build/runs"));
        std::printf("%s: %s training grid, %s %s", cell.name.c_str(), name.c_str(), outcome.reused ? "reused" : "ran",
                    outcome.folder.c_str());
        if (!outcome.reused)
            std::printf(" in %.1f s", outcome.seconds);
        std::printf("\n");
        const CellResult first = collect(cell, points.front(), outcome.rows);
        std::printf("  index %zu slews x %zu loads, load index to %.4f pF\n", first.slews.size(), first.loads.size(),
                    first.loads.back());
        for (const auto &row : outcome.rows) {
            if (row.figure == "refinement_point")
                std::printf("  refined at %s (%s)\n", row.point.c_str(), row.value == 0 ? "slowest" : "fastest");
            else if (row.figure == "max_capacitance_search")
                std::printf("  %s max_capacitance searched %.4f pF\n", row.point.c_str(), row.value);
            else if (row.figure == "time_search" || row.figure == "time_refinement")
                std::printf("  %s %s: %.1f s, %.0f transients\n", row.figure.c_str(), row.point.c_str(), row.value, row.slew);
        }
        double tables = 0, capacitance = 0;
        int count = 0;
        for (const auto &row : outcome.rows) {
            if (row.figure == "time_tables") {
                tables += row.value;
                ++count;
            } else if (row.figure == "time_capacitance") {
                capacitance += row.value;
            }
        }
        if (count > 0)
            std::printf("  tables %.1f s and pin capacitance %.1f s over %d points\n", tables, capacitance, count);
    }
    return 0;
}

int command_characterise(const Project &project, const std::vector<std::string> &args)
{
    std::string cell_name, corners;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--corners" && i + 1 < args.size())
            corners = args[++i];
        else if (cell_name.empty())
            cell_name = args[i];
        else
            throw Error("Usage", "unexpected argument " + args[i]);
    }
    if (cell_name.empty())
        throw Error("Usage", "characterise needs a cell");
    const Cell &cell = project.cell(cell_name);
    if (corners.empty())
        return command_train(project, cell);
    const auto points = direct_points(project, corners);
    const auto outcome = characterise(project, cell, points, kit_thresholds(project, points), Settings(),
                                      project.path("build/runs"));
    std::printf("%s: %s %s", cell.name.c_str(), outcome.reused ? "reused" : "ran", outcome.folder.c_str());
    if (!outcome.reused)
        std::printf(" in %.1f s", outcome.seconds);
    std::printf("\n");
    for (const auto &point : points) {
        const CellResult result = collect(cell, point, outcome.rows);
        std::printf("  %s: index %zu slews x %zu loads", point.name.c_str(), result.slews.size(), result.loads.size());
        for (const auto &[pin, load] : result.max_capacitance)
            std::printf(", %s max_capacitance %.4f pF", pin.c_str(), load);
        std::printf("\n");
    }
    std::map<std::string, std::pair<int, double>> misses;
    for (const auto &row : outcome.rows)
        if (row.figure == "interpolation_miss") {
            auto &entry = misses[row.point];
            ++entry.first;
            entry.second = std::max(entry.second, std::fabs(row.value));
        }
    for (const auto &[point, entry] : misses)
        std::printf("  %s: %d entries at midpoints still miss the interpolation bound with the index full, worst by %.4f ns\n",
                    point.c_str(), entry.first, entry.second);
    return 0;
}

KitHeader process_header(const Project &project, const std::string &process)
{
    auto file = project.kit_liberty.find(process);
    if (file == project.kit_liberty.end())
        throw Error("KitLiberty", "cells description names no kit Liberty for process " + process);
    return read_kit_header(project.kit.liberty(file->second));
}

double offset_per_slew(const Thresholds &t) { return t.input_rise * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise); }

std::string model_path(const Project &project, const Cell &cell) { return project.path("build/models/" + cell.name + ".json"); }

std::string validation_path(const Project &project, const Cell &cell) { return project.path("build/validation/" + cell.name + ".csv"); }

int command_fit(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "fit needs one cell");
    const Cell &cell = project.cell(args[0]);
    const Verdict verdict = read_verdict(project.path("build/screening/" + cell.name + ".csv"), cell.name);

    CellModel model;
    model.cell = cell.name;
    carry_verdict(model, verdict);
    if (project.processes.empty())
        throw Error("Process", "the cell description has no training grid");
    for (const auto &[name, process] : project.processes) {
        const auto points = process.training();
        const auto thresholds = kit_thresholds(project, points);
        const RunFolder run = train_folder(project, cell, process, thresholds, Settings(), project.path("build/runs"));
        if (!run.complete())
            throw Error("Results", cell.name + " has no complete " + name + " training run in " + run.path +
                                       "; run amtis characterise " + cell.name);
        const auto start = std::chrono::steady_clock::now();
        ProcessModel fitted = fit_process(cell, process, read_results(run.path + "/results.csv"), offset_per_slew(thresholds.at(name)));
        fitted.training_run = run.hash;
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

        std::map<std::string, std::pair<int, int>> per_figure;
        for (const auto &entry : fitted.entries) {
            auto &count = per_figure[entry.related_pin.empty() ? entry.figure : entry.related_pin + " to " + entry.pin + " " + entry.figure];
            ++count.first;
            count.second += entry.surface.direct ? 1 : 0;
        }
        std::printf("%s: %s, %zu entries fitted in %.1f s, %d marked direct\n", cell.name.c_str(), name.c_str(),
                    fitted.entries.size(), seconds, fitted.direct_count());
        for (const auto &[figure, count] : per_figure)
            if (count.second > 0)
                std::printf("  %s: %d of %d direct\n", figure.c_str(), count.second, count.first);
        model.processes.push_back(fitted);
    }
    const std::string path = model_path(project, cell);
    make_dirs(project.path("build/models"));
    write_text(path, model_json(model).dump(1) + "\n");
    std::printf("  kept factors:");
    for (const auto &factor : model.kept)
        std::printf(" %s", factor.c_str());
    std::printf("\n  %s\n", path.c_str());
    return 0;
}

int command_validate(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "validate needs one cell");
    const Cell &cell = project.cell(args[0]);
    const std::string path = model_path(project, cell);
    const CellModel model = read_model(path);
    const std::string digest = sha256_hex(read_text(path));

    std::vector<ValidationRow> all;
    for (const auto &fitted : model.processes) {
        const Process &process = project.process(fitted.process);
        const auto thresholds = kit_thresholds(project, process.validation);
        const auto outcome = validate_runs(project, cell, process.validation, fitted.slews, fitted.loads, fitted.ns_per_pf,
                                           thresholds, Settings(), project.path("build/runs"));
        const auto rows = compare_validation(fitted, process.validation, outcome.rows);
        const ValidationVerdict verdict = judge_validation(rows);
        std::vector<ReportCorner> corners;
        for (const auto &corner : project.corners)
            if (corner.process == fitted.process)
                corners.push_back({corner.name, predicted_corner_extrapolated(project, corner)});
        std::ostringstream run;
        run << "validation run " << outcome.folder.substr(outcome.folder.rfind('/') + 1, 16);
        if (!outcome.reused)
            run << " (" << static_cast<int>(std::lround(outcome.seconds)) << " s)";
        make_dirs(project.path("reports/validation"));
        write_text(project.path("reports/validation/" + cell.name + "." + fitted.process + ".md"),
                   validation_report(cell.name, fitted, rows, corners, process.training_temp.back(), run.str()));
        std::printf("%s: %s validation %s %s", cell.name.c_str(), fitted.process.c_str(), outcome.reused ? "reused" : "ran",
                    outcome.folder.c_str());
        if (!outcome.reused)
            std::printf(" in %.1f s", outcome.seconds);
        std::printf("\n  %d predicted entries, %d marked direct, worst %.3f of the share, median signed error %.3f%%: %s\n",
                    verdict.predicted, verdict.direct, verdict.worst_ratio, verdict.median_signed_pct,
                    verdict.pass ? "pass" : ("miss, " + verdict.reason).c_str());
        all.insert(all.end(), rows.begin(), rows.end());
    }
    make_dirs(project.path("build/validation"));
    write_text(validation_path(project, cell), validation_csv(cell.name, all, digest));
    std::printf("  %s\n", validation_path(project, cell).c_str());
    return 0;
}

int command_rail(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "rail needs one cell");
    const Cell &cell = project.cell(args[0]);
    rail_stage(project, cell, kit_thresholds(project, {}), Settings(), project.path("build/runs"));
    std::printf("%s: every output reaches its rails\n", cell.name.c_str());
    return 0;
}

int command_screen(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "screen needs one cell");
    const Cell &cell = project.cell(args[0]);
    const ScreenOutcome outcome = screen_session(project, cell, project.path("build/runs"));
    const auto variants = analyse_screening(cell, outcome.rows);

    const std::string folder = project.path("build/screening");
    make_dirs(folder);
    write_text(folder + "/" + cell.name + ".csv", screening_csv(cell, variants));
    write_text(folder + "/" + cell.name + ".runs.csv",
               run_list_csv({{Variant::wide, run_list(Variant::wide)}, {Variant::narrow, run_list(Variant::narrow)}}));
    make_dirs(project.path("reports/screening"));
    const std::string report = project.path("reports/screening/" + cell.name + ".md");
    write_text(report, screening_report(cell, variants, outcome, refit_tau(),
                                        {project.path("tests/fixtures/paper_table2.tsv"),
                                         project.path("tests/fixtures/paper_table4.tsv")}));

    std::printf("%s: %s %s", cell.name.c_str(), outcome.reused ? "reused" : "ran", outcome.folder.c_str());
    if (!outcome.reused)
        std::printf(" in %.1f s", outcome.seconds);
    std::printf(", %d points\n", outcome.points);
    for (const auto &variant : variants) {
        std::printf("  %s: kept", variant_name(variant.variant).c_str());
        for (const auto &factor : variant.kept)
            std::printf(" %s", factor.c_str());
        std::printf("; Qcrit %.2f to %.2f fC\n", variant.qcrit_least, variant.qcrit_greatest);
    }
    std::printf("  %s\n", report.c_str());

    const auto failed = failed_checks(variants);
    for (const auto &line : failed)
        std::printf("  one-at-a-time check failed: %s\n", line.c_str());
    if (!failed.empty())
        throw Error("ScreeningCheck", std::to_string(failed.size()) + " effect(s) of " + cell.name +
                                          " disagree with their one-at-a-time pair; see " + report);
    return 0;
}

int liberty_from_models(const Project &project, const std::string &corner_name, const std::string &out, const std::string &config,
                        const std::string &pending, const std::vector<std::string> &names)
{
    const Corner &corner = project.corner(corner_name);
    const bool extrapolated = predicted_corner_extrapolated(project, corner);
    const std::string folder = project.path(out + "/" + corner.name);
    const std::string output = folder + "/" + project.library_name + "__" + corner.name + ".lib";
    std::remove(output.c_str());
    const auto rows = read_pending(project.path(pending));
    const auto thresholds = kit_thresholds(project, {corner});
    const Thresholds &t = thresholds.at(corner.process);

    // cells whose validation missed, or that stand in the pending list at this corner
    std::vector<Cell> cells;
    std::map<std::string, CellModel> models;
    std::map<std::string, std::string> misses;
    for (const auto &name : names) {
        const Cell &cell = project.cell(name);
        cells.push_back(cell);
        const std::string path = model_path(project, cell);
        models[cell.name] = read_model(path);
        models[cell.name].process(corner.process);
        std::string digest;
        const auto validation = read_validation(validation_path(project, cell), cell.name, digest);
        if (digest != sha256_hex(read_text(path)))
            throw Error("Validation", validation_path(project, cell) + " was made from another model; run amtis validate " + cell.name);
        std::vector<ValidationRow> of_process;
        for (const auto &row : validation)
            if (row.process == corner.process)
                of_process.push_back(row);
        const ValidationVerdict verdict = judge_validation(of_process);
        if (!verdict.pass)
            misses[cell.name] = "validation at the " + corner.process + " points: " + verdict.reason;
        else if (const PendingRow *row = present_row(rows, config, cell.name + "/" + corner.name))
            misses[cell.name] = "listed in " + pending + " line " + std::to_string(row->line) + ": " + row->reason;
    }
    const CornerDecision decision = decide_corner(cells, misses);

    for (const auto &[cell, error] : decision.left_out)
        std::printf("%s: %s left out: %s\n", corner.name.c_str(), cell.c_str(), error.c_str());
    if (!decision.written)
        std::printf("%s: not written, %s\n", corner.name.c_str(), decision.reason.c_str());
    const auto unlisted = pending_mismatches(decision, rows, config, corner.name);
    if (!unlisted.empty()) {
        for (const auto &line : unlisted)
            std::printf("  %s: %s\n", pending.c_str(), line.c_str());
        throw Error("Pending", std::to_string(unlisted.size()) + " row(s) of " + pending + " do not match what " + corner.name +
                                   " leaves out");
    }
    if (!decision.written)
        return 0;

    const KitHeader header = process_header(project, corner.process);

    std::vector<CellResult> results;
    std::string comment = "amtis liberty " + corner.name + " from the fitted surfaces of";
    std::string direct_list;
    for (const auto &name : decision.cells) {
        const Cell &cell = project.cell(name);
        const ProcessModel &fitted = models.at(name).process(corner.process);
        bool capacitance = false;
        const auto requests = direct_requests(fitted, t.max_transition, capacitance);
        std::vector<ResultRow> direct;
        if (!requests.empty() || capacitance) {
            const auto outcome = corner_rows(project, cell, corner, requests, fitted.loads, fitted.ns_per_pf, capacitance, thresholds,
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
    for (const auto &[cell, error] : decision.left_out)
        comment += " Left out: " + cell + ", " + error + ".";

    std::vector<Supply> voltage_map = project.supplies;
    const std::string text = write_liberty(project.library_name + "__" + corner.name, header, corner, voltage_map, results, comment);
    make_dirs(folder);
    write_text(output, text);
    std::printf("%s%s\n", output.c_str(), extrapolated ? " (extrapolated)" : "");
    return 0;
}

int command_liberty(const Project &project, const std::vector<std::string> &args)
{
    std::vector<std::string> names;
    std::string corner_name, out = "build/lib", config, pending = "signoff/pending";
    bool direct = false;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--direct" && i + 1 < args.size()) {
            direct = true;
            corner_name = args[++i];
        } else if (args[i] == "--out" && i + 1 < args.size()) {
            out = args[++i];
        } else if (args[i] == "--name" && i + 1 < args.size()) {
            config = args[++i];
        } else if (args[i] == "--pending" && i + 1 < args.size()) {
            pending = args[++i];
        } else if (!direct && corner_name.empty()) {
            corner_name = args[i];
        } else {
            names.push_back(args[i]);
        }
    }
    if (corner_name.empty() || names.empty())
        throw Error("Usage", "liberty CORNER [--out DIR] [--name CONFIG] [--pending FILE] CELL... or liberty --direct CORNER [--out DIR] CELL...");
    if (!direct)
        return liberty_from_models(project, corner_name, out, config, pending, names);
    const Corner &corner = project.corner(corner_name);
    const std::string folder = project.path(out + "/" + corner.name);
    const std::string output = folder + "/" + project.library_name + "__" + corner.name + ".lib";
    std::remove(output.c_str());

    const auto points = direct_points(project, "");
    bool listed = false;
    for (const auto &point : points)
        listed = listed || point.name == corner.name;
    if (!listed)
        throw Error("Corner", corner.name + " is not a direct corner of the description");
    const auto thresholds = kit_thresholds(project, points);

    const KitHeader header = process_header(project, corner.process);

    std::vector<CellResult> cells;
    std::string provenance = "amtis liberty --direct " + corner.name + ", direct ngspice runs:";
    for (const auto &name : names) {
        const Cell &cell = project.cell(name);
        const RunFolder run = characterise_folder(project, cell, points, thresholds, Settings(), project.path("build/runs"));
        const std::string results = run.path + "/results.csv";
        if (!std::ifstream(results))
            throw Error("Results", "missing " + results + ": " + cell.name +
                                       " has no characterise run for the current description and kit; run amtis characterise " + cell.name);
        cells.push_back(collect(cell, corner, read_results(results)));
        provenance += " " + cell.name + " " + run.hash.substr(0, 16);
    }

    std::vector<Supply> voltage_map = project.supplies;
    const std::string text = write_liberty(project.library_name + "__" + corner.name, header, corner, voltage_map, cells, provenance);
    make_dirs(folder);
    write_text(output, text);
    std::printf("%s\n", output.c_str());
    return 0;
}

int command_check_pending(const std::string &root, const std::vector<std::string> &args)
{
    if (args.empty() || args.size() > 2)
        throw Error("Usage", "check-pending CONFIG [PENDING]");
    const std::string pending = args.size() == 2 ? args[1] : "signoff/pending";
    const auto problems = check_pending(root, args[0], pending);
    for (const auto &problem : problems)
        std::printf("%s\n", problem.c_str());
    if (!problems.empty())
        throw Error("Pending", std::to_string(problems.size()) + " problem(s) with " + pending + " against " + args[0]);
    std::printf("%s: every locked corner has a lib or a present row, and no row stands under an accuracy check\n",
                args[0].c_str());
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    std::vector<std::string> args(argv + 1, argv + argc);
    std::string root = ".";
    if (args.size() >= 2 && args[0] == "--root") {
        root = args[1];
        args.erase(args.begin(), args.begin() + 2);
    }
    if (args.empty() || args[0] == "help" || args[0] == "--help") {
        std::fputs(usage, args.empty() ? stderr : stdout);
        return args.empty() ? 2 : 0;
    }
    const std::string command = args[0];
    args.erase(args.begin());
    try {
        if (command == "check-pending")
            return command_check_pending(root, args);
        const Project project = load_project(root);
        if (command == "characterise")
            return command_characterise(project, args);
        if (command == "rail")
            return command_rail(project, args);
        if (command == "screen")
            return command_screen(project, args);
        if (command == "liberty")
            return command_liberty(project, args);
        if (command == "fit")
            return command_fit(project, args);
        if (command == "validate")
            return command_validate(project, args);
        std::fputs(usage, stderr);
        return 2;
    } catch (const Error &error) {
        std::fprintf(stderr, "amtis: %s\n", error.what());
        return 1;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "amtis: %s\n", error.what());
        return 1;
    }
}
