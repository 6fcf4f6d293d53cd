#include "report/qcrit_report.h"

#include "common/model.h"
#include "report/library_report.h"
#include "surrogate/model.h"

#include <nlohmann/json.hpp>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <tuple>

namespace amtis {

namespace {

const char *const values_header = "row,where,value,unit,netlist";

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::string femtofarads(double load)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", load * 1e3);
    return text;
}

std::string slug(std::string text)
{
    for (char &c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)))
            c = '_';
    return text;
}

// the fields of a CSV line, a field in double quotes holding commas and doubled quotes; false for an
// unclosed quote or text after a closing one
bool csv_fields(const std::string &line, std::vector<std::string> &fields)
{
    fields.assign(1, "");
    bool quoted = false, closed = false;
    for (size_t k = 0; k < line.size(); ++k) {
        const char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                fields.back() += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
                closed = true;
            } else {
                fields.back() += c;
            }
        } else if (c == ',') {
            fields.emplace_back();
            closed = false;
        } else if (closed) {
            return false;
        } else if (c == '"' && fields.back().empty()) {
            quoted = true;
        } else {
            fields.back() += c;
        }
    }
    return !quoted;
}

void drop_return(std::string &line)
{
    if (!line.empty() && line.back() == '\r')
        line.pop_back();
}

double error_of(const ValidationRow &row)
{
    return row.predicted - row.simulated;
}

}  // namespace

Histogram qcrit_histogram()
{
    return Histogram(-0.1, 0.1, 0.02, 2);
}

std::vector<QcritSummary> summarise_qcrit(const std::vector<CellValidation> &cells)
{
    // loads by the attofarad, so a load read twice from text falls under one key
    using Key = std::tuple<std::string, std::string, long>;
    std::map<Key, QcritSummary> summaries;
    for (const auto &cell : cells)
        for (const auto &row : cell.rows) {
            if (row.figure != "qcrit")
                continue;
            QcritSummary &summary = summaries[{row.process, row.related_pin, std::lround(row.load * 1e6)}];
            summary.process = row.process;
            summary.pulse = row.related_pin;
            summary.load = row.load;
            if (row.direct) {
                ++summary.direct;
                continue;
            }

            ++summary.predicted;
            summary.histogram.add(error_of(row));
            if (!summary.has_worst || std::fabs(error_of(row)) > std::fabs(error_of(summary.worst))) {
                summary.worst = row;
                summary.worst_cell = cell.cell->name;
                summary.has_worst = true;
            }
        }

    std::vector<QcritSummary> result;
    for (auto &[key, summary] : summaries)
        result.push_back(summary);
    return result;
}

std::string spec_values_path(const std::string &report_json)
{
    return report_json.substr(0, report_json.rfind('/') + 1) + "spec/values.csv";
}

QcritBench read_qcrit_bench(const Project &project, const std::string &report_json)
{
    QcritBench bench;
    const SpecItem item = spec_item(report_json, "qcrit_error");
    bench.status = item.status;
    bench.text = item.text;

    const std::string path = spec_values_path(report_json);
    std::ifstream in(path);
    if (!in)
        throw Error("Report", "no spec values " + path + " beside " + report_json);
    std::string line;
    std::getline(in, line);
    drop_return(line);
    if (line != values_header)
        throw Error("Report", path + " does not begin with the header " + values_header);

    std::map<std::string, std::vector<QcritBenchRow>> by_corner;
    for (int number = 2; std::getline(in, line); ++number) {
        drop_return(line);
        const std::string where = path + " line " + std::to_string(number);
        std::vector<std::string> fields;
        if (!csv_fields(line, fields) || fields.size() != 5)
            throw Error("Report", where + " is not ROW,WHERE,VALUE,UNIT,NETLIST: '" + line + "'");
        if (fields[0] != "qcrit_error")
            continue;

        if (fields[3] != "fC")
            throw Error("Report", where + " gives qcrit_error in '" + fields[3] + "', not fC");
        QcritBenchRow row;
        row.corner = fields[1];
        row.netlist = fields[4];
        size_t used = 0;
        try {
            row.worst_fc = std::stod(fields[2], &used);
        } catch (const std::exception &) {
            used = 0;
        }
        if (used == 0 || used != fields[2].size() || !std::isfinite(row.worst_fc) || row.worst_fc < 0)
            throw Error("Report", where + " has the worst difference '" + fields[2] + "', not a magnitude in fC");
        const Corner *corner = nullptr;
        for (const auto &c : project.corners)
            if (c.name == row.corner)
                corner = &c;
        if (!corner)
            throw Error("Report", where + " gives qcrit_error at '" + row.corner + "', which is not a corner of the project");
        row.extrapolated = predicted_corner_extrapolated(project, *corner);
        by_corner[row.corner].push_back(row);
    }

    for (const auto &corner : project.corners) {
        if (!by_corner.count(corner.name))
            throw Error("Report", path + " has no qcrit_error row at " + corner.name);
        for (const auto &row : by_corner[corner.name])
            bench.rows.push_back(row);
    }
    return bench;
}

