#include "surrogate/validation.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace amtis {

namespace {

double number(const std::string &text, const std::string &path)
{
    try {
        size_t used = 0;
        const double value = std::stod(text, &used);
        if (used != text.size())
            throw std::invalid_argument(text);
        return value;
    } catch (const std::exception &) {
        throw Error("Validation", path + " has a garbled number: " + text);
    }
}

std::string entry_text(const ValidationRow &row)
{
    EntryModel entry;
    entry.figure = row.figure;
    entry.pin = row.pin;
    entry.related_pin = row.related_pin;
    entry.slew = row.slew;
    entry.load = row.load;
    return entry.text();
}

const char *const header = "cell,process,point,vdd,temp,figure,pin,related_pin,slew,load,simulated,predicted,share,ratio,signed_pct,status";

ValidationRow compared_row(const ProcessModel &model, const EntryModel &entry, const Corner &point, double simulated,
                           double predicted)
{
    ValidationRow row;
    row.process = model.process;
    row.point = point.name;
    row.vdd = point.vdd;
    row.temp = point.temp;
    row.figure = entry.figure;
    row.pin = entry.pin;
    row.related_pin = entry.related_pin;
    row.slew = entry.slew;
    row.load = entry.load;
    row.simulated = simulated;
    row.predicted = predicted;
    row.direct = entry.surface.direct;
    const Share share = entry.figure == "qcrit" ? Share{0, qcrit_share} : share_of(entry.figure);
    row.share = std::max(share.relative * std::fabs(simulated), share.absolute);
    if (!(row.share > 0))
        throw Error("Validation", entry.text() + " at " + point.name + " has no share to judge it against");
    row.ratio = std::fabs(predicted - simulated) / row.share;
    row.signed_pct = simulated != 0 ? 100 * (predicted - simulated) / std::fabs(simulated) : 0;
    return row;
}

}  // namespace

void check_coverage(const ProcessModel &model, const std::vector<Corner> &points, const std::vector<ValidationRow> &rows,
                    const std::string &where)
{
    std::map<std::string, const Corner *> by_name;
    for (const auto &point : points)
        by_name[point.name] = &point;

    std::map<std::pair<std::string, const EntryModel *>, int> counts;
    std::map<std::pair<std::string, std::string>, int> max_capacitance;
    for (const auto &row : rows) {
        auto point = by_name.find(row.point);
        if (row.process != model.process || point == by_name.end())
            throw Error("Validation", where + " has a row at " + row.point + ", which is not a validation point of " + model.process);
        if (!same_value(row.vdd, point->second->vdd) || !same_value(row.temp, point->second->temp)) {
            std::ostringstream text;
            text << where << " has " << row.point << " at " << row.vdd << " V and " << row.temp << " C, where the description has "
                 << point->second->vdd << " V and " << point->second->temp << " C";
            throw Error("Validation", text.str());
        }
        if (row.figure == "max_capacitance") {
            ++max_capacitance[{row.point, row.pin}];
            continue;
        }
        const EntryModel *entry = row.figure == "qcrit" ? find_qcrit(model, row.related_pin, row.load)
                                                        : model.find(row.figure, row.pin, row.related_pin, row.slew, row.load);
        if (!entry)
            throw Error("Validation", where + " has a row at " + row.point + " for " + entry_text(row) + ", which has no " +
                                          model.process + " surface");
        if (row.direct != entry->surface.direct)
            throw Error("Validation", where + " marks " + entry->text() + " at " + row.point + (row.direct ? " direct" : " predicted") +
                                          ", and the model does not");
        ++counts[{row.point, entry}];
    }

    std::vector<const EntryModel *> all;
    for (const auto &entry : model.entries)
        all.push_back(&entry);
    for (const auto &entry : model.qcrit)
        all.push_back(&entry);
    for (const auto &point : points)
        for (const EntryModel *entry_pointer : all) {
            const EntryModel &entry = *entry_pointer;
            const int count = counts[{point.name, &entry}];
            if (count == 0)
                throw Error("Validation", where + " has no row at " + point.name + " for " + entry.text());
            if (count > 1)
                throw Error("Validation", where + " holds " + entry.text() + " at " + point.name + " " + std::to_string(count) +
                                              " times");
        }
    for (const auto &point : points)
        for (const auto &output : model.outputs())
            if (max_capacitance[{point.name, output}] != 1)
                throw Error("Validation", where + " holds max_capacitance of " + output + " at " + point.name + " " +
                                              std::to_string(max_capacitance[{point.name, output}]) + " times, not once");
    const auto outputs = model.outputs();
    for (const auto &[key, count] : max_capacitance)
        if (std::find(outputs.begin(), outputs.end(), key.second) == outputs.end())
            throw Error("Validation", where + " holds max_capacitance of " + key.second + ", which is not an output of the model");
}

