#pragma once

#include "common/config.h"
#include "signoff/pending.h"
#include "inversion/crossover.h"
#include "inversion/direct.h"
#include "surrogate/model.h"
#include "surrogate/validation.h"

#include <string>
#include <vector>

namespace amtis {

// one delay table of one arc at one process
struct InversionRow {
    std::string cell, from, to, table, process;
    double low = 0, high = 0;       // voltage domain, V
    double error = 0;               // e, worst relative error of the entry's best surface at the validation points
    std::string error_point;
    double slope = 0;               // s, of ln(d125/d-40) per volt between the domain's ends, direct
    double window = 0;              // V
    bool beyond_reach = false;      // the window is wider than inversion_margin, so both are sought only that far
    std::vector<double> model;      // model crossovers over the widened domain, V
    std::vector<double> direct;     // direct crossovers over the bracket, V
    CrossoverVerdict judged;        // the verdict, misses and crossovers (read back without the roots it kept)
    std::string model_sign, direct_sign;   // where the verdict is none: + for slower hot, - for faster hot
};

// e of an entry over the validation rows of its process: |predicted - simulated| / |simulated|, the worst
// of them and its point; an entry with no rows fails
double entry_error(const std::vector<ValidationRow> &rows, const std::string &process, const EntryModel &entry,
                   std::string &point);

// the rows of one arc at one process from its best surface, its validation rows and its direct runs
std::vector<InversionRow> judge_arc(const std::string &cell, const ProcessModel &model, const std::vector<ValidationRow> &validation,
                                    const DirectArc &direct, double slew, double load);

struct InversionOutcome {
    DirectOutcome direct;
    std::vector<InversionRow> rows;
};

// every delay table of every arc of the cell at every process, from its current model and validation
// file, with its direct runs run or read again (amtis inversion, which writes build/inversion/CELL.csv)
InversionOutcome inversion_cell(const Project &project, const Cell &cell);
// the same, reading the direct runs only and writing nothing, as the bench runs it once for each corner of
// a configuration at the same time
InversionOutcome judge_inversion(const Project &project, const Cell &cell, bool may_run);

// the CSV closes with its row count and the digest of the model file it was judged from
std::string inversion_csv(const std::vector<InversionRow> &rows, const std::string &model_digest);
// rows of an inversion CSV of that model; a missing file, a garbled line, or a closing row whose count or
// digest does not match fails
std::vector<InversionRow> read_inversion(const std::string &path, const std::string &model_digest);
std::string inversion_path(const Project &project, const std::string &cell);

// a row as the command prints it
std::string inversion_line(const InversionRow &row);
// the direct session and every row of a cell, as amtis inversion prints them
void print_inversion(const std::string &cell, const InversionOutcome &outcome);

// counts of the inversion bench over its cells
struct InversionCounts {
    int misses = 0;
    int arcs = 0;           // arcs of the cells, each with its two delay tables at every process
    int tables = 0;
    int crossovers = 0;     // direct crossovers inside the domain
};
InversionCounts count_inversion(const std::vector<InversionRow> &rows);

// the pending row that leaves the cell out of the library at every locked corner of the process
// (CONFIG:liberty:CELL/CORNER/present or *:liberty:...), the one of the first corner; nullptr where a
// corner of the process still holds the cell, or the process has no locked corner
const PendingRow *process_left_out(const Project &project, const std::vector<PendingRow> &pending, const std::string &config,
                                   const std::string &cell, const std::string &process);

// the inversion bench (amtis inversion-bench): every cell named, its rows printed, then misses, arcs,
// tables and crossovers as figures; the direct runs must have been made by amtis inversion. The rows
// of a process whose every corner leaves the cell out of the library are printed as left out and not
// counted, since no written table stands on that process's surfaces.
void inversion_bench(const Project &project, const std::vector<std::string> &names, const std::string &config = "",
                     const std::string &pending = "signoff/pending");

}  // namespace amtis
