#include "report/library_report.h"

#include "common/model.h"
#include "common/sha256.h"
#include "spice/runfolder.h"
#include "surrogate/provenance.h"
#include "surrogate/stages.h"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <tuple>

namespace amtis {

namespace {

const char *const class_order[] = {"positive-unate combinational", "negative-unate combinational", "isolation enable, positive unate",
                                    "isolation enable, negative unate"};
constexpr int class_count = 4;

int class_rank(const std::string &name)
{
    for (int k = 0; k < class_count; ++k)
        if (name == class_order[k])
            return k;
    return class_count;
}

bool has_attribute(const Pin &pin, const std::string &attribute)
{
    for (const auto &[key, value] : pin.attributes)
        if (key == attribute && value == "true")
            return true;
    return false;
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string entry_text(const ValidationRow &row)
{
    return row.figure + " " + row.related_pin + " to " + row.pin + " at " + fixed(row.slew, 4) + " ns, " +
           fixed(row.load * 1000, 2) + " fF";
}

std::string slug(std::string text)
{
    for (char &c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)))
            c = '_';
    return text;
}

}  // namespace

std::string arc_class(const Cell &cell, const std::string &related_pin, const std::string &pin)
{
    for (const auto &arc : cell.arcs) {
        if (arc.from != related_pin || arc.to != pin)
            continue;
        const Pin *from = cell.pin(related_pin);
        const bool enable = from && has_attribute(*from, "isolation_cell_enable_pin");
        if (arc.sense == "positive_unate")
            return enable ? "isolation enable, positive unate" : "positive-unate combinational";
        if (arc.sense == "negative_unate")
            return enable ? "isolation enable, negative unate" : "negative-unate combinational";
        throw Error("Report", cell.name + " " + related_pin + " to " + pin + " has sense '" + arc.sense + "', which no class takes");
    }
    throw Error("Report", cell.name + " has no arc " + related_pin + " to " + pin);
}

std::string table_group(const std::string &figure)
{
    if (figure == "cell_rise" || figure == "cell_fall")
        return "delays";
    if (figure == "rise_transition" || figure == "fall_transition")
        return "transitions";
    return "";
}

std::vector<ClassSummary> summarise_validation(const std::vector<CellValidation> &cells, const std::set<std::string> &points,
                                               bool only_points)
{
    using Key = std::tuple<int, std::string, std::string, std::string>;
    std::map<Key, ClassSummary> summaries;
    std::map<Key, std::vector<double>> signed_errors;
    std::map<Key, std::set<std::string>> predicted_entries, direct_entries;

    // every class of every cell's arcs, so a class without a predicted entry still has its row
    for (const auto &cell : cells) {
        std::set<std::string> processes;
        for (const auto &row : cell.rows)
            processes.insert(row.process);
        for (const auto &arc : cell.cell->arcs) {
            if (arc.type != "combinational")
                continue;
            const std::string name = arc_class(*cell.cell, arc.from, arc.to);
            for (const auto &process : processes)
                for (const char *group : {"delays", "transitions"}) {
                    ClassSummary &summary = summaries[{class_rank(name), name, group, process}];
                    summary.arc_class = name;
                    summary.group = group;
                    summary.process = process;
                }
        }
    }

    for (const auto &cell : cells)
        for (const auto &row : cell.rows) {
            const std::string group = table_group(row.figure);
            if (group.empty() || points.count(row.point) != (only_points ? 1u : 0u))
                continue;
            const std::string name = arc_class(*cell.cell, row.related_pin, row.pin);
            const Key key{class_rank(name), name, group, row.process};
            ClassSummary &summary = summaries[key];
            const std::string entry = cell.cell->name + " " + entry_text(row);
            if (row.direct) {
                direct_entries[key].insert(entry);
                continue;
            }
            predicted_entries[key].insert(entry);
            ++summary.compared;
            summary.histogram.add(row.signed_pct);
            signed_errors[key].push_back(row.signed_pct);
            if (!summary.has_worst || row.ratio > summary.worst.ratio) {
                summary.worst = row;
                summary.worst_cell = cell.cell->name;
                summary.has_worst = true;
            }
        }

    std::vector<ClassSummary> result;
    for (auto &[key, summary] : summaries) {
        summary.predicted = static_cast<int>(predicted_entries[key].size());
        summary.direct = static_cast<int>(direct_entries[key].size());
        if (!signed_errors[key].empty())
            summary.median_pct = median(signed_errors[key]);
        result.push_back(summary);
    }
    return result;
}

