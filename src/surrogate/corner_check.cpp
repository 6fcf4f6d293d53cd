#include "surrogate/corner_check.h"

#include "measure/table.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace amtis {

namespace {

const char *const kinds[4] = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"};

const Table &table_of(const ArcTables &tables, int kind)
{
    const Table *all[4] = {&tables.cell_rise, &tables.cell_fall, &tables.rise_transition, &tables.fall_transition};
    return *all[kind];
}

std::string number(const char *format, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, format, value);
    return text;
}

void check_table(const Table &table, const std::string &where)
{
    if (table.slews.empty() || table.loads.empty() || table.values.empty())
        throw Error("Compare", where + " has no table");
    if (table.values.size() != table.slews.size())
        throw Error("Compare", where + " has " + std::to_string(table.values.size()) + " rows on " +
                                   std::to_string(table.slews.size()) + " slews");
    for (const auto &row : table.values)
        if (row.size() != table.loads.size())
            throw Error("Compare", where + " has a row of " + std::to_string(row.size()) + " entries on " +
                                       std::to_string(table.loads.size()) + " loads");

    auto finite = [](double value) { return std::isfinite(value); };
    if (!std::all_of(table.slews.begin(), table.slews.end(), finite) || !std::all_of(table.loads.begin(), table.loads.end(), finite))
        throw Error("Compare", where + " has an index point that is not finite");
    for (size_t i = 0; i < table.slews.size(); ++i)
        for (size_t j = 0; j < table.loads.size(); ++j)
            if (!finite(table.values[i][j]))
                throw Error("Compare", where + " holds " + number("%g", table.values[i][j]) + " at " + number("%g", table.slews[i]) +
                                           " ns and " + number("%g", table.loads[j]) + " pF");
}

bool beyond(const std::vector<double> &axis, double x) { return x < axis.front() - 1e-12 || x > axis.back() + 1e-12; }

}  // namespace

double unseen_ratio(double surface, double direct)
{
    return std::fabs(surface - direct) / std::max(unseen_relative * std::fabs(direct), unseen_absolute);
}

std::string EntryCheck::text() const
{
    return table + " " + from + " to " + to + " at " + number("%g", slew) + " ns and " + number("%g", load) + " pF";
}

CellCheck check_cell(const CellResult &surface, const CellResult &direct)
{
    const std::string &name = direct.cell.name;
    if (surface.cell.name != name)
        throw Error("Compare", "surface tables of " + surface.cell.name + " against direct tables of " + name);
    if (surface.corner.name != direct.corner.name)
        throw Error("Compare", name + " has surface tables at " + surface.corner.name + " against direct tables at " +
                                   direct.corner.name);
    if (surface.arcs.size() != direct.arcs.size())
        throw Error("Compare", name + " has " + std::to_string(surface.arcs.size()) + " arcs from the surfaces and " +
                                   std::to_string(direct.arcs.size()) + " direct");

    CellCheck check;
    check.cell = name;
    check.worst.ratio = -1;
    for (size_t a = 0; a < direct.arcs.size(); ++a) {
        const Arc &arc = direct.arcs[a].arc;
        const Arc &other = surface.arcs[a].arc;
        if (other.from != arc.from || other.to != arc.to)
            throw Error("Compare", name + " has the arc " + other.from + " to " + other.to + " from the surfaces where the direct run has " +
                                       arc.from + " to " + arc.to);
        for (int kind = 0; kind < 4; ++kind) {
            const std::string where = name + " " + kinds[kind] + " " + arc.from + " to " + arc.to;
            const Table &measured = table_of(direct.arcs[a], kind);
            const Table &predicted = table_of(surface.arcs[a], kind);
            check_table(measured, where + " (direct)");
            check_table(predicted, where + " (surfaces)");

            for (size_t i = 0; i < measured.slews.size(); ++i)
                for (size_t j = 0; j < measured.loads.size(); ++j) {
                    EntryCheck entry;
                    entry.cell = name;
                    entry.from = arc.from;
                    entry.to = arc.to;
                    entry.table = kinds[kind];
                    entry.slew = measured.slews[i];
                    entry.load = measured.loads[j];
                    entry.surface = interpolate(predicted, entry.slew, entry.load);
                    entry.direct = measured.values[i][j];
                    if (!std::isfinite(entry.surface))
                        throw Error("Compare", where + " reads " + number("%g", entry.surface) + " from the surfaces at " +
                                                   number("%g", entry.slew) + " ns and " + number("%g", entry.load) + " pF");
                    entry.ratio = unseen_ratio(entry.surface, entry.direct);
                    entry.outside = beyond(predicted.slews, entry.slew) || beyond(predicted.loads, entry.load);

                    ++check.compared;
                    check.outside += entry.outside ? 1 : 0;
                    if (entry.ratio > check.worst.ratio)
                        check.worst = entry;
                }
        }
    }
    if (check.compared == 0)
        throw Error("Compare", name + " has no timing arcs to compare at " + direct.corner.name);
    return check;
}

