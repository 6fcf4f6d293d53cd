#include "liberty/writer.h"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <set>

namespace amtis {

namespace {

const int time_digits = 7;
const int capacitance_digits = 7;
const int area_digits = 4;
const int header_digits = 4;

[[noreturn]] void fail(const std::string &message) {
    throw Error("Liberty", message);
}

// to_chars rather than printf, so the locale cannot change the bytes
std::string fixed(double value, int digits, const std::string &what) {
    if (!std::isfinite(value))
        fail(what + " is not a finite number");
    char buffer[64];
    const auto [end, status] = std::to_chars(buffer, buffer + sizeof buffer, value, std::chars_format::fixed, digits);
    if (status != std::errc())
        fail(what + " cannot be printed: " + std::to_string(value));
    std::string text(buffer, end);

    // tiny negatives round to "-0.000"; print them as zero
    if (text.front() == '-' && text.find_first_not_of("-0.") == std::string::npos)
        text.erase(0, 1);
    return text;
}

std::string quoted(const std::string &text, const std::string &what) {
    if (text.find_first_of("\"\n\\") != std::string::npos)
        fail(what + " cannot be quoted: " + text);
    return "\"" + text + "\"";
}

bool is_number(const std::string &text) {
    if (text.empty())
        return false;
    const char *begin = text.data();
    const char *end = begin + text.size();
    if (*begin == '+')
        ++begin;
    double value = 0;
    const auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && std::isfinite(value);
}

double parse_number(const std::string &text) {
    const char *begin = text.data() + (!text.empty() && text[0] == '+' ? 1 : 0);
    double value = 0;
    std::from_chars(begin, text.data() + text.size(), value);
    return value;
}

// every number of the library header in one format; a value that the format would round is refused
std::string header_number(double value, const std::string &what) {
    const std::string printed = fixed(value, header_digits, what);
    if (std::fabs(parse_number(printed) - value) > 1e-9 * std::max(1.0, std::fabs(value)))
        fail(what + " " + std::to_string(value) + " has more digits than the header format keeps");
    return printed;
}

std::string header_value(const std::string &text, const std::string &what) {
    return is_number(text) ? header_number(parse_number(text), what) : text;
}

std::string attribute_value(const std::string &value, const std::string &what) {
    if (value == "true" || value == "false" || is_number(value))
        return value;
    if (value.size() >= 2 && value.front() == '"' && value.back() == '"')
        return value;
    return quoted(value, what);
}

bool is_voltage_range(const std::string &name) { return name == "input_voltage_range" || name == "output_voltage_range"; }

// a level shifter's range as the description gives it, "LOW, HIGH" in volts, written as a complex attribute
std::string voltage_range(const std::string &value, const std::string &what) {
    const auto comma = value.find(',');
    double ends[2] = {0, 0};
    bool read = comma != std::string::npos && value.find(',', comma + 1) == std::string::npos;
    for (int k = 0; read && k < 2; ++k) {
        const std::string part = k == 0 ? value.substr(0, comma) : value.substr(comma + 1);
        const auto first = part.find_first_not_of(' '), last = part.find_last_not_of(' ');
        read = first != std::string::npos && is_number(part.substr(first, last - first + 1));
        if (read)
            ends[k] = std::stod(part.substr(first, last - first + 1));
    }
    if (!read || !(ends[0] > 0) || !(ends[1] > ends[0]))
        fail(what + " is '" + value + "', not two rising voltages 'LOW, HIGH'");
    return "(" + fixed(ends[0], 4, what) + ", " + fixed(ends[1], 4, what) + ")";
}

std::string number_list(const std::vector<double> &values, int digits, const std::string &what) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) {
        if (i > 0)
            text += ", ";
        text += fixed(values[i], digits, what);
    }
    return text;
}

class Text {
public:
    void line(int level, const std::string &content) {
        out_.append(static_cast<std::size_t>(level) * 4, ' ');
        out_ += content;
        out_ += '\n';
    }

