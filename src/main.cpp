#include "common/config.h"
#include "inversion/inversion.h"
#include "liberty/corner_library.h"
#include "report/library_report.h"
#include "measure/characterise.h"
#include "paths/paths_bench.h"
#include "screen/screening.h"
#include "signoff/pending.h"
#include "signoff/qcrit_bench.h"
#include "spice/runfolder.h"
#include "surrogate/provenance.h"
#include "surrogate/stages.h"

#include <cmath>
#include <filesystem>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const usage =
    "usage: amtis [--root DIR] COMMAND ...\n"
    "  characterise CELL                   training grids of every process, in one session\n"
    "  characterise CELL --corners A,B     direct runs at the corners in one session (the reference mode);\n"
    "                                      any corner that liberty takes\n"
    "  rail CELL                           DC rail check of every output, in a session of its own\n"
    "  screen CELL                         Plackett-Burman screening with fold-over, both variants, and Qcrit\n"
    "  fit CELL                            surfaces of every entry from the training runs, build/models/CELL.json\n"
    "  validate CELL                       direct runs at the validation points against the model\n"
    "  liberty CORNER [--out DIR] [--name CONFIG] [--pending FILE] CELL...\n"
    "                                      Liberty of the cells at a corner from their models; a locked\n"
    "                                      corner or any named like one (tt_085C_1v65, ss_n20C_1v50)\n"
    "  liberty --direct CORNER [--corners A,B] [--out DIR] CELL...\n"
    "                                      Liberty of the cells at a corner from the characterise session\n"
    "                                      at A,B (default the direct corners that hold CORNER, else CORNER)\n"
    "  compare-direct CORNER [--corners A,B] CELL...\n"
    "                                      tables of the cells at a corner from their models against the\n"
    "                                      characterise session at A,B, as a fraction of 5% or 2 ps\n"
    "  report [--signoff JSON] [--paths DIR] [--out MD] CELL...\n"
    "                                      reports/library.md from the validation files, signoff's arcs items\n"
    "                                      and the paths bench's files in DIR (build/paths/sample)\n"
    "  inversion CELL                      model and direct crossovers of the delays at 125 C and -40 C,\n"
    "                                      every arc and process, build/inversion/CELL.csv\n"
    "  inversion-bench [--name CONFIG] [--pending FILE] CELL...\n"
    "                                      signoff's inversion bench: every cell's crossovers, then the\n"
    "                                      misses, arcs, tables and direct crossovers inside the domain\n"
    "  qcrit-bench DIR [--name CONFIG] [--pending FILE] CELL...\n"
    "                                      signoff's Qcrit bench at its corner: every row of the corner's\n"
    "                                      Qcrit table under DIR against a search on signoff's models\n"
    "  paths-bench DESCRIPTION --lib DIR --out DIR [--name CONFIG] [--pending FILE]\n"
    "                                      signoff's paths bench at its corner: each chain of the\n"
    "                                      description timed by OpenSTA on DIR/CORNER's library with its\n"
    "                                      SPEF wires, against ngspice on signoff's models, OUT/CORNER.csv\n"
    "  check-pending CONFIG [PENDING]      every locked corner has a lib or a row\n"
    "                                      NAME:liberty:CORNER/present, every key is known, no row\n"
    "                                      stands under an accuracy check, and every expected failure\n"
    "                                      of ctest has a row amtis:miss:TEST\n";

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