namespace {

nlohmann::json read_report(const std::string &report_json)
{
    std::ifstream in(report_json);
    if (!in)
        throw Error("Report", "no signoff report " + report_json);
    nlohmann::json report;
    try {
        in >> report;
    } catch (const nlohmann::json::exception &error) {
        throw Error("Report", report_json + " is not JSON: " + error.what());
    }
    return report;
}

}  // namespace

nlohmann::json signoff_check_items(const std::string &report_json, const std::string &check)
{
    const nlohmann::json report = read_report(report_json);
    if (!report.is_object() || !report.contains("checks") || !report["checks"].is_object() || !report["checks"].contains(check))
        throw Error("Report", report_json + " has no " + check + " check");
    const auto &found = report["checks"][check];
    if (!found.is_object() || !found.contains("items") || !found["items"].is_array() || found["items"].empty())
        throw Error("Report", report_json + ": the " + check + " check has no items");
    return found["items"];
}

SpecItem spec_item(const std::string &report_json, const std::string &name)
{
    SpecItem found;
    bool seen = false;
    for (const auto &item : signoff_check_items(report_json, "spec")) {
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw Error("Report", report_json + ": a spec item without a name");
        if (item["name"] != name)
            continue;
        if (seen)
            throw Error("Report", report_json + ": two " + name + " items in the spec check");
        if (!item.contains("status") || !item["status"].is_string() || !item.contains("text") || !item["text"].is_string())
            throw Error("Report", report_json + ": the " + name + " item has no status or text");
        found.status = item["status"];
        found.text = item["text"];
        seen = true;
    }
    if (!seen)
        throw Error("Report", report_json + ": the spec check has no " + name + " item");
    return found;
}

std::vector<ReferenceItem> read_reference_items(const std::string &report_json)
{
    const nlohmann::json reference = signoff_check_items(report_json, "reference");
    // "19.125 % (at most 25), the median of 2036 entries; CELL is furthest, at 24.1%"
    static const std::regex text_pattern(R"(^([0-9]+(?:\.[0-9]+)?) % \(at most ([0-9]+(?:\.[0-9]+)?)\), the median of ([0-9]+) entries)");
    std::vector<ReferenceItem> items;
    for (const auto &item : reference) {
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string() || !item.contains("text") ||
            !item["text"].is_string() || !item.contains("status") || !item["status"].is_string())
            throw Error("Report", report_json + ": a reference item without a name, a text or a status");
        const std::string name = item["name"];
        const std::string text = item["text"];
        const size_t slash = name.find('/');
        if (slash == std::string::npos || slash == 0 || name.find('/', slash + 1) != std::string::npos)
            throw Error("Report", report_json + ": reference item '" + name + "' is not CORNER/NETLIST");
        std::smatch match;
        if (!std::regex_search(text, match, text_pattern))
            throw Error("Report", report_json + ": reference item '" + name + "' has the text '" + text +
                                      "', not 'MEDIAN % (at most BOUND), the median of N entries'");
        ReferenceItem parsed;
        parsed.corner = name.substr(0, slash);
        parsed.netlist = name.substr(slash + 1);
        parsed.status = item["status"];
        parsed.median_pct = std::stod(match[1]);
        parsed.bound_pct = std::stod(match[2]);
        parsed.entries = std::stoi(match[3]);
        items.push_back(parsed);
    }
    return items;
}

const ReferenceItem &least_margin(const std::vector<ReferenceItem> &items)
{
    if (items.empty())
        throw Error("Report", "no reference item to pick the least margin from");
    return *std::min_element(items.begin(), items.end(),
                             [](const ReferenceItem &a, const ReferenceItem &b) { return a.margin() < b.margin(); });
}