std::vector<ValidationRow> compare_validation(const ProcessModel &model, const std::vector<Corner> &points,
                                              const std::vector<ResultRow> &rows, double max_transition, double tolerance)
{
    std::map<std::string, Corner> by_name;
    for (const auto &point : points)
        by_name[point.name] = point;
    std::vector<ValidationRow> compared;
    std::map<std::string, std::map<const EntryModel *, double>> simulated_at;
    for (const auto &row : rows) {
        const bool table = is_table(row.figure);
        if (!table && row.figure != "rise_capacitance" && row.figure != "fall_capacitance")
            continue;
        auto point = by_name.find(row.point);
        if (point == by_name.end())
            throw Error("Validation", row.point + " is not a validation point of " + model.process);
        const EntryModel *entry = model.find(row.figure, row.pin, table ? row.related_pin : "", table ? row.slew : 0,
                                             table ? row.load : 0);
        if (!entry)
            throw Error("Validation", "no surface for " + row.figure + " " + row.related_pin + " " + row.pin + " at slew " +
                                          std::to_string(row.slew) + " load " + std::to_string(row.load));
        simulated_at[row.point][entry] = row.value;
        compared.push_back(compared_row(model, *entry, point->second, row.value, entry->surface.predict(point->second.vdd, point->second.temp)));
    }

    // Qcrit of the kept pulses and loads; the run searches every pulse and load of the axis
    for (const auto &row : rows) {
        if (row.figure != "qcrit")
            continue;
        const EntryModel *entry = find_qcrit(model, row.related_pin, row.load);
        if (!entry)
            continue;
        auto point = by_name.find(row.point);
        if (point == by_name.end())
            throw Error("Validation", row.point + " is not a validation point of " + model.process);
        if (row.pin != entry->pin)
            throw Error("Validation", "Qcrit of " + row.pin + " at " + row.point + ", where the model strikes " + entry->pin);
        compared.push_back(compared_row(model, *entry, point->second, row.value,
                                        predict_qcrit(*entry, point->second.vdd, point->second.temp)));
    }

    // max_capacitance as the corner writes it, from the rows at the top slew: the surfaces, and the
    // simulated entry where an entry is marked direct
    for (const auto &row : rows) {
        if (row.figure != "max_capacitance")
            continue;
        auto point = by_name.find(row.point);
        if (point == by_name.end())
            throw Error("Validation", row.point + " is not a validation point of " + model.process);
        const auto &simulated = simulated_at[row.point];
        const double predicted = table_max_capacitance(model, row.pin, max_transition, tolerance, [&](const EntryModel &entry) {
            if (!entry.surface.direct)
                return entry.surface.predict(point->second.vdd, point->second.temp);
            const auto found = simulated.find(&entry);
            if (found == simulated.end())
                throw Error("Validation", entry.text() + " is marked direct and has no run at " + row.point);
            return found->second;
        });
        EntryModel derived;
        derived.figure = "max_capacitance";
        derived.pin = row.pin;
        compared.push_back(compared_row(model, derived, point->second, row.value, predicted));
    }
    check_coverage(model, points, compared, "the validation run of " + model.process);
    return compared;
}