std::string qcrit_validation_section(const std::vector<CellValidation> &cells, const std::string &figures,
                                     std::vector<std::pair<std::string, std::string>> &svg_files)
{
    const auto summaries = summarise_qcrit(cells);
    const Histogram bins = qcrit_histogram();

    std::ostringstream out;
    out << "\n## Qcrit\n\n"
        << "Qcrit of each cell's struck output, as its surfaces predict it, against the search at every validation and "
           "regression point; a comparison is one cell at one point. A predicted value is held to "
        << qcrit_share << " fC, and a value marked direct has no surface, so it is recorded and not judged. The histograms "
        << "count the signed error, predicted minus simulated, in bins of " << bins.width << " fC from " << bins.low << " fC to "
        << bins.high << " fC, and a value on a bin edge is counted in the bin above it.\n\n";

    std::set<std::string> without;
    for (const auto &cell : cells) {
        bool any = false;
        for (const auto &row : cell.rows)
            any = any || row.figure == "qcrit";
        if (!any)
            without.insert(cell.cell->name);
    }
    if (!without.empty()) {
        out << "Cells without Qcrit rows:";
        for (const auto &name : without)
            out << " " << name;
        out << ".\n\n";
    }

    out << "| process | pulse | load (fF) | predicted | direct | worst error (fC) | cell | point | predicted (fC) | simulated (fC) |\n"
        << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &s : summaries) {
        out << "| " << s.process << " | " << s.pulse << " | " << femtofarads(s.load) << " | " << s.predicted << " | " << s.direct
            << " | ";
        if (s.has_worst)
            out << fixed(std::fabs(error_of(s.worst)), 4) << " | " << s.worst_cell << " | " << s.worst.point << " | "
                << fixed(s.worst.predicted, 4) << " | " << fixed(s.worst.simulated, 4) << " |\n";
        else
            out << "none predicted | | | | |\n";
    }

    out << "\n" << histogram_header({"process", "pulse", "load (fF)"}, bins);
    std::map<std::string, Histogram> by_process;
    for (const auto &s : summaries) {
        out << "| " << s.process << " | " << s.pulse << " | " << femtofarads(s.load) << " " << histogram_row(s.histogram);
        auto found = by_process.try_emplace(s.process, qcrit_histogram()).first;
        for (size_t b = 0; b < s.histogram.counts.size(); ++b)
            found->second.counts[b] += s.histogram.counts[b];
    }
    out << "\n";
    for (const auto &[process, histogram] : by_process) {
        const std::string file = "qcrit_" + slug(process) + ".svg";
        svg_files.emplace_back(file, histogram_svg("Qcrit, " + process + ", every pulse and load", "signed error, fC (predicted minus simulated)",
                                                   histogram));
        out << "![Qcrit " << process << "](" << figures << "/" << file << ")\n";
    }
    return out.str();
}

std::string qcrit_bench_section(const QcritBench &bench, const std::string &values_csv)
{
    std::ostringstream out;
    out << "\n## Signoff's qcrit bench\n\n"
        << "Signoff's qcrit bench searches every row of each corner's Qcrit table again on the transistor netlist. The worst "
           "difference from the table at each corner is read from "
        << values_csv << ". Signoff's item qcrit_error: " << bench.status << ", " << bench.text << ".\n\n"
        << "| corner | netlist | worst difference (fC) | extrapolated |\n|---|---|---|---|\n";
    for (const auto &row : bench.rows)
        out << "| " << row.corner << " | " << row.netlist << " | " << fixed(row.worst_fc, 4) << " | "
            << (row.extrapolated ? "yes" : "no") << " |\n";
    return out.str();
}

}  // namespace amtis