CornerCheck check_corner(const std::vector<CellResult> &surface, const std::vector<CellResult> &direct)
{
    if (direct.empty())
        throw Error("Compare", "no direct tables to compare");
    auto named = [](const std::vector<CellResult> &results, const std::string &name) {
        return std::find_if(results.begin(), results.end(), [&](const CellResult &result) { return result.cell.name == name; });
    };

    CornerCheck check;
    check.corner = direct.front().corner.name;
    for (size_t k = 0; k < direct.size(); ++k) {
        const std::string &name = direct[k].cell.name;
        if (named(direct, name) != direct.begin() + static_cast<long>(k))
            throw Error("Compare", name + " has two direct results");
        const auto predicted = named(surface, name);
        if (predicted == surface.end())
            throw Error("Compare", name + " has direct tables at " + direct[k].corner.name + " and none from the surfaces");
        check.cells.push_back(check_cell(*predicted, direct[k]));
        if (check.cells.back().worst.ratio > check.cells[check.worst].worst.ratio)
            check.worst = check.cells.size() - 1;
    }
    for (const auto &result : surface)
        if (named(direct, result.cell.name) == direct.end())
            throw Error("Compare", result.cell.name + " has tables from the surfaces at " + result.corner.name + " and no direct ones");
    return check;
}

std::string check_markdown(const CornerCheck &check)
{
    if (check.cells.empty())
        throw Error("Compare", "no cells compared");
    std::string text = "| cell | worst ratio | entry | surface ns | direct ns | entries compared |\n"
                       "|---|---|---|---|---|---|\n";
    int compared = 0, outside = 0;
    for (const auto &cell : check.cells) {
        const EntryCheck &worst = cell.worst;
        text += "| " + cell.cell + " | " + number("%.3f", worst.ratio) + " | " + worst.text() + " | " + number("%.6f", worst.surface) +
                " | " + number("%.6f", worst.direct) + " | " + std::to_string(cell.compared);
        if (cell.outside > 0)
            text += ", " + std::to_string(cell.outside) + " outside the surface index";
        text += " |\n";
        compared += cell.compared;
        outside += cell.outside;
    }

    const EntryCheck &worst = check.cells.at(check.worst).worst;
    text += "\nWorst at " + check.corner + ": " + number("%.3f", worst.ratio) + " of 5% or 2 ps, " + worst.cell + " " + worst.text() +
            ", " + number("%.6f", worst.surface) + " ns from the surfaces against " + number("%.6f", worst.direct) + " ns direct; " +
            std::to_string(compared) + " entries compared, ";
    text += outside > 0 ? std::to_string(outside) + " of them outside the surface index and read on its end intervals.\n"
                        : "none outside the surface index.\n";
    return text;
}

}  // namespace amtis
