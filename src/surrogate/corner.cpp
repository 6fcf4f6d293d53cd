#include "surrogate/corner.h"

#include "common/logic.h"
#include "measure/characterise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <set>
#include <sstream>

namespace amtis {

bool locked_corner(const Project &project, const std::string &name)
{
    return std::any_of(project.corners.begin(), project.corners.end(), [&](const Corner &c) { return c.name == name; });
}

Corner requested_corner(const Project &project, const std::string &name)
{
    if (locked_corner(project, name)) {
        const Corner &corner = project.corner(name);
        predicted_corner_extrapolated(project, corner);
        return corner;
    }
    static const std::regex pattern(R"(^([a-z]+)_(n?)([0-9]{2,3})C_([0-9])v([0-9]{2})$)");
    std::smatch match;
    const std::string form = "PROCESS_TTTC_VvHH or PROCESS_nTTC_VvHH, as tt_085C_1v65 or ss_n20C_1v50";
    if (!std::regex_match(name, match, pattern))
        throw Error("CornerName", "'" + name + "' is not a corner name of the form " + form);
    const std::string process = match[1];
    if (!project.processes.count(process))
        throw Error("CornerName", "'" + name + "' names the process " + process + ", which the description does not describe");
    const double magnitude = std::stod(match[3]);
    Corner corner{name, process, std::stoi(match[4]) + std::stoi(match[5]) / 100.0, match[2].length() ? -magnitude : magnitude};
    // one name for each corner: 1v65 and 085C, never 1v650 or 85C or n00C
    if (point_name(process, corner.vdd, corner.temp) != name)
        throw Error("CornerName", "'" + name + "' is not a corner name of the form " + form + " (it would be " +
                                      point_name(process, corner.vdd, corner.temp) + ")");
    predicted_corner_extrapolated(project, corner);
    return corner;
}

namespace {

bool combinational(const Cell &cell) { return cell.latch_enable.empty() && !cell.outputs().empty(); }

}  // namespace

bool is_inverter(const Cell &cell)
{
    const auto inputs = cell.inputs();
    const auto outputs = cell.outputs();
    if (!combinational(cell) || inputs.size() != 1 || outputs.size() != 1)
        return false;
    const Pin &output = *cell.pin(outputs.front());
    return !evaluate_function(output.function, {{inputs.front(), 1}}) && evaluate_function(output.function, {{inputs.front(), 0}});
}

bool is_two_input(const Cell &cell) { return combinational(cell) && cell.inputs().size() == 2; }

std::string CellMiss::text() const { return detail.empty() ? fragment : fragment + " (" + detail + ")"; }

bool CellMiss::operator==(const CellMiss &other) const
{
    return fragment == other.fragment && detail == other.detail && listed == other.listed;
}

CellMiss validation_miss(const std::string &cell, const ValidationVerdict &verdict)
{
    const ValidationRow &worst = verdict.worst;
    char ratio[32], median[32];
    std::snprintf(ratio, sizeof ratio, "%.2f", verdict.worst_ratio);
    std::snprintf(median, sizeof median, "%.2f%%", verdict.median_signed_pct);

    if (!verdict.worst_missed && !verdict.median_missed)
        throw Error("Validation", cell + " passed its validation, so it has no miss to name");

    CellMiss miss;
    if (verdict.worst_missed) {
        miss.fragment = cell + " misses at " + ratio + " of the share";
        std::ostringstream detail;
        detail.precision(3);
        detail << worst.figure;
        if (!worst.related_pin.empty())
            detail << " " << worst.related_pin << " to " << worst.pin << " at " << worst.slew << " ns and " << worst.load * 1000 << " fF";
        else
            detail << " of " << worst.pin;
        detail.precision(5);
        const char *unit = is_table(worst.figure) ? " ns" : " pF";
        detail << ", predicted " << worst.predicted << unit << " against " << worst.simulated << unit << " simulated at " << worst.point;
        miss.detail = detail.str();
        if (verdict.median_missed)
            miss.detail += std::string(", with a median signed error of ") + median;
    } else {
        miss.fragment = cell + " misses by a median signed error of " + median;
        miss.detail = "predicted tables at the " + worst.process + " validation points, worst entry at " + ratio + " of the share";
    }
    return miss;
}

CellMiss listed_miss(const std::string &cell, const PendingRow &row, const std::string &pending)
{
    CellMiss miss;
    miss.fragment = cell + " is listed in " + pending + " line " + std::to_string(row.line);
    miss.detail = row.reason;
    miss.listed = true;
    return miss;
}

CornerDecision decide_corner(const std::vector<Cell> &cells, const std::map<std::string, CellMiss> &misses)
{
    std::vector<const Cell *> sorted;
    for (const auto &cell : cells)
        sorted.push_back(&cell);
    std::sort(sorted.begin(), sorted.end(), [](const Cell *a, const Cell *b) { return a->name < b->name; });

    CornerDecision decision;
    bool inverter = false, two_input = false;
    for (const Cell *cell : sorted) {
        auto miss = misses.find(cell->name);
        if (miss != misses.end()) {
            decision.left_out.emplace_back(cell->name, miss->second);
            continue;
        }
        decision.cells.push_back(cell->name);
        inverter = inverter || is_inverter(*cell);
        two_input = two_input || is_two_input(*cell);
    }
    decision.written = inverter && two_input;
    if (decision.written)
        return decision;

    const std::string lacking = std::string(!inverter ? "no inverter" : "") + (!inverter && !two_input ? " and " : "") +
                                (!two_input ? "no two-input cell" : "");
    if (decision.left_out.empty()) {
        decision.reason = "not written, because the cells given hold " + lacking;
        return decision;
    }
    std::string causes;
    for (size_t i = 0; i < decision.left_out.size(); ++i) {
        if (i > 0)
            causes += i + 1 == decision.left_out.size() ? " and " : ", ";
        causes += decision.left_out[i].second.text();
    }
    decision.reason = "not written, because " + causes + ", which leaves " + lacking;
    return decision;
}

std::vector<std::string> pending_mismatches(const CornerDecision &decision, const std::vector<PendingRow> &rows,
                                            const std::string &config, const std::string &corner)
{
    const std::string name = config.empty() ? "*" : config;
    auto holds = [](const PendingRow &row, const CellMiss &miss) {
        return miss.listed || row.reason.find(miss.fragment) != std::string::npos;
    };
    auto rewrite = [](const PendingRow &row, const std::string &reason) {
        return "rewrite line " + std::to_string(row.line) + " as " + row.key + "  " + reason;
    };

    std::vector<std::string> mismatches;
    for (const auto &[cell, miss] : decision.left_out) {
        const PendingRow *row = present_row(rows, config, cell + "/" + corner);
        const std::string reason = "left out, because " + miss.text();
        if (decision.written && !row)
            mismatches.push_back("add " + name + ":liberty:" + cell + "/" + corner + "/present  " + reason);
        else if (decision.written && !holds(*row, miss))
            mismatches.push_back(rewrite(*row, reason));
        else if (!decision.written && row)
            mismatches.push_back("remove " + row->key + ", because the corner is not written and its own row stands for the cell");
    }

    const PendingRow *corner_row = present_row(rows, config, corner);
    for (const auto &row : rows)
        if (!corner_row && row.key == "amtis:surrogate:" + corner + "/present")
            corner_row = &row;
    if (!decision.written && !corner_row) {
        mismatches.push_back("add " + name + ":liberty:" + corner + "/present  " + decision.reason);
    } else if (!decision.written) {
        const bool complete = std::all_of(decision.left_out.begin(), decision.left_out.end(),
                                          [&](const auto &left) { return holds(*corner_row, left.second); });
        if (!complete)
            mismatches.push_back(rewrite(*corner_row, decision.reason));
    } else if (corner_row) {
        mismatches.push_back("remove " + corner_row->key + ", because the corner is written");
    }
    return mismatches;
}

std::vector<DirectRow> direct_requests(const ProcessModel &model, bool &capacitance)
{
    capacitance = false;
    std::map<std::pair<std::string, double>, std::set<double>> rows;
    for (const auto &entry : model.entries) {
        if (!entry.surface.direct)
            continue;
        if (is_table(entry.figure))
            rows[{entry.related_pin, entry.slew}].insert(entry.load);
        else
            capacitance = true;
    }
    std::vector<DirectRow> requests;
    for (const auto &[row, loads] : rows)
        requests.push_back({row.first, row.second, {loads.begin(), loads.end()}});
    return requests;
}

std::vector<std::string> direct_entries(const ProcessModel &model)
{
    std::vector<std::string> texts;
    for (const auto &entry : model.entries)
        if (entry.surface.direct)
            texts.push_back(entry.text());
    return texts;
}

CellResult predict_corner(const Cell &cell, const ProcessModel &model, const Corner &corner, const std::vector<ResultRow> &direct,
                          double max_transition, double transition_tolerance)
{
    auto simulated = [&](const std::string &figure, const std::string &pin, const std::string &related, double slew,
                         double load) {
        for (const auto &row : direct)
            if (row.point == corner.name && row.figure == figure && row.pin == pin && row.related_pin == related &&
                (!is_table(figure) || (same_value(row.slew, slew) && same_value(row.load, load))))
                return row.value;
        throw Error("Direct", cell.name + " " + figure + " " + related + " to " + pin + " at " + std::to_string(slew) + " ns, " +
                                  std::to_string(load) + " pF is marked direct but has no run at " + corner.name);
    };
    auto value = [&](const std::string &figure, const std::string &pin, const std::string &related, double slew, double load) {
        const EntryModel *entry = model.find(figure, pin, related, slew, load);
        if (!entry)
            throw Error("Model", cell.name + " has no surface for " + figure + " " + related + " to " + pin);
        return entry->surface.direct ? simulated(figure, pin, related, slew, load) : entry->surface.predict(corner.vdd, corner.temp);
    };

    CellResult result;
    result.cell = cell;
    result.corner = corner;
    result.slews = model.slews;
    result.loads = model.loads;
    for (const auto &arc : cell.arcs) {
        if (arc.type != "combinational")
            continue;
        ArcTables tables;
        tables.arc = arc;
        const auto all = tables.all();
        const char *const figures[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
        for (int kind = 0; kind < 4; ++kind) {
            all[kind]->slews = model.slews;
            all[kind]->loads = model.loads;
            for (double slew : model.slews) {
                std::vector<double> line;
                for (double load : model.loads)
                    line.push_back(value(figures[kind], arc.to, arc.from, slew, load));
                all[kind]->values.push_back(line);
            }
        }
        result.arcs.push_back(tables);
    }
    for (const auto &input : cell.inputs()) {
        result.capacitance[input].rise = value("rise_capacitance", input, "", 0, 0);
        result.capacitance[input].fall = value("fall_capacitance", input, "", 0, 0);
    }

    // max_capacitance from the corner's own rows as written, as at a training point
    for (const auto &output : cell.outputs())
        result.max_capacitance[output] = table_max_capacitance(model, output, max_transition, transition_tolerance, [&](const EntryModel &entry) {
            return value(entry.figure, entry.pin, entry.related_pin, entry.slew, entry.load);
        });
    return result;
}

}  // namespace amtis