std::vector<ArcsItem> read_arcs_items(const std::string &report_json)
{
    const nlohmann::json arcs = signoff_check_items(report_json, "arcs");

    std::vector<ArcsItem> items;
    for (const auto &item : arcs) {
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw Error("Report", report_json + ": an arcs item without a name");
        const std::string name = item["name"];
        std::vector<std::string> parts;
        std::stringstream stream(name);
        for (std::string part; std::getline(stream, part, '/');)
            parts.push_back(part);
        if (parts.size() < 3 || (parts[2] != "delay" && parts[2] != "slew"))
            continue;
        ArcsItem arc;
        arc.name = name;
        const size_t dash = parts.size() >= 4 ? parts[3].find('-') : std::string::npos;
        if (parts.size() < 5 || parts.size() > 6 || dash == std::string::npos || (parts[4] != "rise" && parts[4] != "fall") ||
            (parts.size() == 6 && parts[5] != "between"))
            throw Error("Report", report_json + ": arcs item '" + name + "' is not CELL/CORNER/KIND/FROM-TO/EDGE[/between]");
        arc.cell = parts[0];
        arc.corner = parts[1];
        arc.kind = parts[2];
        arc.from = parts[3].substr(0, dash);
        arc.to = parts[3].substr(dash + 1);
        arc.edge = parts[4];
        arc.between = parts.size() == 6;
        if (!item.contains("table_ps") || !item["table_ps"].is_number() || !item.contains("ngspice_ps") ||
            !item["ngspice_ps"].is_array() || item["ngspice_ps"].empty())
            throw Error("Report", report_json + ": arcs item '" + name + "' has no table_ps and ngspice_ps");
        arc.table_ps = item["table_ps"];
        double low = 0, high = 0;
        bool first = true;
        for (const auto &value : item["ngspice_ps"]) {
            if (!value.is_number())
                throw Error("Report", report_json + ": arcs item '" + name + "' has a garbled ngspice_ps");
            const double v = value;
            low = first ? v : std::min(low, v);
            high = first ? v : std::max(high, v);
            first = false;
        }
        // a table value inside the simulated range counts as no error
        arc.ngspice_ps = std::clamp(arc.table_ps, low, high);
        if (!(arc.ngspice_ps > 0))
            throw Error("Report", report_json + ": arcs item '" + name + "' has a simulated value of " + fixed(arc.ngspice_ps, 3) + " ps");
        arc.signed_pct = 100 * (arc.table_ps - arc.ngspice_ps) / arc.ngspice_ps;
        arc.fraction = std::fabs(arc.table_ps - arc.ngspice_ps) / std::max(0.05 * arc.ngspice_ps, 2.0);
        items.push_back(arc);
    }
    if (items.empty())
        throw Error("Report", report_json + ": the arcs check has no delay or slew item");
    return items;
}

std::vector<CornerSummary> summarise_arcs(const Project &project, const std::vector<ArcsItem> &items)
{
    using Key = std::tuple<std::string, int, std::string, std::string>;
    std::map<Key, CornerSummary> summaries;
    std::map<Key, std::vector<double>> signed_errors;
    for (const auto &item : items) {
        const std::string name = arc_class(project.cell(item.cell), item.from, item.to);
        const std::string group = item.kind == "delay" ? "delays" : "transitions";
        const Key key{item.corner, class_rank(name), name, group};
        CornerSummary &summary = summaries[key];
        if (summary.items == 0) {
            summary.corner = item.corner;
            summary.arc_class = name;
            summary.group = group;
            summary.extrapolated = project.corner(item.corner).temp > project.extrapolated_above;
        }
        if (summary.items == 0 || item.fraction > summary.worst.fraction)
            summary.worst = item;
        ++summary.items;
        summary.histogram.add(item.signed_pct);
        signed_errors[key].push_back(item.signed_pct);
    }
    std::vector<CornerSummary> result;
    for (auto &[key, summary] : summaries) {
        summary.median_pct = median(signed_errors[key]);
        result.push_back(summary);
    }
    return result;
}

namespace {

std::string crossing_text(const std::vector<double> &roots, const std::string &sign)
{
    if (!roots.empty()) {
        std::string text;
        for (double root : roots)
            text += (text.empty() ? "" : ", ") + fixed(root, 4) + " V";
        return text;
    }
    if (sign == "+")
        return "none, slower at 125 C";
    if (sign == "-")
        return "none, faster at 125 C";
    return "none";
}

}  // namespace

