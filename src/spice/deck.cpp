#include "spice/deck.h"

#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <set>

namespace amtis {

namespace {

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

std::string render(const std::string &template_text, const std::map<std::string, std::string> &values,
                   const std::string &name)
{
    std::string out;
    std::set<std::string> used;
    size_t position = 0;
    for (;;) {
        const size_t open = template_text.find("{{", position);
        if (open == std::string::npos) {
            out += template_text.substr(position);
            break;
        }
        const size_t close = template_text.find("}}", open);
        if (close == std::string::npos)
            throw Error("Deck", name + ": unclosed {{");
        const std::string key = template_text.substr(open + 2, close - open - 2);
        auto found = values.find(key);
        if (found == values.end())
            throw Error("Deck", name + ": no value for {{" + key + "}}");
        out += template_text.substr(position, open - position) + found->second;
        used.insert(key);
        position = close + 2;
    }
    for (const auto &[key, value] : values)
        if (!used.count(key))
            throw Error("Deck", name + " has no place for " + key);
    return out;
}

std::string input_node(const std::string &pin) { return "in_" + lower(pin); }
std::string capacitance_input_node(const std::string &pin) { return "cin_" + lower(pin); }
std::string output_node(int instance, const std::string &pin) { return "o" + std::to_string(instance) + "_" + lower(pin); }
std::string capacitance_output_node(const std::string &pin) { return "co_" + lower(pin); }
std::string input_source(const std::string &pin) { return "vin_" + lower(pin); }
std::string held_pulse(double level)
{
    return spice_number(level) + " " + spice_number(level) + " 0 1e-12 1e-12 1 2";
}

std::string spice_name(std::string name) { return lower(std::move(name)); }

std::string supply_source(const std::string &supply) { return "v_" + lower(supply); }

std::vector<std::string> vdd_sources(const Cell &cell)
{
    std::vector<std::string> sources;
    for (const auto &supply : cell.supplies)
        if (supply.at_vdd)
            sources.push_back(supply_source(supply.name));
    return sources;
}

std::string capacitance_source(const std::string &pin) { return "vcin_" + lower(pin); }
std::string load_name(int instance, const std::string &pin) { return "cl" + std::to_string(instance) + "_" + lower(pin); }
std::string capacitance_load_name(const std::string &pin) { return "clc_" + lower(pin); }

std::string instance_line(const Cell &cell, const std::string &name, const std::function<std::string(const Pin &)> &pin_node)
{
    std::string line = name;
    for (const auto &port : cell.ports) {
        const Pin *pin = cell.pin(port);
        line += " " + (pin ? pin_node(*pin) : cell.supply(port) ? lower(port) : "nc_" + lower(port));
    }
    return line + " " + cell.name + "\n";
}

Bench make_bench(const Project &project, const Cell &cell, const std::string &process, double vdd, int instances)
{
    std::string supplies;
    for (const auto &supply : cell.supplies)
        supplies += supply_source(supply.name) + " " + lower(supply.name) + " 0 dc " + (supply.at_vdd ? "{vsup}" : "0") + "\n";

    std::string inputs;
    std::string capacitance;
    for (const auto &pin : cell.inputs()) {
        inputs += input_source(pin) + " " + input_node(pin) + " 0 pulse(" + held_pulse(0) + ")\n";
        capacitance += capacitance_source(pin) + " " + capacitance_input_node(pin) + " 0 pulse(" + held_pulse(0) + ")\n";
    }


    std::string rows;
    for (int k = 0; k < instances; ++k) {
        rows += instance_line(cell, "x" + std::to_string(k), [&](const Pin &pin) {
            return pin.direction == "input" ? input_node(pin.name) : output_node(k, pin.name);
        });
        for (const auto &output : cell.outputs())
            rows += load_name(k, output) + " " + output_node(k, output) + " 0 1f\n";
    }
    capacitance += instance_line(cell, "xcap", [&](const Pin &pin) {
        return pin.direction == "input" ? capacitance_input_node(pin.name) : capacitance_output_node(pin.name);
    });
    for (const auto &output : cell.outputs())
        capacitance += capacitance_load_name(output) + " " + capacitance_output_node(output) + " 0 1f\n";

    Bench bench;
    bench.process = process;
    const std::string netlist = cell.netlist.empty() ? project.kit.netlist() : project.path(cell.netlist);
    const std::string template_path = project.path("decks/bench.cir");
    bench.text = render(read_text(template_path),
                        {{"cell", cell.name},
                         {"process", process},
                         {"models", project.kit.models()},
                         {"netlist", netlist},
                         {"vdd", number(vdd)},
                         {"supplies", supplies},
                         {"inputs", inputs},
                         {"instances", rows},
                         {"capacitance", capacitance}},
                        template_path);
    bench.title = bench.text.substr(0, bench.text.find('\n'));
    return bench;
}

}  // namespace amtis
