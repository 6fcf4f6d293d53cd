#pragma once

#include "common/config.h"
#include "liberty/qcrit_table.h"
#include "signoff/environment.h"
#include "signoff/pending.h"

#include <string>
#include <vector>

namespace amtis {

// the pending row that lets a cell go without Qcrit rows at the corner: CONFIG:liberty:CELL/CORNER/present
// or *:liberty:CELL/CORNER/present (left out of the Liberty), or amtis:qcrit:CELL/PROCESS (missed at
// validation), each key matched as an fnmatch pattern; nullptr when there is none
const PendingRow *qcrit_excuse(const std::vector<PendingRow> &pending, const std::string &config, const std::string &cell,
                               const Corner &corner);

// every cell has a row or an excuse, else Error("QcritBench")
void check_qcrit_cells(const std::vector<QcritTableRow> &rows, const std::vector<PendingRow> &pending,
                       const std::string &config, const std::vector<std::string> &cells, const Corner &corner);

// index of the difference largest in magnitude, the earlier of equals; differences.size() when empty
std::size_t worst_difference(const std::vector<double> &differences);

struct QcritPlayback {
    QcritTableRow row;
    double simulated = 0;       // fC

    double difference() const { return row.qcrit - simulated; }
};

struct QcritBenchOutcome {
    std::vector<QcritPlayback> rows;
    double worst = 0;           // fC, largest magnitude of a difference
    double seconds = 0;
};

// every row of the corner's Qcrit table under dir against a search of the cell's strike circuit on the
// models and netlist that signoff gives (SIGNOFF_HEADER, SIGNOFF_NETLIST), in one ngspice session in
// SIGNOFF_DIR; prints a line for each cell, then worst_fc and rows
QcritBenchOutcome qcrit_bench(const Project &project, const std::string &dir, const std::string &config,
                              const std::string &pending, const std::vector<std::string> &cells);

}  // namespace amtis
