#pragma once

#include "common/config.h"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace amtis {

// fills every {{key}}; a key without a value, or a value nobody asked for, is an error
std::string render(const std::string &template_text, const std::map<std::string, std::string> &values,
                   const std::string &name);

struct Bench {
    std::string process;
    std::string title;          // first line, which setcirc lists
    std::string text;
};

// the values of the pulse of a source held at level for the whole run, as the deck and the alter of
// a pulse vector both take them; its corners all lie a second or more away, because every corner of
// a source is a breakpoint at which ngspice cuts the step (with a 2 ns period a flat 31 ns run of
// inputiso1p_1 took 749 time points, against 329 with these)
std::string held_pulse(double level);

// a name in lower case, as ngspice keeps it
std::string spice_name(std::string name);

// node names shared by the bench and the measurements
std::string input_node(const std::string &pin);
std::string capacitance_input_node(const std::string &pin);
std::string output_node(int instance, const std::string &pin);
std::string capacitance_output_node(const std::string &pin);
std::string input_source(const std::string &pin);
std::string supply_source(const std::string &supply);
// sources of a bench whose DC value is VDD
std::vector<std::string> vdd_sources(const Cell &cell);
std::string capacitance_source(const std::string &pin);
std::string load_name(int instance, const std::string &pin);
std::string capacitance_load_name(const std::string &pin);

// an instance of the cell in port order: pins on the nodes pin_node gives, supplies on their own
// nodes and any other port on a node of its own
std::string instance_line(const Cell &cell, const std::string &name, const std::function<std::string(const Pin &)> &pin_node);

Bench make_bench(const Project &project, const Cell &cell, const std::string &process, double vdd, int instances);

}  // namespace amtis