std::string inversion_section(const std::vector<InversionRow> &rows)
{
    const InversionCounts counts = count_inversion(rows);
    std::ostringstream out;
    out << "\n## Temperature inversion\n\n"
        << "The VDD at which the delay at a cell's inversion entry is the same at 125 C and at -40 C, for every delay table of "
           "every arc and process: from the entry's best surface (model) and from bisection on direct runs to 5 mV (direct). "
           "The window is 2e/s, never under 5 mV, where e is the surface's worst relative error at the validation points and s "
           "the slope of ln(d125/d-40) against VDD between the direct runs at the domain's ends. A crossover inside the domain "
           "with none of the other kind within the window is a miss, and one only in the margin (the domain widened by the "
           "window) is reported and not counted. Where neither shows a crossover, the sign at the domain's low end is given. "
           "The direct runs reach 150 mV past the domain, and a window past that is marked.\n\n"
        << counts.tables << " tables of " << counts.arcs << " arcs, " << counts.crossovers << " direct crossovers inside the domain, "
        << counts.misses << " misses.\n\n"
        << "| cell | arc | table | process | model crossover or sign | direct crossover | window | verdict |\n"
        << "|---|---|---|---|---|---|---|---|\n";
    for (const auto &row : rows)
        out << "| " << row.cell << " | " << row.from << " to " << row.to << " | " << row.table << " | " << row.process << " | "
            << crossing_text(row.model, row.model_sign) << " | " << crossing_text(row.direct, row.direct_sign) << " | "
            << fixed(row.window * 1e3, 1) << " mV" << (row.beyond_reach ? ", past the runs' reach" : "") << " | "
            << row.judged.verdict << " |\n";
    return out.str();
}

std::string library_report(const Project &project, const ReportInputs &inputs, const std::string &figures,
                           std::vector<std::pair<std::string, std::string>> &svg_files)
{
    std::set<std::string> regression;
    for (const auto &[name, process] : project.processes)
        for (const auto &point : process.regression)
            regression.insert(point.name);

    std::ostringstream out;
    out << "# Library report\n\n";
    out << "Written by `amtis report` from the validation files of ";
    for (size_t k = 0; k < inputs.cells.size(); ++k)
        out << (k ? ", " : "") << inputs.cells[k].cell->name;
    out << " (" << inputs.validation_run << "), from the inversion files of `amtis inversion`, and from the arcs, reference and "
           "qcrit_error items of " << inputs.report_json
        << ". "
        << "A predicted entry is held to its share of the bound (3% or 1 ps) at every validation point, and the median "
        << "signed error (predicted minus simulated, over the simulated magnitude) of a process to 1%. Signoff's arcs items "
        << "are judged by signoff against 5% or 2 ps. The histograms have bins of 0.5% from -3% to 3%, and a value on a "
        << "bin edge is counted in the bin above it.\n";

    const auto validation_section = [&](const std::string &title, bool only_regression) {
        const auto summaries = summarise_validation(inputs.cells, regression, only_regression);
        out << "\n## " << title << "\n\n";
        out << "| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |\n"
            << "|---|---|---|---|---|---|---|---|---|\n";
        for (const auto &s : summaries) {
            out << "| " << s.arc_class << " | " << s.group << " | " << s.process << " | " << s.predicted << " | " << s.direct
                << " | ";
            if (s.has_worst)
                out << fixed(s.worst.ratio, 2) << " | " << s.worst_cell << " " << entry_text(s.worst) << " | " << s.worst.point
                    << " | " << fixed(s.median_pct, 3) << "% |\n";
            else
                out << "none predicted | | | |\n";
        }
        out << "\n" << histogram_header({"class", "tables", "process"});
        for (const auto &s : summaries) {
            out << "| " << s.arc_class << " | " << s.group << " | " << s.process << " " << histogram_row(s.histogram);
        }
        out << "\n";
        for (const auto &s : summaries) {
            const std::string file = (only_regression ? "regression_" : "validation_") + slug(s.process + "_" + s.arc_class + "_" + s.group) + ".svg";
            svg_files.emplace_back(file, histogram_svg((only_regression ? "Regression points, " : "Validation, ") + s.process +
                                                           ", " + s.arc_class + ", " + s.group,
                                                       "signed error, % (predicted minus simulated)", s.histogram));
            out << "![" << s.process << " " << s.arc_class << " " << s.group << "](" << figures << "/" << file << ")\n";
        }
    };

    validation_section("Validation points", false);
    if (!regression.empty())
        validation_section("Regression points, reported apart", true);
    out << qcrit_validation_section(inputs.cells, figures, svg_files);
    out << inversion_section(inputs.inversion);

    const auto corners = summarise_arcs(project, inputs.arcs);
    out << "\n## Signoff's arcs items\n\n";
    out << "| corner | class | tables | items | worst of 5% or 2 ps | item | table | ngspice | median signed error |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    std::map<std::tuple<int, std::string, std::string>, Histogram> by_class;
    for (const auto &c : corners) {
        out << "| " << c.corner << (c.extrapolated ? " (extrapolated)" : "") << " | " << c.arc_class << " | " << c.group << " | "
            << c.items << " | " << fixed(c.worst.fraction, 2) << " | " << c.worst.name << " | " << fixed(c.worst.table_ps, 1)
            << " ps | " << fixed(c.worst.ngspice_ps, 1) << " ps | " << fixed(c.median_pct, 3) << "% |\n";
        Histogram &histogram = by_class[{class_rank(c.arc_class), c.arc_class, c.group}];
        for (size_t b = 0; b < histogram.counts.size(); ++b)
            histogram.counts[b] += c.histogram.counts[b];
    }
    out << "\nOver every corner:\n\n" << histogram_header({"class", "tables"});
    for (const auto &[key, histogram] : by_class)
        out << "| " << std::get<1>(key) << " | " << std::get<2>(key) << " " << histogram_row(histogram);
    out << "\n";
    for (const auto &[key, histogram] : by_class) {
        const std::string file = "arcs_" + slug(std::get<1>(key) + "_" + std::get<2>(key)) + ".svg";
        svg_files.emplace_back(file, histogram_svg("Signoff arcs, " + std::get<1>(key) + ", " + std::get<2>(key),
                                                   "signed error, % (table minus ngspice)", histogram));
        out << "![arcs " << std::get<1>(key) << " " << std::get<2>(key) << "](" << figures << "/" << file << ")\n";
    }

    out << "\n## Signoff's reference check\n\n"
        << "The median error of delays and slews against the kit's own tables, at each corner whose Liberty the kit ships, "
           "as signoff's reference check gives it, and its margin to the bound in percentage points.\n\n"
        << "| corner | netlist | entries | kit median error | bound | margin | status |\n|---|---|---|---|---|---|---|\n";
    for (const auto &item : inputs.reference)
        out << "| " << item.corner << " | " << item.netlist << " | " << item.entries << " | " << fixed(item.median_pct, 2) << "% | "
            << fixed(item.bound_pct, 0) << "% | " << fixed(item.margin(), 2) << " points | " << item.status << " |\n";
    if (!inputs.reference.empty()) {
        const ReferenceItem &least = least_margin(inputs.reference);
        out << "\nLeast margin: " << fixed(least.margin(), 2) << " points, at " << least.corner << ".\n";
    }

    out << qcrit_bench_section(inputs.qcrit_bench, spec_values_path(inputs.report_json));
    if (!inputs.paths.corners.empty())
        out << paths_section(inputs.paths);
    return out.str();
}

