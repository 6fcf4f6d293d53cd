#pragma once

#include "common/config.h"
#include "report/histogram.h"
#include "surrogate/validation.h"

#include <string>
#include <utility>
#include <vector>

namespace amtis {

struct CellValidation;

// signed Qcrit error, predicted minus simulated in fC: bins of 0.02 fC from -0.1 fC to 0.1 fC
Histogram qcrit_histogram();

// the Qcrit rows of one process, pulse shape and load, counted by comparison (a cell at a point)
struct QcritSummary {
    std::string process, pulse;
    double load = 0;                        // pF
    int predicted = 0, direct = 0;
    bool has_worst = false;
    std::string worst_cell;
    ValidationRow worst;                    // the greatest |predicted - simulated|; a tie keeps the first
    Histogram histogram = qcrit_histogram();
};

// every process, pulse and load of the cells' Qcrit rows, at every validation and regression point
std::vector<QcritSummary> summarise_qcrit(const std::vector<CellValidation> &cells);

// the worst difference of the qcrit bench at one corner, as signoff's spec/values.csv gives it
struct QcritBenchRow {
    std::string corner, netlist;
    double worst_fc = 0;
    bool extrapolated = false;
};

struct QcritBench {
    std::string status, text;               // of the qcrit_error item of signoff's spec check
    std::vector<QcritBenchRow> rows;        // in the order of the project's corners
};

// spec/values.csv beside signoff's report.json
std::string spec_values_path(const std::string &report_json);

// the qcrit_error rows of spec/values.csv and the qcrit_error item of report.json. A missing file, a
// garbled line, a row in another unit or at a corner the project does not have, a missing item, or a
// corner of the project without a row fails
QcritBench read_qcrit_bench(const Project &project, const std::string &report_json);

// the Qcrit section of the library report, its figures named into svg_files
std::string qcrit_validation_section(const std::vector<CellValidation> &cells, const std::string &figures,
                                     std::vector<std::pair<std::string, std::string>> &svg_files);
// signoff's qcrit bench at every corner; values_csv as the report names it
std::string qcrit_bench_section(const QcritBench &bench, const std::string &values_csv);

}  // namespace amtis
