#pragma once

#include "common/config.h"
#include "measure/characterise.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

// one arc's delays at its inversion entry, hot and cold, at one VDD
struct DirectPair {
    double vdd = 0;
    EdgeValues hot, cold;
};

// the direct crossovers of one arc's two delay tables at one process
struct DirectArc {
    std::string process;
    Arc arc;
    double low = 0, high = 0;           // the process's voltage domain, V
    DirectPair at_low, at_high;         // the runs at the domain's ends
    std::vector<double> rise, fall;     // crossover VDDs of cell_rise and cell_fall over the bracket
    int transients = 0;                 // runs of this arc and process, the shared ends counted once
};

struct DirectOutcome {
    std::string folder;
    bool reused = false;
    double seconds = 0;
    int transients = 0;
    std::vector<DirectArc> arcs;        // process by process, arcs in the description's order
};

// the bracket of a process: the domain's ends and inversion_margin past each
std::vector<double> inversion_bracket(const Process &process);

// cell_rise or cell_fall of a run
double table_delay(const EdgeValues &edge, const std::string &table);
// cell_rise or cell_fall of a pair, hot less cold
double hot_less_cold(const DirectPair &pair, const std::string &table);

// the direct crossovers of every combinational arc of the cell at every process, in one session: the
// entry alone on a circuit of one load instance, held after each edge as a row of the process's index
// (indexes: loads and hold slope of its training), at both temperatures at each bracket point, then
// bisection of each table to inversion_tolerance; a folder that holds the runs is read again instead, and
// without may_run a folder that does not fails
DirectOutcome direct_inversion(const Project &project, const Cell &cell, const std::map<std::string, ProcessIndex> &indexes,
                               const std::string &runs, bool may_run = true);

}  // namespace amtis
