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

    const Cell &cell(const std::string &name) const;
    const Corner &corner(const std::string &name) const;
    std::string path(const std::string &relative) const;
};

// cells/lpflow.toml, the locked limits it names, the kit's netlist and LEF
Project load_project(const std::string &root, const std::string &description = "cells/lpflow.toml");

Kit find_kit(const std::string &name, const std::string &cell_library);
std::vector<std::string> read_ports(const std::string &netlist, const std::string &cell);
double read_area(const std::string &lef, const std::string &cell);
std::vector<Corner> read_corners(const std::string &limits);

}  // namespace amtis