    void attribute(int level, const std::string &name, const std::string &value) {
        line(level, name + " : " + value + ";");
    }

    const std::string &str() const { return out_; }

private:
    std::string out_;
};

const Pin *find_pin(const Cell &cell, const std::string &name) {
    for (const auto &pin : cell.pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

std::string template_name(const CellResult &result) {
    return "amtis_" + result.cell.name;
}

void write_header(Text &out, const std::string &library_name, const KitHeader &header, const Corner &corner,
                  const std::vector<Supply> &voltage_map, const std::string &comment) {
    out.line(0, "library (" + quoted(library_name, "library name") + ") {");

    if (!comment.empty()) {
        if (comment.find("*/") != std::string::npos)
            fail("comment contains '*/'");
        std::string folded = comment;
        for (auto &c : folded)
            if (c == '\n' || c == '\r')
                c = ' ';
        out.line(1, "/* " + folded + " */");
    }

    out.line(1, "technology (\"cmos\");");
    out.attribute(1, "delay_model", "\"table_lookup\"");

    for (const auto &[name, value] : header.attributes)
        if (name != "nom_process")
            out.attribute(1, name, header_value(value, name));
    const std::string &unit = header.capacitive_load_unit;
    const std::size_t comma = unit.find(',');
    if (comma == std::string::npos)
        fail("capacitive_load_unit is not a number and a unit: " + unit);
    out.line(1, "capacitive_load_unit (" + header_value(unit.substr(0, comma), "capacitive_load_unit") +
                    unit.substr(comma) + ");");
    out.attribute(1, "nom_voltage", header_number(corner.vdd, "corner voltage"));
    out.attribute(1, "nom_temperature", header_number(corner.temp, "corner temperature"));
    out.attribute(1, "nom_process", header_value(header.value("nom_process"), "nom_process"));

    const std::string corner_name = quoted(corner.name, "corner name");
    out.line(1, "operating_conditions (" + corner_name + ") {");
    out.attribute(2, "voltage", header_number(corner.vdd, "corner voltage"));
    out.attribute(2, "temperature", header_number(corner.temp, "corner temperature"));
    for (const auto &[name, value] : header.operating_conditions)
        out.attribute(2, name, header_value(value, "operating condition " + name));
    out.line(1, "}");
    out.attribute(1, "default_operating_conditions", corner_name);

    for (const auto &supply : voltage_map) {
        const double volts = supply.at_vdd ? corner.vdd : 0.0;
        out.line(1, "voltage_map (" + quoted(supply.name, "supply name") + ", " +
                        header_number(volts, "voltage of " + supply.name) + ");");
    }
}

void write_template(Text &out, const CellResult &result) {
    const std::string what = "cell " + result.cell.name;
    if (result.slews.empty() || result.loads.empty())
        fail(what + " has no slew or load index");

    out.line(1, "lu_table_template (" + quoted(template_name(result), what) + ") {");
    out.attribute(2, "variable_1", "\"input_net_transition\"");
    out.attribute(2, "variable_2", "\"total_output_net_capacitance\"");
    out.line(2, "index_1 (\"" + number_list(result.slews, time_digits, what + " slew index") + "\");");
    out.line(2, "index_2 (\"" + number_list(result.loads, capacitance_digits, what + " load index") + "\");");
    out.line(1, "}");
}

void write_table(Text &out, int level, const std::string &kind, const Table &table, const CellResult &result,
                 const std::string &what) {
    const std::string where = what + " " + kind;
    const std::size_t rows = result.slews.size();
    const std::size_t columns = result.loads.size();

    if (table.values.size() != rows)
        fail(where + " has " + std::to_string(table.values.size()) + " rows, expected " + std::to_string(rows));
    for (const auto &row : table.values)
        if (row.size() != columns)
            fail(where + " has a row of " + std::to_string(row.size()) + " values, expected " +
                 std::to_string(columns));
    if (!table.slews.empty() && table.slews.size() != rows)
        fail(where + " has " + std::to_string(table.slews.size()) + " slews, expected " + std::to_string(rows));
    if (!table.loads.empty() && table.loads.size() != columns)
        fail(where + " has " + std::to_string(table.loads.size()) + " loads, expected " + std::to_string(columns));

    const auto &slews = table.slews.empty() ? result.slews : table.slews;
    const auto &loads = table.loads.empty() ? result.loads : table.loads;

    out.line(level, kind + " (" + quoted(template_name(result), what) + ") {");
    out.line(level + 1, "index_1 (\"" + number_list(slews, time_digits, where + " slew index") + "\");");
    out.line(level + 1, "index_2 (\"" + number_list(loads, capacitance_digits, where + " load index") + "\");");
    for (std::size_t i = 0; i < rows; ++i) {
        const std::string row = "\"" + number_list(table.values[i], time_digits, where + " value") + "\"";
        const bool first = i == 0;
        const bool last = i + 1 == rows;
        out.line(first ? level + 1 : level + 2, (first ? "values (" : "") + row + (last ? ");" : ", \\"));
    }
    out.line(level, "}");
}

void write_pin_common(Text &out, const Pin &pin, const std::string &what) {
    if (!pin.related_power.empty())
        out.attribute(3, "related_power_pin", quoted(pin.related_power, what + " related power"));
    if (!pin.related_ground.empty())
        out.attribute(3, "related_ground_pin", quoted(pin.related_ground, what + " related ground"));
    for (const auto &[name, value] : pin.attributes)
        out.attribute(3, name, attribute_value(value, what + " attribute " + name));
}

// off whenever a supply of the output or of an input that drives it is off, or its ground is up
std::string power_down_function(const CellResult &result, const Pin &output, const std::string &what) {
    std::set<std::string> powers{output.related_power};
    for (const auto &tables : result.arcs)
        if (tables.arc.to == output.name)
            if (const Pin *from = find_pin(result.cell, tables.arc.from); from && from->direction == "input")
                powers.insert(from->related_power);
    if (powers.count("") || output.related_ground.empty())
        fail(what + " has no related power or ground pin for its power_down_function");

    std::string text = "(";
    for (const auto &power : powers)
        text += "!" + power + "+";
    return text + output.related_ground + ")";
}

void check_arcs(const CellResult &result) {
    const Cell &cell = result.cell;
    for (const auto &tables : result.arcs) {
        const Arc &arc = tables.arc;
        const std::string what = "cell " + cell.name + " arc " + arc.from + " -> " + arc.to;
        const Pin *from = find_pin(cell, arc.from);
        const Pin *to = find_pin(cell, arc.to);
        if (!from || from->direction != "input")
            fail(what + ": " + arc.from + " is not an input pin of the cell");
        if (!to || to->direction != "output")
            fail(what + ": " + arc.to + " is not an output pin of the cell");
        if (arc.sense != "positive_unate" && arc.sense != "negative_unate")
            fail(what + ": timing sense '" + arc.sense + "' is neither positive_unate nor negative_unate");
    }
}

void write_cell(Text &out, const CellResult &result) {
    const Cell &cell = result.cell;
    const std::string what = "cell " + cell.name;

    for (const auto &pin : cell.pins)
        if (pin.direction != "input" && pin.direction != "output")
            fail(what + " pin " + pin.name + " has direction '" + pin.direction + "'");
    check_arcs(result);

    out.line(1, "cell (" + quoted(cell.name, what) + ") {");
    out.attribute(2, "area", fixed(cell.area, area_digits, what + " area"));
    for (const auto &[name, value] : cell.attributes)
        if (is_voltage_range(name))
            out.line(2, name + " " + voltage_range(value, what + " " + name) + ";");
        else
            out.attribute(2, name, attribute_value(value, what + " attribute " + name));

    for (const auto &supply : cell.supplies) {
        const std::string where = what + " supply " + supply.name;
        out.line(2, "pg_pin (" + quoted(supply.name, where) + ") {");
        out.attribute(3, "pg_type", quoted(supply.pg_type, where + " pg_type"));
        out.attribute(3, "voltage_name", quoted(supply.name, where));
        if (!supply.related_bias.empty())
            out.attribute(3, "related_bias_pin", quoted(supply.related_bias, where + " bias"));
        out.line(2, "}");
    }

    // inputs
    for (const auto &pin : cell.pins) {
        if (pin.direction != "input")
            continue;
        const std::string where = what + " pin " + pin.name;
        const auto found = result.capacitance.find(pin.name);
        if (found == result.capacitance.end())
            fail(where + " has no measured capacitance");
        const PinCapacitance &cap = found->second;

        out.line(2, "pin (" + quoted(pin.name, where) + ") {");
        out.attribute(3, "direction", "\"input\"");
        out.attribute(3, "capacitance", fixed((cap.rise + cap.fall) / 2, capacitance_digits, where + " capacitance"));
        out.attribute(3, "rise_capacitance", fixed(cap.rise, capacitance_digits, where + " rise capacitance"));
        out.attribute(3, "fall_capacitance", fixed(cap.fall, capacitance_digits, where + " fall capacitance"));
        write_pin_common(out, pin, where);
        out.line(2, "}");
    }

    // outputs and their arcs
    for (const auto &pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        const std::string where = what + " pin " + pin.name;
        const auto found = result.max_capacitance.find(pin.name);
        if (found == result.max_capacitance.end())
            fail(where + " has no max_capacitance");

        out.line(2, "pin (" + quoted(pin.name, where) + ") {");
        out.attribute(3, "direction", "\"output\"");
        if (!pin.function.empty())
            out.attribute(3, "function", quoted(pin.function, where + " function"));
        out.attribute(3, "power_down_function", quoted(power_down_function(result, pin, where), where));
        out.attribute(3, "max_capacitance", fixed(found->second, capacitance_digits, where + " max_capacitance"));
        write_pin_common(out, pin, where);

        for (const auto &tables : result.arcs) {
            const Arc &arc = tables.arc;
            if (arc.to != pin.name)
                continue;
            const std::string arc_what = what + " arc " + arc.from + " -> " + arc.to;
            out.line(3, "timing () {");
            out.attribute(4, "related_pin", quoted(arc.from, arc_what));
            out.attribute(4, "timing_sense", quoted(arc.sense, arc_what));
            out.attribute(4, "timing_type", "\"combinational\"");
            write_table(out, 4, "cell_rise", tables.cell_rise, result, arc_what);
            write_table(out, 4, "rise_transition", tables.rise_transition, result, arc_what);
            write_table(out, 4, "cell_fall", tables.cell_fall, result, arc_what);
            write_table(out, 4, "fall_transition", tables.fall_transition, result, arc_what);
            out.line(3, "}");
        }
        out.line(2, "}");
    }

    out.line(1, "}");
}

}  // namespace

std::string write_liberty(const std::string &library_name, const KitHeader &header, const Corner &corner,
                          const std::vector<Supply> &voltage_map, const std::vector<CellResult> &cells,
                          const std::string &comment) {
    // a header with other units would mislabel every table
    if (header.time_unit_seconds() != 1e-9 || header.capacitance_unit_farads() != 1e-12)
        fail("header units are not 1ns and 1pf: " + header.value("time_unit") + ", " + header.capacitive_load_unit);

    std::set<std::string> names;
    for (const auto &result : cells) {
        if (!names.insert(result.cell.name).second)
            fail("cell " + result.cell.name + " appears twice");
        if (!result.corner.name.empty() && result.corner.name != corner.name)
            fail("cell " + result.cell.name + " was measured at corner " + result.corner.name + ", not " +
                 corner.name);
    }

    Text out;
    write_header(out, library_name, header, corner, voltage_map, comment);
    for (const auto &result : cells)
        write_template(out, result);
    for (const auto &result : cells)
        write_cell(out, result);
    out.line(0, "}");
    return out.str();
}

}  // namespace amtis
