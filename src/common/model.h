#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace amtis {

// every failure the flow reports carries a short name, printed first
class Error : public std::runtime_error {
public:
    Error(std::string name, const std::string &message)
        : std::runtime_error(name + ": " + message), name_(std::move(name)) {}
    const std::string &name() const { return name_; }

private:
    std::string name_;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
};

struct Supply {
    std::string name;
    std::string pg_type;        // primary_power, backup_power, primary_ground, nwell, pwell
    std::string related_bias;   // empty for a bias pin
    bool at_vdd = true;         // driven at the corner's VDD, else at 0 V
};

struct Pin {
    std::string name;
    std::string direction;      // input, output
    std::string function;       // Liberty syntax, outputs only
    std::string related_power;
    std::string related_ground;
    std::vector<std::pair<std::string, std::string>> attributes;   // written as they stand
};

struct Arc {
    std::string from;
    std::string to;
    std::string sense;          // positive_unate, negative_unate
    std::string type = "combinational";
    std::map<std::string, int> side;   // level of every other input
};

// an index of slews (ns) and loads (pF)
struct IndexGrid {
    std::vector<double> slews;
    std::vector<double> loads;
};

struct Cell {
    std::string name;
    std::vector<std::string> ports;    // subcircuit order
    std::string netlist;               // subcircuit file, the kit's own when empty
    double area = 0;
    std::vector<Supply> supplies;
    std::vector<Pin> pins;
    std::vector<Arc> arcs;
    std::vector<std::pair<std::string, std::string>> attributes;
    std::string latch_enable;          // latch cells only
    std::string latch_data;
    std::string strike_node;           // empty for a cell without Qcrit
    std::map<std::string, int> strike_state;
    // the inversion entry, added to the index of every process; zero where none is named
    double inversion_slew = 0;         // ns
    double inversion_load = 0;         // pF
    std::map<std::string, IndexGrid> start_grids;   // by process, where the description names one

    const Pin *pin(const std::string &pin_name) const;
    const Supply *supply(const std::string &supply_name) const;
    std::vector<std::string> inputs() const;
    std::vector<std::string> outputs() const;
    // the combinational arcs, in the order of the description
    std::vector<Arc> timing_arcs() const;
};

// one table of an arc, values[slew][load], in ns
struct Table {
    std::vector<double> slews;  // ns
    std::vector<double> loads;  // pF
    std::vector<std::vector<double>> values;
};

struct ArcTables {
    Arc arc;
    Table cell_rise;
    Table cell_fall;
    Table rise_transition;
    Table fall_transition;

    std::array<Table *, 4> all() { return {&cell_rise, &cell_fall, &rise_transition, &fall_transition}; }
};

struct PinCapacitance {
    double rise = 0;            // pF
    double fall = 0;
};

// everything measured for one cell at one corner
struct CellResult {
    Cell cell;
    Corner corner;
    std::vector<double> slews;  // ns, the cell's own index
    std::vector<double> loads;  // pF
    std::map<std::string, PinCapacitance> capacitance;   // by input pin
    std::map<std::string, double> max_capacitance;       // by output pin, pF
    std::vector<ArcTables> arcs;
};

}  // namespace amtis