double median(std::vector<double> values)
{
    if (values.empty())
        throw Error("Validation", "no values to take a median of");
    std::sort(values.begin(), values.end());
    const size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : 0.5 * (values[middle - 1] + values[middle]);
}

ValidationVerdict judge_validation(const std::vector<ValidationRow> &rows, double median_pct)
{
    ValidationVerdict verdict;
    std::vector<double> signed_errors;
    bool first = true;
    for (const auto &row : rows) {
        if (row.figure == "qcrit")
            continue;
        if (row.direct) {
            ++verdict.direct;
            continue;
        }
        ++verdict.predicted;
        // the greater ratio wins; an equal one keeps the first row
        if (first || row.ratio > verdict.worst_ratio) {
            verdict.worst_ratio = row.ratio;
            verdict.worst = row;
            first = false;
        }
        if (is_table(row.figure) && row.simulated != 0)
            signed_errors.push_back(row.signed_pct);
    }
    // a process whose every table entry is marked direct has no surface to stand on, so it misses
    if (signed_errors.empty()) {
        verdict.reason = "no predicted table entry to validate, every one is marked direct";
        return verdict;
    }
    verdict.median_signed_pct = median(signed_errors);

    verdict.worst_missed = verdict.worst_ratio > 1;
    verdict.median_missed = std::fabs(verdict.median_signed_pct) > median_pct;

    std::ostringstream reason;
    if (verdict.worst_missed) {
        const ValidationRow &w = verdict.worst;
        reason << "worst " << std::fixed;
        reason.precision(2);
        reason << w.ratio << " times the share (" << w.figure;
        reason << std::defaultfloat;
        reason.precision(4);
        if (!w.related_pin.empty())
            reason << " " << w.related_pin << " to " << w.pin << " at " << w.slew << " ns, " << w.load << " pF";
        else
            reason << " of " << w.pin;
        reason.precision(5);
        const char *unit = is_table(w.figure) ? " ns" : " pF";
        reason << ", predicted " << w.predicted << unit << " against " << w.simulated << unit << " simulated at " << w.point << ")";
    }
    if (verdict.median_missed) {
        if (!reason.str().empty())
            reason << "; ";
        reason << std::fixed;
        reason.precision(2);
        reason << "median signed error " << verdict.median_signed_pct << "% of the predicted tables, more than " << median_pct << "%";
    }
    verdict.reason = reason.str();
    verdict.pass = verdict.reason.empty();
    return verdict;
}

namespace {

// Qcrit per pulse and load: the surface's form and score, and the worst error over the validation
// and regression points
void qcrit_section(std::ostringstream &out, const ProcessModel &model, const std::vector<ValidationRow> &rows,
                   const std::set<std::string> &regression)
{
    const QcritVerdict verdict = judge_qcrit(rows);
    out.precision(3);
    out << "\n## Qcrit\n\nQcrit of " << model.qcrit.front().pin << " is fitted as ln(Qcrit/VDD), and every predicted value is held to "
        << qcrit_share << " fC at every validation and regression point. Verdict: "
        << (verdict.pass ? std::string("pass") : "miss, " + verdict.reason) << ". " << verdict.predicted << " predicted comparisons, "
        << verdict.direct << " marked direct, worst " << verdict.worst_fc << " fC.\n\n";
    out << "| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |\n"
        << "|---|---|---|---|---|---|---|---|\n";
    for (const auto &entry : model.qcrit) {
        const ValidationRow *worst = nullptr;
        for (const auto &row : rows)
            if (row.figure == "qcrit" && row.related_pin == entry.related_pin && same_value(row.load, entry.load) &&
                (!worst || std::fabs(row.predicted - row.simulated) > std::fabs(worst->predicted - worst->simulated)))
                worst = &row;
        out.precision(0);
        out << "| " << entry.related_pin << " | " << entry.load * 1e3 << " | " << entry.surface.form.text()
            << (entry.surface.direct ? ", direct" : "") << " | ";
        out.precision(3);
        out << entry.surface.score << " | ";
        if (!worst) {
            out << "none | | | |\n";
            continue;
        }
        out.precision(4);
        out << std::fabs(worst->predicted - worst->simulated) << " | " << worst->point << (regression.count(worst->point) ? " (regression)" : "")
            << " | " << worst->predicted << " | " << worst->simulated << " |\n";
    }
}

}  // namespace

