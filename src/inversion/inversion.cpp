#include "inversion/inversion.h"

#include "common/sha256.h"
#include "spice/runfolder.h"
#include "surrogate/provenance.h"
#include "surrogate/stages.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace amtis {

namespace {

const char *const header =
    "cell,from,to,table,process,vdd_low,vdd_high,error,error_point,slope,window,beyond_reach,model,direct,verdict,misses,crossovers,"
    "model_sign,direct_sign";
constexpr size_t fields_per_row = 19;

std::string roots_text(const std::vector<double> &roots)
{
    std::ostringstream text;
    text.setf(std::ios::fixed);
    text.precision(4);
    for (size_t k = 0; k < roots.size(); ++k)
        text << (k ? " " : "") << roots[k];
    return text.str();
}

double number(const std::string &text, const std::string &path)
{
    try {
        size_t used = 0;
        const double value = std::stod(text, &used);
        if (used != text.size() || !std::isfinite(value))
            throw std::invalid_argument(text);
        return value;
    } catch (const std::exception &) {
        throw Error("Inversion", path + " has a garbled number: " + text);
    }
}

int count(const std::string &text, const std::string &path)
{
    const double value = number(text, path);
    if (value < 0 || value != std::floor(value))
        throw Error("Inversion", path + " has a garbled count: " + text);
    return static_cast<int>(value);
}

std::vector<double> roots_from(const std::string &text, const std::string &path)
{
    std::vector<double> roots;
    std::istringstream in(text);
    std::string word;
    while (in >> word)
        roots.push_back(number(word, path));
    return roots;
}

std::string sign(double value) { return value > 0 ? "+" : value < 0 ? "-" : "0"; }

bool is_sign(const std::string &text) { return text.empty() || text == "+" || text == "-" || text == "0"; }

}  // namespace

double entry_error(const std::vector<ValidationRow> &rows, const std::string &process, const EntryModel &entry, std::string &point)
{
    std::vector<double> errors;
    std::vector<const ValidationRow *> held;
    for (const auto &row : rows)
        if (row.process == process && row.figure == entry.figure && row.pin == entry.pin && row.related_pin == entry.related_pin &&
            same_value(row.slew, entry.slew) && same_value(row.load, entry.load)) {
            if (row.simulated == 0)
                throw Error("Inversion", entry.text() + " is simulated at 0 ns at " + row.point + ", so its relative error has no bound");
            errors.push_back(std::fabs(row.predicted - row.simulated) / std::fabs(row.simulated));
            held.push_back(&row);
        }
    if (errors.empty())
        throw Error("Inversion", "the validation file has no row of " + entry.text() + " at " + process);
    const size_t worst = pick_worst(errors);
    point = held[worst]->point;
    return errors[worst];
}

std::vector<InversionRow> judge_arc(const std::string &cell, const ProcessModel &model, const std::vector<ValidationRow> &validation,
                                    const DirectArc &direct, double slew, double load)
{
    std::vector<InversionRow> rows;
    for (const std::string table : {"cell_rise", "cell_fall"}) {
        const EntryModel *entry = model.find(table, direct.arc.to, direct.arc.from, slew, load);
        if (!entry) {
            std::ostringstream text;
            text << cell << " has no " << model.process << " surface of " << table << " " << direct.arc.from << " to " << direct.arc.to
                 << " at its inversion entry (" << slew << " ns, " << load << " pF)";
            throw Error("Inversion", text.str());
        }
        InversionRow row;
        row.cell = cell;
        row.from = direct.arc.from;
        row.to = direct.arc.to;
        row.table = table;
        row.process = model.process;
        row.low = direct.low;
        row.high = direct.high;
        row.error = entry_error(validation, model.process, *entry, row.error_point);
        row.slope = ratio_slope(direct.low, table_delay(direct.at_low.hot, table), table_delay(direct.at_low.cold, table), direct.high,
                                table_delay(direct.at_high.hot, table), table_delay(direct.at_high.cold, table));
        row.window = crossover_window(row.error, row.slope);

        // the direct runs reach inversion_margin past the domain, so neither kind is sought further
        const double reach = std::min(row.window, inversion_margin);
        row.beyond_reach = row.window > inversion_margin;
        const Surface &surface = entry->surface;
        auto model_difference = [&](double vdd) { return surface.predict(vdd, inversion_hot) - surface.predict(vdd, inversion_cold); };
        row.model = surface_roots(model_difference, row.low - reach, row.high + reach);
        row.direct = table == "cell_rise" ? direct.rise : direct.fall;
        std::vector<double> direct_reached;
        for (double root : row.direct)
            if (root >= row.low - reach && root <= row.high + reach)
                direct_reached.push_back(root);
        row.judged = judge_crossovers(row.model, direct_reached, row.low, row.high, row.window);
        if (row.judged.verdict == "none") {
            row.model_sign = sign(model_difference(row.low));
            row.direct_sign = sign(hot_less_cold(direct.at_low, table));
        }
        rows.push_back(row);
    }
    return rows;
}

