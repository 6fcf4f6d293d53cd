#pragma once

#include "common/model.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

struct Kit {
    std::string name;           // sky130A
    std::string root;           // $PDK_ROOT/sky130A
    std::string cell_library;   // sky130_fd_sc_hd

    std::string models() const;        // libs.tech/combined/sky130.lib.spice
    std::string netlist() const;       // the cell library's SPICE netlist
    std::string lef() const;
    std::string liberty(const std::string &file) const;
};

// training grid, validation points and voltage domain of one process corner
struct Process {
    std::string name;
    std::vector<double> training_vdd;
    std::vector<double> training_temp;
    std::vector<Corner> validation;     // drawn by the Halton rule from validation_from
    int validation_from = 1, validation_edge_from = 7;
    std::vector<Corner> regression;     // spent points where a miss was measured, reported apart
    double vdd_low = 0, vdd_high = 0;

    std::vector<Corner> training() const;
    // every point that validation simulates: the drawn points, then the regression points
    std::vector<Corner> validated() const;
};

struct Project {
    std::string root;
    std::string library_name;
    Kit kit;
    std::string limits;
    std::vector<std::string> direct_corners;
    std::map<std::string, std::string> kit_liberty;     // by process
    std::vector<Supply> supplies;                       // library voltage map
    std::vector<Cell> cells;
    std::vector<Corner> corners;                        // locked specification corners
    std::map<std::string, Process> processes;
    double temp_low = -40, temp_high = 150;             // C, every prediction lies in between
    double extrapolated_above = 125;

    const Cell &cell(const std::string &name) const;
    const Corner &corner(const std::string &name) const;
    const Process &process(const std::string &name) const;
    std::string path(const std::string &relative) const;
};

// name of a training or validation point, in the corners' own form (tt_n45C_1v35)
std::string point_name(const std::string &process, double vdd, double temp);

// a prediction at the corner is refused outside the process's voltage domain or the temperature range;
// true where the corner lies above extrapolated_above
bool predicted_corner_extrapolated(const Project &project, const Corner &corner);

// cells/lpflow.toml, the locked limits it names, the kit's netlist and LEF
Project load_project(const std::string &root, const std::string &description = "cells/lpflow.toml");

Kit find_kit(const std::string &name, const std::string &cell_library);
std::vector<std::string> read_ports(const std::string &netlist, const std::string &cell);
double read_area(const std::string &lef, const std::string &cell);
std::vector<Corner> read_corners(const std::string &limits);

}  // namespace amtis