QcritVerdict judge_qcrit(const std::vector<ValidationRow> &rows)
{
    QcritVerdict verdict;
    bool first = true;
    for (const auto &row : rows) {
        if (row.figure != "qcrit")
            continue;
        if (row.direct) {
            ++verdict.direct;
            continue;
        }
        ++verdict.predicted;
        // the greater error wins; an equal one keeps the first row
        const double error = std::fabs(row.predicted - row.simulated);
        if (first || error > verdict.worst_fc) {
            verdict.worst_fc = error;
            verdict.worst = row;
            first = false;
        }
    }
    verdict.pass = verdict.worst_fc <= qcrit_share;
    if (!verdict.pass) {
        std::ostringstream reason;
        reason.precision(3);
        reason << std::fixed << "Qcrit " << verdict.worst.related_pin << " at " << verdict.worst.load * 1e3 << " fF off by "
               << verdict.worst_fc << " fC (share " << qcrit_share << " fC), " << verdict.worst.predicted << " fC predicted against "
               << verdict.worst.simulated << " fC at " << verdict.worst.point;
        verdict.reason = reason.str();
    }
    return verdict;
}

std::string validation_report(const std::string &cell, const ProcessModel &model, const std::vector<ValidationRow> &rows,
                              const std::set<std::string> &regression, const std::vector<ReportCorner> &corners,
                              double trained_to, const std::string &run)
{
    const ValidationVerdict verdict = judge_validation(rows);
    std::ostringstream out;
    out << std::fixed;
    out << "# Validation of " << cell << ", process " << model.process << "\n\n";
    out << "Written by `amtis validate` from " << run << ". Training run " << model.training_run.substr(0, 16) << ", index "
        << model.slews.size() << " slews x " << model.loads.size() << " loads. Each predicted entry is held to 3% or 1 ps "
        << "(3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.\n\n";
    out.precision(3);
    out << "Verdict: " << (verdict.pass ? "pass" : "miss, " + verdict.reason) << ". " << verdict.predicted
        << " predicted comparisons, worst " << verdict.worst_ratio << " of the share; median signed error "
        << verdict.median_signed_pct << "%.\n\n";

    const auto worst_table = [&](bool at_regression) {
        out << "| table | worst of the share | entry | point | predicted | simulated |\n|---|---|---|---|---|---|\n";
        std::map<std::string, ValidationRow> worst;
        for (const auto &row : rows)
            if (!row.direct && row.figure != "qcrit" && regression.count(row.point) == (at_regression ? 1u : 0u) &&
                (!worst.count(row.figure) || row.ratio > worst[row.figure].ratio))
                worst[row.figure] = row;
        for (const auto &[figure, row] : worst) {
            out.precision(3);
            out << "| " << figure << " | " << row.ratio << " | ";
            out.precision(4);
            if (!row.related_pin.empty())
                out << row.related_pin << " to " << row.pin << ", " << row.slew << " ns, " << row.load << " pF";
            else
                out << row.pin;
            out.precision(5);
            out << " | " << row.point << " | " << row.predicted << " | " << row.simulated << " |\n";
        }
    };
    worst_table(false);
    if (!regression.empty()) {
        out << "\nRegression points, spent points where a miss was measured, held to the same share:\n\n";
        worst_table(true);
    }

    if (!model.qcrit.empty())
        qcrit_section(out, model, rows, regression);

    // direct entries by arc and table
    std::map<std::pair<std::string, std::string>, std::pair<int, int>> counts;
    for (const auto &entry : model.entries) {
        auto &count = counts[{entry.related_pin.empty() ? "pins" : entry.related_pin + " to " + entry.pin, entry.figure}];
        ++count.second;
        count.first += entry.surface.direct ? 1 : 0;
    }
    out << "\nEntries marked direct, simulated at every written corner: " << model.direct_count() << " of " << model.entries.size()
        << ".\n\n| arc | table | direct | entries |\n|---|---|---|---|\n";
    for (const auto &[key, count] : counts)
        out << "| " << key.first << " | " << key.second << " | " << count.first << " | " << count.second << " |\n";
    out << "\n| corner | note |\n|---|---|\n";
    out.precision(0);
    for (const auto &corner : corners)
        out << "| " << corner.name << " | "
            << (corner.extrapolated ? "extrapolated above 125 C; the surfaces are trained to " : "inside the trained range, which reaches ")
            << trained_to << " C |\n";
    return out.str();
}