std::string inversion_path(const Project &project, const std::string &cell) { return project.path("build/inversion/" + cell + ".csv"); }

namespace {

InversionOutcome judged(const Project &project, const Cell &cell, bool may_run, std::string &digest)
{
    if (!(cell.inversion_slew > 0) || !(cell.inversion_load > 0))
        throw Error("Inversion", cell.name + " names no inversion entry");
    if (!std::ifstream(validation_path(project, cell)))
        throw Error("Inversion", cell.name + " has no validation file " + validation_path(project, cell) + "; run `amtis validate " +
                                     cell.name + "`");
    const std::string path = model_path(project, cell);
    const CellModel model = read_current_model(project, cell, path);
    digest = sha256_hex(read_text(path));
    const auto validation = read_validation(validation_path(project, cell), model, digest, project);

    InversionOutcome outcome;
    std::map<std::string, ProcessIndex> indexes;
    for (const auto &fitted : model.processes)
        indexes[fitted.process] = {fitted.slews, fitted.loads, fitted.ns_per_pf};
    outcome.direct = direct_inversion(project, cell, indexes, project.path("build/runs"), may_run);
    for (const auto &arc : outcome.direct.arcs) {
        const auto rows = judge_arc(cell.name, model.process(arc.process), validation, arc, cell.inversion_slew, cell.inversion_load);
        outcome.rows.insert(outcome.rows.end(), rows.begin(), rows.end());
    }
    return outcome;
}

}  // namespace

InversionOutcome judge_inversion(const Project &project, const Cell &cell, bool may_run)
{
    std::string digest;
    return judged(project, cell, may_run, digest);
}

InversionOutcome inversion_cell(const Project &project, const Cell &cell)
{
    std::string digest;
    InversionOutcome outcome = judged(project, cell, true, digest);
    make_dirs(project.path("build/inversion"));
    write_text(inversion_path(project, cell.name), inversion_csv(outcome.rows, digest));
    return outcome;
}

std::string inversion_csv(const std::vector<InversionRow> &rows, const std::string &model_digest)
{
    std::ostringstream out;
    out.precision(9);
    out << header << "\n";
    for (const auto &row : rows)
        out << row.cell << "," << row.from << "," << row.to << "," << row.table << "," << row.process << "," << row.low << ","
            << row.high << "," << row.error << "," << row.error_point << "," << row.slope << "," << row.window << ","
            << (row.beyond_reach ? 1 : 0) << "," << roots_text(row.model) << "," << roots_text(row.direct) << ","
            << row.judged.verdict << "," << row.judged.misses << "," << row.judged.crossovers << "," << row.model_sign << ","
            << row.direct_sign << "\n";
    out << "end," << rows.size() << "," << model_digest << "\n";
    return out.str();
}

std::vector<InversionRow> read_inversion(const std::string &path, const std::string &model_digest)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Inversion", "no inversion results " + path + "; run `amtis inversion CELL`");
    std::string line;
    if (!std::getline(in, line) || line != header)
        throw Error("Inversion", path + " does not start with the inversion header");
    std::vector<InversionRow> rows;
    bool closed = false;
    while (std::getline(in, line)) {
        const auto fields = split_csv(line);
        if (closed)
            throw Error("Inversion", path + " has lines after its closing row");
        if (fields.size() == 3 && fields[0] == "end") {
            if (fields[1] != std::to_string(rows.size()))
                throw Error("Inversion", path + " closes with a row count that does not match");
            if (fields[2] != model_digest)
                throw Error("Inversion", path + " was judged from another model; run `amtis inversion " +
                                             (rows.empty() ? std::string("CELL") : rows.front().cell) + "`");
            closed = true;
            continue;
        }
        if (fields.size() != fields_per_row)
            throw Error("Inversion", path + " has a garbled line: " + line);
        InversionRow row;
        row.cell = fields[0];
        row.from = fields[1];
        row.to = fields[2];
        row.table = fields[3];
        row.process = fields[4];
        row.low = number(fields[5], path);
        row.high = number(fields[6], path);
        row.error = number(fields[7], path);
        row.error_point = fields[8];
        row.slope = number(fields[9], path);
        row.window = number(fields[10], path);
        if (fields[11] != "0" && fields[11] != "1")
            throw Error("Inversion", path + " has a garbled line: " + line);
        row.beyond_reach = fields[11] == "1";
        row.model = roots_from(fields[12], path);
        row.direct = roots_from(fields[13], path);
        row.judged.verdict = fields[14];
        row.judged.misses = count(fields[15], path);
        row.judged.crossovers = count(fields[16], path);
        row.model_sign = fields[17];
        row.direct_sign = fields[18];
        static const std::set<std::string> verdicts = {"match", "miss", "margin", "none"};
        if (!verdicts.count(row.judged.verdict) || (row.table != "cell_rise" && row.table != "cell_fall") || !is_sign(row.model_sign) ||
            !is_sign(row.direct_sign) || row.cell.empty() || row.process.empty())
            throw Error("Inversion", path + " has a garbled line: " + line);
        rows.push_back(row);
    }
    if (!closed)
        throw Error("Inversion", path + " has no closing row");
    return rows;
}

