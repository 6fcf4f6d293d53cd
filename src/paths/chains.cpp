#include "paths/chains.h"

#include "spice/deck.h"
#include "spice/ngspice.h"

#include <toml++/toml.hpp>

#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>

namespace amtis {

namespace {

[[noreturn]] void refuse(const std::string &path, const std::string &message)
{
    throw Error("PathsDescription", path + ": " + message);
}

void known_keys(const toml::table &table, const std::set<std::string> &keys, const std::string &path, const std::string &where)
{
    for (const auto &[key, value] : table)
        if (!keys.count(std::string(key.str())))
            refuse(path, where + " has an unknown key " + std::string(key.str()));
}

std::string need_string(const toml::table &table, const char *key, const std::string &path, const std::string &where)
{
    const auto value = table[key].value<std::string>();
    if (!value || value->empty())
        refuse(path, where + " has no " + key);
    return *value;
}

double need_positive(const toml::table &table, const char *key, const std::string &path, const std::string &where)
{
    const toml::node *node = table.get(key);
    if (!node)
        refuse(path, where + " has no " + key);
    const auto value = node->value<double>();
    if (!value || !std::isfinite(*value) || !(*value > 0))
        refuse(path, where + " " + key + " is not a positive number");
    return *value;
}

WireKind read_wire(const std::string &name, const toml::table &table, const std::string &path)
{
    const std::string where = "wire " + name;
    known_keys(table, {"layer", "length_um", "segments", "ohm_per_um", "ff_per_um"}, path, where);
    WireKind wire;
    wire.name = name;
    wire.layer = need_string(table, "layer", path, where);
    wire.length_um = need_positive(table, "length_um", path, where);
    const auto segments = table["segments"].value<int64_t>();
    if (!segments || *segments < 1 || *segments > 100)
        refuse(path, where + " segments is not a whole number from 1 to 100");
    wire.segments = static_cast<int>(*segments);
    wire.ohm_per_um = need_positive(table, "ohm_per_um", path, where);
    wire.ff_per_um = need_positive(table, "ff_per_um", path, where);
    return wire;
}

Stage read_stage(const Project &project, const PathsDescription &paths, const toml::table &table, const std::string &path,
                 const std::string &where)
{
    known_keys(table, {"cell", "from", "wire"}, path, where);
    Stage stage;
    const std::string name = need_string(table, "cell", path, where);
    const Cell *cell = nullptr;
    for (const auto &candidate : project.cells)
        if (candidate.name == name)
            cell = &candidate;
    if (!cell)
        refuse(path, where + " names " + name + ", which the cell description does not hold");
    stage.cell = cell->name;
    const std::string from = need_string(table, "from", path, where);
    bool found = false;
    for (const auto &arc : cell->timing_arcs())
        if (arc.from == from) {
            stage.arc = arc;
            found = true;
        }
    if (!found)
        refuse(path, where + ": " + name + " has no arc from " + from);
    stage.wire = need_string(table, "wire", path, where);
    if (!paths.wires.count(stage.wire))
        refuse(path, where + " names wire " + stage.wire + ", which the description does not hold");
    return stage;
}

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// a net's driver pin, its load pin (or the output port) and its ladder
std::string net_text(const WireKind &wire, const std::string &net, const std::string &driver, const std::string &load,
                     bool load_is_port)
{
    std::ostringstream out;
    out << "*D_NET " << net << " " << number(wire.capacitance()) << "\n*CONN\n";
    out << "*I " << driver << " O\n";
    out << (load_is_port ? "*P " + load + " O\n" : "*I " + load + " I\n");
    std::vector<std::string> nodes{driver};
    for (int k = 1; k < wire.segments; ++k)
        nodes.push_back(net + ":" + std::to_string(k));
    nodes.push_back(load);
    const double c = wire.capacitance() / wire.segments, r = wire.resistance() / wire.segments;
    out << "*CAP\n";
    for (int k = 1; k <= wire.segments; ++k)
        out << k << " " << nodes[k] << " " << number(c) << "\n";
    out << "*RES\n";
    for (int k = 1; k <= wire.segments; ++k)
        out << k << " " << nodes[k - 1] << " " << nodes[k] << " " << number(r) << "\n";
    out << "*END\n\n";
    return out.str();
}

double read_number(const std::string &text, const std::string &name, int line)
{
    char *end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("Spef", name + " line " + std::to_string(line) + ": '" + text + "' is not a number");
    return value;
}

double unit_scale(const std::vector<std::string> &words, const std::map<std::string, double> &units, const std::string &name,
                  int line)
{
    if (words.size() != 3)
        throw Error("Spef", name + " line " + std::to_string(line) + ": " + words[0] + " needs a value and a unit");
    const auto found = units.find(words[2]);
    if (found == units.end())
        throw Error("Spef", name + " line " + std::to_string(line) + ": unknown unit " + words[2]);
    return read_number(words[1], name, line) * found->second;
}

}  // namespace

std::string Chain::end_edge(const std::string &input_edge) const
{
    if (input_edge != "rise" && input_edge != "fall")
        throw Error("Paths", "edge " + input_edge + " is neither rise nor fall");
    bool rising = input_edge == "rise";
    for (const auto &stage : stages)
        if (stage.arc.sense == "negative_unate")
            rising = !rising;
        else if (stage.arc.sense != "positive_unate")
            throw Error("Paths", name + ": " + stage.cell + " " + stage.arc.from + " to " + stage.arc.to + " is " + stage.arc.sense +
                                     ", and a chain takes only unate arcs");
    return rising ? "rise" : "fall";
}

PathsDescription read_paths(const Project &project, const std::string &path)
{
    toml::table table;
    try {
        table = toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        refuse(path, std::string(error.description()));
    }
    known_keys(table, {"wire", "chain"}, path, "the description");
    PathsDescription paths;
    const toml::table *wires = table["wire"].as_table();
    if (!wires || wires->empty())
        refuse(path, "no [wire.NAME] table");
    for (const auto &[name, node] : *wires) {
        const toml::table *entry = node.as_table();
        if (!entry)
            refuse(path, "wire " + std::string(name.str()) + " is not a table");
        paths.wires[std::string(name.str())] = read_wire(std::string(name.str()), *entry, path);
    }
    const toml::array *chains = table["chain"].as_array();
    if (!chains || chains->empty())
        refuse(path, "no [[chain]]");
    std::set<std::string> names;
    for (const auto &item : *chains) {
        const toml::table *entry = item.as_table();
        if (!entry)
            refuse(path, "a [[chain]] is not a table");
        known_keys(*entry, {"name", "input_transition", "load", "stages"}, path, "a chain");
        Chain chain;
        chain.name = need_string(*entry, "name", path, "a chain");
        if (!names.insert(chain.name).second)
            refuse(path, "chain " + chain.name + " is named twice");
        for (char c : chain.name)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                refuse(path, "chain " + chain.name + " has a name that is not letters, digits and _");
        const std::string where = "chain " + chain.name;
        chain.input_transition = need_positive(*entry, "input_transition", path, where);
        chain.load = need_positive(*entry, "load", path, where);
        const toml::array *stages = (*entry)["stages"].as_array();
        if (!stages || stages->empty())
            refuse(path, where + " has no stages");
        for (std::size_t k = 0; k < stages->size(); ++k) {
            const toml::table *stage = stages->get(k)->as_table();
            if (!stage)
                refuse(path, where + " stage " + std::to_string(k) + " is not a table");
            chain.stages.push_back(read_stage(project, paths, *stage, path, where + " stage " + std::to_string(k)));
        }
        chain.end_edge("rise");
        paths.chains.push_back(chain);
    }
    return paths;
}

std::string chain_input() { return "a"; }
std::string chain_output() { return "y"; }
std::string stage_instance(std::size_t stage) { return "u" + std::to_string(stage); }

std::string stage_net(const Chain &chain, std::size_t stage)
{
    return stage + 1 == chain.stages.size() ? chain_output() : "n" + std::to_string(stage + 1);
}

std::string chain_verilog(const Project &project, const Chain &chain, const std::string &top)
{
    std::ostringstream out;
    out << "// amtis path " << chain.name << ", written by amtis paths-bench\n";
    out << "module " << top << " (" << chain_input() << ", " << chain_output() << ");\n";
    out << "  input " << chain_input() << ";\n  output " << chain_output() << ";\n";
    for (std::size_t k = 0; k + 1 < chain.stages.size(); ++k)
        out << "  wire " << stage_net(chain, k) << ";\n";
    for (std::size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage &stage = chain.stages[k];
        const Cell &cell = project.cell(stage.cell);
        out << "  " << cell.name << " " << stage_instance(k) << " (";
        std::string pins;
        for (const auto &input : cell.inputs()) {
            std::string net;
            if (input == stage.arc.from)
                net = k == 0 ? chain_input() : stage_net(chain, k - 1);
            else if (stage.arc.side.count(input))
                net = stage.arc.side.at(input) ? "1'b1" : "1'b0";
            else
                throw Error("Paths", chain.name + ": " + cell.name + " input " + input + " is neither the arc's nor a side input");
            pins += (pins.empty() ? "." : ", .") + input + "(" + net + ")";
        }
        pins += ", ." + stage.arc.to + "(" + stage_net(chain, k) + ")";
        out << pins << ");\n";
    }
    out << "endmodule\n";
    return out.str();
}

std::string chain_spef(const PathsDescription &paths, const Chain &chain, const std::string &top)
{
    std::ostringstream out;
    out << "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"" << top << "\"\n*DATE \"none\"\n*VENDOR \"amtis\"\n"
        << "*PROGRAM \"amtis paths-bench\"\n*VERSION \"1\"\n*DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n"
        << "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n";
    out << "*PORTS\n" << chain_input() << " I\n" << chain_output() << " O\n\n";
    for (std::size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage &stage = chain.stages[k];
        const std::string driver = stage_instance(k) + ":" + stage.arc.to;
        const bool last = k + 1 == chain.stages.size();
        const std::string load = last ? chain_output() : stage_instance(k + 1) + ":" + chain.stages[k + 1].arc.from;
        out << net_text(paths.wires.at(stage.wire), stage_net(chain, k), driver, load, last);
    }
    return out.str();
}

std::vector<SpefElement> read_spef(const std::string &text, const std::string &name)
{
    const std::map<std::string, double> c_units{{"PF", 1e-12}, {"FF", 1e-15}};
    const std::map<std::string, double> r_units{{"OHM", 1}, {"KOHM", 1e3}};
    double c_scale = 0, r_scale = 0;
    bool spef = false;
    std::string section, net;
    std::vector<SpefElement> elements;
    std::istringstream in(text);
    std::string raw;
    int line = 0;
    while (std::getline(in, raw)) {
        ++line;
        std::istringstream words_in(raw);
        std::vector<std::string> words;
        for (std::string word; words_in >> word;)
            words.push_back(word);
        if (words.empty() || words[0].rfind("//", 0) == 0)
            continue;
        const std::string &key = words[0];
        auto garbled = [&](const std::string &why) {
            throw Error("Spef", name + " line " + std::to_string(line) + ": " + why + ": '" + raw + "'");
        };
        if (key == "*SPEF") {
            spef = true;
        } else if (key == "*C_UNIT") {
            c_scale = unit_scale(words, c_units, name, line);
        } else if (key == "*R_UNIT") {
            r_scale = unit_scale(words, r_units, name, line);
        } else if (key == "*D_NET") {
            if (words.size() != 3)
                garbled("*D_NET needs a net and its total capacitance");
            read_number(words[2], name, line);
            if (!net.empty())
                garbled("*D_NET " + words[1] + " before the *END of " + net);
            net = words[1];
            section = "";
        } else if (key == "*CONN" || key == "*CAP" || key == "*RES") {
            if (net.empty())
                garbled(key + " outside a *D_NET");
            section = key;
        } else if (key == "*END") {
            if (net.empty())
                garbled("*END outside a *D_NET");
            net.clear();
            section.clear();
        } else if (key == "*PORTS") {
            section = key;
        } else if (key[0] == '*' && section != "*CONN" && section != "*PORTS") {
            static const std::set<std::string> header{"*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
                                                      "*DIVIDER", "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*L_UNIT"};
            if (!header.count(key) || !net.empty())
                garbled("unknown keyword " + key);
        } else if (section == "*CONN") {
            if ((key != "*I" && key != "*P") || words.size() < 3)
                garbled("a connection is *I or *P, a name and a direction");
        } else if (section == "*PORTS") {
            if (words.size() != 2)
                garbled("a port is a name and a direction");
        } else if (section == "*CAP") {
            if (words.size() == 4)
                garbled("a coupling capacitor, which the deck does not take");
            if (words.size() != 3)
                garbled("a capacitor is an index, a node and a value");
            if (c_scale == 0)
                garbled("a capacitor before *C_UNIT");
            elements.push_back({'C', words[1], "", read_number(words[2], name, line) * c_scale});
        } else if (section == "*RES") {
            if (words.size() != 4)
                garbled("a resistor is an index, two nodes and a value");
            if (r_scale == 0)
                garbled("a resistor before *R_UNIT");
            const double value = read_number(words[3], name, line) * r_scale;
            if (!(value > 0))
                garbled("a resistor that is not positive");
            elements.push_back({'R', words[1], words[2], value});
        } else {
            garbled("a line outside any section");
        }
    }
    if (!spef)
        throw Error("Spef", name + " has no *SPEF line");
    if (!net.empty())
        throw Error("Spef", name + " ends inside *D_NET " + net);
    if (elements.empty())
        throw Error("Spef", name + " holds no resistor or capacitor");
    return elements;
}

std::string spice_node(const std::string &spef_node)
{
    std::string node = lower(spef_node);
    for (auto &c : node)
        if (c == ':' || c == '/')
            c = '_';
    return node;
}

}  // namespace amtis