std::string validation_csv(const std::string &cell, const std::vector<ValidationRow> &rows, const std::string &model_digest)
{
    std::ostringstream out;
    out.precision(9);
    out << header << "\n";
    for (const auto &row : rows)
        out << cell << "," << row.process << "," << row.point << "," << row.vdd << "," << row.temp << "," << row.figure << ","
            << row.pin << "," << row.related_pin << "," << row.slew << "," << row.load << "," << row.simulated << ","
            << row.predicted << "," << row.share << "," << row.ratio << "," << row.signed_pct << ","
            << (row.direct ? "direct" : "predicted") << "\n";
    out << "end," << rows.size() << "," << model_digest << "\n";
    return out.str();
}

std::vector<ValidationRow> read_validation(const std::string &path, const CellModel &model, const std::string &model_digest,
                                           const Project &project)
{
    const std::string &cell = model.cell;
    std::ifstream in(path);
    if (!in)
        throw Error("Validation", "no validation " + path);
    std::string line;
    if (!std::getline(in, line) || line != header)
        throw Error("Validation", path + " does not start with the validation header");
    std::vector<ValidationRow> rows;
    bool closed = false;
    while (std::getline(in, line)) {
        const auto fields = split_csv(line);
        if (!fields.empty() && fields[0] == "end") {
            if (fields.size() != 3 || fields[1] != std::to_string(rows.size()) || fields[2].empty())
                throw Error("Validation", path + " closes with a row count or model digest that does not match");
            if (fields[2] != model_digest)
                throw Error("Validation", path + " was made from another model; run `amtis validate " + cell + "`");
            closed = true;
            continue;
        }
        if (closed)
            throw Error("Validation", path + " has lines after its closing row");
        if (fields.size() != 16)
            throw Error("Validation", path + " has a garbled line: " + line);
        ValidationRow row;
        if (fields[0] != cell)
            throw Error("Validation", path + " holds cell " + fields[0] + ", not " + cell);
        row.process = fields[1];
        row.point = fields[2];
        row.vdd = number(fields[3], path);
        row.temp = number(fields[4], path);
        row.figure = fields[5];
        row.pin = fields[6];
        row.related_pin = fields[7];
        row.slew = number(fields[8], path);
        row.load = number(fields[9], path);
        row.simulated = number(fields[10], path);
        row.predicted = number(fields[11], path);
        row.share = number(fields[12], path);
        row.ratio = number(fields[13], path);
        row.signed_pct = number(fields[14], path);
        if (fields[15] != "direct" && fields[15] != "predicted")
            throw Error("Validation", path + " has a garbled status: " + line);
        row.direct = fields[15] == "direct";
        rows.push_back(row);
    }
    if (!closed)
        throw Error("Validation", path + " has no closing row");

    // a file cut at a line boundary still closes, so every entry is counted
    for (const auto &fitted : model.processes) {
        std::vector<ValidationRow> of_process;
        for (const auto &row : rows)
            if (row.process == fitted.process)
                of_process.push_back(row);
        check_coverage(fitted, project.process(fitted.process).validated(), of_process, path);
    }
    for (const auto &row : rows)
        if (std::none_of(model.processes.begin(), model.processes.end(),
                         [&](const ProcessModel &fitted) { return fitted.process == row.process; }))
            throw Error("Validation", path + " has a row of process " + row.process + ", which the model has no surfaces of");
    return rows;
}

}  // namespace amtis
