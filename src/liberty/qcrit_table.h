#pragma once

#include "common/config.h"

#include <string>
#include <vector>

namespace amtis {

// one data row of a corner's Qcrit table, as amtis liberty writes it beside the Liberty
struct QcritTableRow {
    std::string cell;
    std::string pin;
    std::string pulse;          // I1, I2
    double load = 0;            // pF, on qcrit_loads()
    double qcrit = 0;           // fC
    std::string source;         // surface, direct
    bool extrapolated = false;
    int line = 0;
};

// DIR/CORNER/LIBRARY__CORNER.qcrit.csv
std::string qcrit_table_path(const Project &project, const std::string &dir, const std::string &corner);

// rows of a Qcrit table whose cells are all among cells; a missing file, a wrong header, a garbled or
// repeated row, a row of another cell or a missing or wrong end line is Error("QcritTable")
std::vector<QcritTableRow> read_qcrit_table(const Project &project, const std::string &path,
                                            const std::vector<std::string> &cells);

// the table's text: the header, the rows in the order given and the end line
std::string qcrit_table_text(const std::vector<QcritTableRow> &rows);

}  // namespace amtis
