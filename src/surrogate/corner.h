#pragma once

#include "common/model.h"
#include "measure/characterise.h"
#include "signoff/pending.h"
#include "spice/runfolder.h"
#include "surrogate/model.h"
#include "surrogate/validation.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace amtis {

// a corner of the locked limits by its name, or any other corner named the same way (tt_085C_1v65,
// ss_n20C_1v50): a described process, the temperature in whole degrees (n for below zero) and VDD in
// hundredths of a volt. A name that does not take that form, or whose process is not described, fails
// with CornerName; a corner outside the process's voltage domain or the temperature range fails with
// Domain
Corner requested_corner(const Project &project, const std::string &name);
// true for a corner of the locked limits
bool locked_corner(const Project &project, const std::string &name);

// a cell with one input whose output is its negation, and a cell with two inputs
bool is_inverter(const Cell &cell);
bool is_two_input(const Cell &cell);

// why a cell is left out of a corner
struct CellMiss {
    std::string fragment;       // what amtis liberty prints and the pending row must hold
    std::string detail;         // the measured error behind it
    bool listed = false;        // left out by its own pending row, not by a measurement

    std::string text() const;   // fragment (detail)
    bool operator==(const CellMiss &other) const;
};

// "CELL misses at 1.18 of the share", the worst ratio to two decimals, or a miss of the median signed error
CellMiss validation_miss(const std::string &cell, const ValidationVerdict &verdict);
CellMiss listed_miss(const std::string &cell, const PendingRow &row, const std::string &pending);

struct CornerDecision {
    bool written = false;
    std::vector<std::string> cells;                             // in the library, by name
    std::vector<std::pair<std::string, CellMiss>> left_out;     // by name
    std::string reason;                                         // why the whole corner stays out
};

// cells that missed are left out; the corner is written only while it still holds an inverter and a
// two-input cell; the result does not depend on the order given
CornerDecision decide_corner(const std::vector<Cell> &cells, const std::map<std::string, CellMiss> &misses);

// what the pending list must change to match the decision: a row for every cell left out of a written
// corner, a row for a corner not written (or amtis:surrogate:CORNER/present where the configuration takes another
// library there) and none for its cells, and no row for a corner that is written. The row that leaves a cell or
// the corner out must hold the fragment of every cell that a measurement left out there; each change is printed
// with the row to write
std::vector<std::string> pending_mismatches(const CornerDecision &decision, const std::vector<PendingRow> &rows,
                                            const std::string &config, const std::string &corner);

// rows (arc's from pin, slew) that hold an entry marked direct, each with the loads of its marked entries
// only, and whether a capacitance is marked
std::vector<DirectRow> direct_requests(const ProcessModel &model, bool &capacitance);

// tables and pin capacitance at the corner from the surfaces, and the direct rows for marked entries;
// max_capacitance read from the corner's max_transition rows as they are written
CellResult predict_corner(const Cell &cell, const ProcessModel &model, const Corner &corner, const std::vector<ResultRow> &direct,
                          double max_transition, double transition_tolerance);

// text of the marked entries of a cell, for the Liberty comment
std::vector<std::string> direct_entries(const ProcessModel &model);

}  // namespace amtis