void write_library_report(const Project &project, const std::vector<std::string> &cells, const std::string &report_json,
                          const std::string &paths, const std::string &out, const std::string &figures)
{
    if (cells.empty())
        throw Error("Usage", "report needs the cells of the library");
    ReportInputs inputs;
    inputs.report_json = report_json;
    std::vector<CellModel> models;
    models.reserve(cells.size());
    for (const auto &name : cells) {
        const Cell &cell = project.cell(name);
        const std::string path = model_path(project, cell);
        models.push_back(read_current_model(project, cell, path));
        CellValidation validation;
        validation.cell = &cell;
        validation.rows = read_validation(validation_path(project, cell), models.back(), sha256_hex(read_text(path)), project);
        inputs.cells.push_back(validation);
        const auto inversion = read_inversion(inversion_path(project, name), sha256_hex(read_text(path)));
        inputs.inversion.insert(inputs.inversion.end(), inversion.begin(), inversion.end());
        for (const auto &fitted : models.back().processes)
            inputs.validation_run += std::string(inputs.validation_run.empty() ? "" : ", ") + name + " " + fitted.process +
                                     " training run " + fitted.training_run.substr(fitted.training_run.rfind('/') + 1, 16);
    }
    inputs.arcs = read_arcs_items(project.path(report_json));
    inputs.reference = read_reference_items(project.path(report_json));
    inputs.qcrit_bench = read_qcrit_bench(project, project.path(report_json));
    inputs.paths = read_paths_report(project, report_json, paths);

    const std::string folder = out.substr(0, out.rfind('/') + 1);
    std::string relative = figures;
    if (!folder.empty() && relative.rfind(folder, 0) == 0)
        relative = relative.substr(folder.size());
    std::vector<std::pair<std::string, std::string>> svg_files;
    const std::string text = library_report(project, inputs, relative, svg_files);
    make_dirs(project.path(figures));
    for (const auto &[file, svg] : svg_files)
        write_text(project.path(figures + "/" + file), svg);
    write_text(project.path(out), text);
}

}  // namespace amtis
