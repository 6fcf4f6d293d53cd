#include "surrogate/corner.h"

#include "common/logic.h"
#include "measure/characterise.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace amtis {

namespace {

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(a)); }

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

CornerDecision decide_corner(const std::vector<Cell> &cells, const std::map<std::string, std::string> &misses)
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
    if (!decision.written) {
        std::ostringstream reason;
        reason << "no " << (!inverter ? "inverter" : "") << (!inverter && !two_input ? " and no " : "")
               << (!two_input ? "two-input cell" : "") << " left";
        for (const auto &[cell, error] : decision.left_out)
            reason << "; " << cell << " left out: " << error;
        decision.reason = reason.str();
    }
    return decision;
}

const PendingRow *present_row(const std::vector<PendingRow> &rows, const std::string &config, const std::string &item)
{
    for (const auto &row : rows)
        if (row.key == "*:liberty:" + item + "/present" || (!config.empty() && row.key == config + ":liberty:" + item + "/present"))
            return &row;
    return nullptr;
}

std::vector<std::string> pending_mismatches(const CornerDecision &decision, const std::vector<PendingRow> &rows,
                                            const std::string &config, const std::string &corner)
{
    const std::string name = config.empty() ? "*" : config;
    std::vector<std::string> mismatches;
    for (const auto &[cell, error] : decision.left_out) {
        const PendingRow *row = present_row(rows, config, cell + "/" + corner);
        if (decision.written && !row)
            mismatches.push_back("add " + name + ":liberty:" + cell + "/" + corner + "/present  left out: " + error);
        else if (!decision.written && row)
            mismatches.push_back("remove " + row->key + ": the corner is not written, so its own row stands for the cell");
    }

    const PendingRow *corner_row = present_row(rows, config, corner);
    for (const auto &row : rows)
        if (!corner_row && row.key == "amtis:surrogate:" + corner + "/present")
            corner_row = &row;
    if (!decision.written && !corner_row)
        mismatches.push_back("add " + name + ":liberty:" + corner + "/present  not written: " + decision.reason);
    else if (decision.written && corner_row)
        mismatches.push_back("remove " + corner_row->key + ": the corner is written");
    return mismatches;
}

std::vector<std::pair<std::string, double>> direct_requests(const ProcessModel &model, double top_slew, bool &capacitance)
{
    capacitance = false;
    bool max_capacitance = false;
    std::set<std::pair<std::string, double>> rows;
    for (const auto &entry : model.entries) {
        if (!entry.surface.direct)
            continue;
        if (is_table(entry.figure))
            rows.insert({entry.related_pin, entry.slew});
        else if (entry.figure == "max_capacitance")
            max_capacitance = true;
        else
            capacitance = true;
    }

    // max_capacitance reads the top row of every arc into its output
    if (max_capacitance)
        for (const auto &entry : model.entries)
            if (is_table(entry.figure))
                rows.insert({entry.related_pin, top_slew});
    return {rows.begin(), rows.end()};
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
                (!is_table(figure) || (same(row.slew, slew) && same(row.load, load))))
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

    // a max_capacitance marked direct is read from the corner's own top row, as at a training point
    for (const auto &output : cell.outputs()) {
        const EntryModel *entry = model.find("max_capacitance", output, "", 0, 0);
        if (!entry)
            throw Error("Model", cell.name + " has no surface for max_capacitance of " + output);
        if (!entry->surface.direct) {
            result.max_capacitance[output] = entry->surface.predict(corner.vdd, corner.temp);
            continue;
        }
        std::vector<std::pair<std::string, double>> arc_loads;
        for (const auto &tables : result.arcs) {
            if (tables.arc.to != output)
                continue;
            std::vector<double> worse;
            for (double load : model.loads)
                worse.push_back(std::max(simulated("rise_transition", output, tables.arc.from, max_transition, load),
                                         simulated("fall_transition", output, tables.arc.from, max_transition, load)));
            arc_loads.emplace_back(output, load_at_transition(model.loads, worse, max_transition, transition_tolerance));
        }
        if (arc_loads.empty())
            throw Error("Model", cell.name + " has no arc into " + output + " to read its max_capacitance from");
        result.max_capacitance[output] = least_per_output(arc_loads).at(output);
    }
    return result;
}

}  // namespace amtis
