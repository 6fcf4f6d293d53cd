#include "liberty/qcrit_table.h"

#include "common/model.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "strike/qcrit.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>

namespace amtis {

namespace {

const char *const table_header = "cell,pin,pulse,load_ff,qcrit_fc,source,extrapolated";

double table_number(const std::string &text, const std::string &what, const std::string &where)
{
    char *end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("QcritTable", where + ": " + what + " '" + text + "' is not a number");
    return value;
}

double axis_load(const std::string &text, const std::string &where)
{
    const double load_ff = table_number(text, "load_ff", where);
    for (double load : qcrit_loads())
        if (std::fabs(load * 1e3 - load_ff) < 1e-9)
            return load;
    throw Error("QcritTable", where + ": load " + text + " fF is not on the Qcrit load axis");
}

QcritTableRow parse_row(const std::vector<std::string> &fields, const std::map<std::string, const Cell *> &cells,
                        const std::string &where)
{
    if (fields.size() != 7)
        throw Error("QcritTable", where + ": " + std::to_string(fields.size()) + " fields, not 7");

    QcritTableRow row;
    row.cell = fields[0];
    auto cell = cells.find(row.cell);
    if (cell == cells.end())
        throw Error("QcritTable", where + ": cell '" + row.cell + "' is not one of the cells of the bench");

    row.pin = fields[1];
    if (row.pin != cell->second->strike_node)
        throw Error("QcritTable", where + ": pin '" + row.pin + "' is not the strike node of " + row.cell +
                                      (cell->second->strike_node.empty() ? ", which has none" : " (" + cell->second->strike_node + ")"));

    row.pulse = fields[2];
    if (row.pulse != "I1" && row.pulse != "I2")
        throw Error("QcritTable", where + ": pulse '" + row.pulse + "' is neither I1 nor I2");

    row.load = axis_load(fields[3], where);
    row.qcrit = table_number(fields[4], "qcrit_fc", where);
    if (!(row.qcrit > 0))
        throw Error("QcritTable", where + ": qcrit_fc " + fields[4] + " is not positive");

    row.source = fields[5];
    if (row.source != "surface" && row.source != "direct")
        throw Error("QcritTable", where + ": source '" + row.source + "' is neither surface nor direct");
    if (fields[6] != "yes" && fields[6] != "no")
        throw Error("QcritTable", where + ": extrapolated '" + fields[6] + "' is neither yes nor no");
    row.extrapolated = fields[6] == "yes";
    return row;
}

void check_end(const std::vector<std::string> &fields, std::size_t count, const std::string &where)
{
    const std::string expected = std::to_string(count);
    if (fields.size() != 2 || fields[1] != expected)
        throw Error("QcritTable", where + ": the end line must be end," + expected + ", the count of data rows");
}

}  // namespace

std::string qcrit_table_path(const Project &project, const std::string &dir, const std::string &corner)
{
    return project.path(dir) + "/" + corner + "/" + project.library_name + "__" + corner + ".qcrit.csv";
}

std::vector<QcritTableRow> read_qcrit_table(const Project &project, const std::string &path,
                                            const std::vector<std::string> &cells)
{
    std::map<std::string, const Cell *> known;
    for (const auto &name : cells) {
        const Cell &cell = project.cell(name);
        known[cell.name] = &cell;
    }

    std::ifstream in(path);
    if (!in)
        throw Error("QcritTable", "missing " + path);
    std::string line;
    if (!std::getline(in, line) || line != table_header)
        throw Error("QcritTable", path + ":1: the header is not " + table_header);

    std::vector<QcritTableRow> rows;
    std::map<std::string, int> first_line;
    int number = 1;
    bool closed = false;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = path + ":" + std::to_string(number);
        if (closed)
            throw Error("QcritTable", where + ": line after the end line");
        const auto fields = split_csv(line);
        if (!fields.empty() && fields[0] == "end") {
            check_end(fields, rows.size(), where);
            closed = true;
            continue;
        }

        QcritTableRow row = parse_row(fields, known, where);
        row.line = number;
        const std::string key = row.cell + " " + row.pulse + " at " + fields[3] + " fF";
        const auto [first, added] = first_line.emplace(key, number);
        if (!added)
            throw Error("QcritTable", where + ": a second row of " + key + " (first at line " + std::to_string(first->second) + ")");
        rows.push_back(row);
    }
    if (!closed)
        throw Error("QcritTable", path + ": no end line");
    return rows;
}

std::string qcrit_table_text(const std::vector<QcritTableRow> &rows)
{
    std::string text = std::string(table_header) + "\n";
    char value[32];
    for (const auto &row : rows) {
        std::snprintf(value, sizeof value, "%.4f", row.qcrit);
        text += row.cell + "," + row.pin + "," + row.pulse + "," + spice_number(row.load * 1e3) + "," + value + "," + row.source + "," +
                (row.extrapolated ? "yes" : "no") + "\n";
    }
    return text + "end," + std::to_string(rows.size()) + "\n";
}

}  // namespace amtis