std::string inversion_line(const InversionRow &row)
{
    std::ostringstream text;
    text << row.cell << " " << row.from << " to " << row.to << " " << row.table << " " << row.process << ": model ";
    text << (row.model.empty() ? "none" : roots_text(row.model) + " V") << ", direct "
         << (row.direct.empty() ? "none" : roots_text(row.direct) + " V");
    text.setf(std::ios::fixed);
    text.precision(1);
    text << ", window " << row.window * 1e3 << " mV (e " << row.error * 100 << "%";
    text.precision(3);
    text << ", s " << row.slope << "/V): " << row.judged.verdict;
    if (row.judged.verdict == "none")
        text << ", " << (row.direct_sign == "+" ? "slower" : row.direct_sign == "-" ? "faster" : "unchanged") << " hot (model "
             << (row.model_sign == "+" ? "slower" : row.model_sign == "-" ? "faster" : "unchanged") << ")";
    if (row.beyond_reach)
        text << "; the window passes the direct runs' reach, so both were sought only " << static_cast<int>(std::lround(inversion_margin * 1e3))
             << " mV past the domain";
    return text.str();
}

InversionCounts count_inversion(const std::vector<InversionRow> &rows)
{
    InversionCounts counts;
    std::set<std::string> arcs;
    for (const auto &row : rows) {
        counts.misses += row.judged.misses;
        counts.crossovers += row.judged.crossovers;
        ++counts.tables;
        arcs.insert(row.cell + " " + row.from + " " + row.to);
    }
    counts.arcs = static_cast<int>(arcs.size());
    return counts;
}

void print_inversion(const std::string &cell, const InversionOutcome &outcome)
{
    std::printf("%s: direct runs %s %s, %d transients", cell.c_str(), outcome.direct.reused ? "read from" : "ran in",
                outcome.direct.folder.c_str(), outcome.direct.transients);
    if (!outcome.direct.reused)
        std::printf(" in %.1f s", outcome.direct.seconds);
    std::printf("\n");
    for (const auto &row : outcome.rows)
        std::printf("  %s\n", inversion_line(row).c_str());
}

const PendingRow *process_left_out(const Project &project, const std::vector<PendingRow> &pending, const std::string &config,
                                   const std::string &cell, const std::string &process)
{
    const PendingRow *first = nullptr;
    for (const auto &corner : project.corners) {
        if (corner.process != process)
            continue;
        const PendingRow *row = left_out_row(pending, config, cell, corner.name);
        if (!row)
            return nullptr;
        if (!first)
            first = row;
    }
    return first;
}

void inversion_bench(const Project &project, const std::vector<std::string> &names, const std::string &config,
                     const std::string &pending)
{
    if (names.empty())
        throw Error("Usage", "the inversion bench names no cell");
    std::vector<std::pair<std::string, InversionOutcome>> outcomes;
    for (const auto &name : names)
        outcomes.emplace_back(name, judge_inversion(project, project.cell(name), false));
    const auto listed = read_pending(project.path(pending));
    std::vector<InversionRow> all;
    for (const auto &[name, outcome] : outcomes) {
        print_inversion(name, outcome);
        for (const auto &row : outcome.rows) {
            if (const PendingRow *left = process_left_out(project, listed, config, row.cell, row.process)) {
                std::printf("  not counted: %s %s to %s %s, left out of every %s corner (%s line %d)\n", row.cell.c_str(), row.from.c_str(),
                            row.to.c_str(), row.table.c_str(), row.process.c_str(), pending.c_str(), left->line);
                continue;
            }
            all.push_back(row);
        }
    }
    const InversionCounts counts = count_inversion(all);
    std::printf("misses = %d\n", counts.misses);
    std::printf("arcs = %d\n", counts.arcs);
    std::printf("tables = %d\n", counts.tables);
    std::printf("crossovers = %d\n", counts.crossovers);
}

}  // namespace amtis