int command_train(const Project &project, const Cell &cell)
{
    const auto outcome = train_cell(project, cell);
    std::printf("%s: training grids of", cell.name.c_str());
    for (const auto &[name, process] : project.processes)
        std::printf(" %s", name.c_str());
    std::printf(", %s %s", outcome.reused ? "reused" : "ran", outcome.folder.c_str());
    if (!outcome.reused)
        std::printf(" in %.1f s", outcome.seconds);
    std::printf("\n");
    for (const auto &[name, process] : project.processes) {
        const auto rows = process_rows(outcome.rows, process);
        const CellResult first = collect(cell, process.training().front(), rows);
        std::printf("  %s: index %zu slews x %zu loads, load index to %.4f pF\n", name.c_str(), first.slews.size(), first.loads.size(),
                    first.loads.back());
        int misses = 0;
        for (const auto &row : rows) {
            if (row.figure == "refinement_point")
                std::printf("  refined at %s (%s)\n", row.point.c_str(), row.value == 0 ? "slowest" : "fastest");
            else if (row.figure == "max_capacitance_search")
                std::printf("  %s max_capacitance searched %.4f pF\n", row.point.c_str(), row.value);
            else if (row.figure == "index_extended")
                std::printf("  %s: the named load axis ends at %.4f pF and is extended to %.4f pF\n", name.c_str(), row.value, row.load);
            else if (row.figure == "split_rows" && row.value > 0)
                std::printf("  %s: %.0f table rows of %.0f loads split over more than one transient\n", name.c_str(), row.value, row.load);
            else if (row.figure == "time_search" || row.figure == "time_refinement" || row.figure == "time_rank")
                std::printf("  %s %s: %.1f s, %.0f transients\n", row.figure.c_str(), row.point.c_str(), row.value, row.slew);
            else if (row.figure == "interpolation_miss")
                ++misses;
        }
        if (misses > 0)
            std::printf("  %s: %d entries at midpoints still miss the interpolation bound with the index full\n", name.c_str(), misses);
        double tables = 0, capacitance = 0;
        int count = 0;
        for (const auto &row : rows) {
            if (row.figure == "time_tables") {
                tables += row.value;
                ++count;
            } else if (row.figure == "time_capacitance") {
                capacitance += row.value;
            }
        }
        if (count > 0)
            std::printf("  %s: tables %.1f s and pin capacitance %.1f s over %d points\n", name.c_str(), tables, capacitance, count);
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
    const auto points = direct_session(project, split_list(corners));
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

int command_fit(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "fit needs one cell");
    fit_cell(project, project.cell(args[0]));
    return 0;
}

int command_validate(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "validate needs one cell");
    validate_cell(project, project.cell(args[0]));
    return 0;
}

int command_inversion(const Project &project, const std::vector<std::string> &args)
{
    if (args.size() != 1)
        throw Error("Usage", "inversion needs one cell");
    const Cell &cell = project.cell(args[0]);
    print_inversion(cell.name, inversion_cell(project, cell));
    std::printf("  %s\n", inversion_path(project, cell.name).c_str());
    return 0;
}

int command_inversion_bench(const Project &project, const std::vector<std::string> &args)
{
    std::vector<std::string> names;
    std::string config, pending = "signoff/pending";
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--name" && i + 1 < args.size())
            config = args[++i];
        else if (args[i] == "--pending" && i + 1 < args.size())
            pending = args[++i];
        else
            names.push_back(args[i]);
    }
    inversion_bench(project, names, config, pending);
    return 0;
}

int command_report(const Project &project, const std::vector<std::string> &args)
{
    std::string report_json = "build/signoff/sample/report.json", out = "reports/library.md", paths = "build/paths/sample";
    std::vector<std::string> cells;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--signoff" && i + 1 < args.size())
            report_json = args[++i];
        else if (args[i] == "--out" && i + 1 < args.size())
            out = args[++i];
        else if (args[i] == "--paths" && i + 1 < args.size())
            paths = args[++i];
        else
            cells.push_back(args[i]);
    }
    const std::string folder = out.find('/') == std::string::npos ? "" : out.substr(0, out.rfind('/') + 1);
    write_library_report(project, cells, report_json, paths, out, folder + "figures");
    std::printf("%s\n", out.c_str());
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

