#pragma once

#include "common/config.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

// a kind of wire: an RC ladder of equal sections, each with its share of the resistance in series and
// of the capacitance to ground at its far node
struct WireKind {
    std::string name;
    std::string layer;          // what the values stand for, as the description gives it
    double length_um = 0;
    int segments = 0;
    double ohm_per_um = 0;
    double ff_per_um = 0;

    double resistance() const { return ohm_per_um * length_um; }    // ohm, whole wire
    double capacitance() const { return ff_per_um * length_um; }    // fF, whole wire
};

// one cell of a chain, entered on an input and left on the output of that input's arc, with the arc's
// side inputs held at their levels; its output drives the wire named
struct Stage {
    std::string cell;
    Arc arc;
    std::string wire;
};

struct Chain {
    std::string name;
    double input_transition = 0;    // ns, in the library's slew units
    double load = 0;                // pF, at the far end of the last wire
    std::vector<Stage> stages;

    // the edge at the chain's end for an input edge "rise" or "fall", through every stage's sense
    std::string end_edge(const std::string &input_edge) const;
};

struct PathsDescription {
    std::map<std::string, WireKind> wires;
    std::vector<Chain> chains;
};

// the bench's description: its wire kinds and chains; a cell, arc or wire it does not know, a value
// that is missing, not a number or not positive, and an unknown key are Error("PathsDescription")
PathsDescription read_paths(const Project &project, const std::string &path);

// names shared by the netlist, the SPEF file and the deck
std::string chain_input();                                  // port of the chain's input
std::string chain_output();                                 // port at the far end of the last wire
std::string stage_instance(std::size_t stage);              // u0, u1, ...
// the net driven by a stage: n1, n2, ... and the output port for the last stage
std::string stage_net(const Chain &chain, std::size_t stage);

// gate-level Verilog of the chain as module named top; side inputs are constants
std::string chain_verilog(const Project &project, const Chain &chain, const std::string &top);

// SPEF of every net of the chain; the input port's net has no wire, since the source drives the
// first pin directly, and the ladders follow the wire kinds
std::string chain_spef(const PathsDescription &paths, const Chain &chain, const std::string &top);

// an element of a SPEF net: a resistor between two nodes or a capacitor from a node to ground
struct SpefElement {
    char kind = 'R';            // R or C
    std::string from;           // SPEF node names (u1:A, n1:2, y)
    std::string to;             // empty for a capacitor to ground
    double value = 0;           // ohm or F
};

// every resistor and ground capacitor of a SPEF file, in the file's units converted to ohm and F;
// a coupling capacitor, a garbled or unknown line, a missing unit or a file that is not SPEF is
// Error("Spef")
std::vector<SpefElement> read_spef(const std::string &text, const std::string &name);

// the SPICE node of a SPEF node: an instance pin u1:A as u1_a, an internal node n1:2 as n1_2, a port as itself
std::string spice_node(const std::string &spef_node);

}  // namespace amtis
