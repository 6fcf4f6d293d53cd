#pragma once

#include "measure/settings.h"

#include <cstddef>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace amtis {

// one table row of an arc (its from pin and slew) on the loads given, for entries simulated at a corner
struct DirectRow {
    std::string from;
    double slew = 0;
    std::vector<double> loads;

    bool operator==(const DirectRow &other) const { return from == other.from && slew == other.slew && loads == other.loads; }
};

// the index of a process and the hold slope its training found (ns per pF)
struct ProcessIndex {
    std::vector<double> slews, loads;
    double slope = 0;
};

// points geometric from low to entry and from entry to high, so the entry is one of them and each
// side takes its share of the intervals by its span in log
std::vector<double> start_axis(double low, double entry, double high, int points);
// a load axis that reaches top: where its last load lies below top, top is added as a point
std::vector<double> reaching_top(std::vector<double> loads, double top);
// the index that a process's refinement starts from: the grid the description names for the process,
// its load axis reaching top_load, or else start_axis on both axes around the inversion entry
ProcessIndex start_index(const Cell &cell, const std::string &process, const Settings &settings, double top_slew,
                         double top_load);
// load instances of a process circuit: settings.instances where set, else one for each load of the
// process's named grid, or start_points where none is named
int row_instances(const Cell &cell, const std::string &process, const Settings &settings);
// the points of searched with the greatest value, the earlier of equals; least picks the least
std::size_t pick_extreme(const std::vector<double> &values, bool greatest);

// the loads of a row in ascending order, dealt in turn to the fewest transients of at most instances
// loads, so that each transient spans the row from its lightest to its heaviest loads and its time
// steps follow the same edges as a whole row would
std::vector<std::vector<double>> load_chunks(std::vector<double> loads, int instances);
// hold after each edge of a row: settle_base and hold_transitions transitions of transition (ns),
// never less than a tenth of the process's max_transition each
double hold_after(const Settings &settings, double transition, const Thresholds &thresholds);

struct EdgeValues {
    double cell_rise = 0, cell_fall = 0;
    double rise_transition = 0, fall_transition = 0;   // ns, Liberty values (measured over derate)
};

// the least load of each output over its arcs
std::map<std::string, double> least_per_output(const std::vector<std::pair<std::string, double>> &loads);
// the greatest of the max_capacitance values of the points, which the load index reaches
double index_top(const std::vector<double> &loads);
// the greater of the two output transitions, which the max_capacitance search holds to the limit
double worse_transition(const EdgeValues &edge);
// load at which a row's worse transition reaches limit, linear between index points; the last load
// stands where its transition is within tolerance below the limit
double load_at_transition(const std::vector<double> &loads, const std::vector<double> &transitions, double limit,
                          double tolerance);
// where an arc's worse transition reaches the limit on the index of its output
struct ArcReach {
    std::string output;
    double load = 0;            // pF, where reached
    bool reached = false;       // false: short of the limit at the index's last load
    std::string shortfall;      // the error of load_at_transition where not reached
};
// max_capacitance of each output: the least load of its arcs that reach the limit on the index. An arc
// still short of it at the last load reaches it past the index top, which the least of the other arcs
// ends at, so it takes no part; an output none of whose arcs reaches the limit fails as IndexTop.
std::map<std::string, double> least_reached(const std::vector<ArcReach> &reaches);
// max_capacitance read from the table held to the searched value
void check_table_max_capacitance(const std::string &where, double table, double searched, double relative);

// the four tables of an arc in the order of EdgeValues: cell_rise, cell_fall, rise_transition, fall_transition
extern const char *const table_kinds[4];
double edge_value(const EdgeValues &edge, int kind);

}  // namespace amtis