int command_liberty(const Project &project, const std::vector<std::string> &args)
{
    std::vector<std::string> names;
    std::string corner_name, session, out = "build/lib", config, pending = "signoff/pending";
    bool direct = false;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--direct" && i + 1 < args.size()) {
            direct = true;
            corner_name = args[++i];
        } else if (args[i] == "--corners" && i + 1 < args.size()) {
            session = args[++i];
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
    if (corner_name.empty() || names.empty() || (!direct && !session.empty()))
        throw Error("Usage", "liberty CORNER [--out DIR] [--name CONFIG] [--pending FILE] CELL... or liberty --direct CORNER "
                             "[--corners A,B] [--out DIR] CELL...");
    if (direct)
        std::printf("%s\n", direct_liberty(project, corner_name, split_list(session), out, names).c_str());
    else
        liberty_from_models(project, corner_name, out, config, pending, names);
    return 0;
}

int command_compare_direct(const Project &project, const std::vector<std::string> &args)
{
    std::vector<std::string> names;
    std::string corner_name, session;
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--corners" && i + 1 < args.size())
            session = args[++i];
        else if (corner_name.empty())
            corner_name = args[i];
        else
            names.push_back(args[i]);
    }
    if (corner_name.empty() || names.empty())
        throw Error("Usage", "compare-direct CORNER [--corners A,B] CELL...");
    std::printf("%s", check_markdown(compare_direct(project, corner_name, split_list(session), names)).c_str());
    return 0;
}

int command_qcrit_bench(const Project &project, const std::vector<std::string> &args)
{
    std::vector<std::string> names;
    std::string dir, config, pending = "signoff/pending";
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--name" && i + 1 < args.size())
            config = args[++i];
        else if (args[i] == "--pending" && i + 1 < args.size())
            pending = args[++i];
        else if (dir.empty())
            dir = args[i];
        else
            names.push_back(args[i]);
    }
    if (dir.empty() || names.empty())
        throw Error("Usage", "qcrit-bench DIR [--name CONFIG] [--pending FILE] CELL...");
    qcrit_bench(project, dir, config, pending, names);
    return 0;
}

int command_paths_bench(const Project &project, const std::vector<std::string> &args)
{
    std::string description, lib_dir, out_dir, config, pending = "signoff/pending";
    for (size_t i = 0; i < args.size(); ++i) {
        if (args[i] == "--lib" && i + 1 < args.size())
            lib_dir = args[++i];
        else if (args[i] == "--out" && i + 1 < args.size())
            out_dir = args[++i];
        else if (args[i] == "--name" && i + 1 < args.size())
            config = args[++i];
        else if (args[i] == "--pending" && i + 1 < args.size())
            pending = args[++i];
        else if (description.empty())
            description = args[i];
        else
            throw Error("Usage", "unexpected argument " + args[i]);
    }
    if (description.empty() || lib_dir.empty() || out_dir.empty())
        throw Error("Usage", "paths-bench DESCRIPTION --lib DIR --out DIR [--name CONFIG] [--pending FILE]");
    paths_bench(project, description, lib_dir, config, pending, out_dir);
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
    std::printf("%s: every locked corner has a lib or a present row, every key is known, no row stands under an "
                "accuracy check, and every expected failure has its row\n",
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
    // a session includes a netlist of the project by its path, and ngspice reads it from the run folder
    root = std::filesystem::absolute(root).lexically_normal().string();
    if (root.size() > 1 && root.back() == '/')
        root.pop_back();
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
        if (command == "compare-direct")
            return command_compare_direct(project, args);
        if (command == "fit")
            return command_fit(project, args);
        if (command == "validate")
            return command_validate(project, args);
        if (command == "report")
            return command_report(project, args);
        if (command == "inversion")
            return command_inversion(project, args);
        if (command == "inversion-bench")
            return command_inversion_bench(project, args);
        if (command == "qcrit-bench")
            return command_qcrit_bench(project, args);
        if (command == "paths-bench")
            return command_paths_bench(project, args);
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
