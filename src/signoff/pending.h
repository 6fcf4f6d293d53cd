#pragma once

#include <string>
#include <vector>

namespace amtis {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

// rows of a pending list; a row without a reason or a line with a carriage return is an error
std::vector<PendingRow> read_pending(const std::string &path);

// the row CONFIG:liberty:ITEM/present or *:liberty:ITEM/present, each row's key matched as an fnmatch
// pattern as signoff matches it (ITEM a corner, or CELL/CORNER); nullptr when there is none
const PendingRow *present_row(const std::vector<PendingRow> &pending, const std::string &config, const std::string &item);
// the row that lets a cell go from a corner's library: present_row of CELL/CORNER
const PendingRow *left_out_row(const std::vector<PendingRow> &pending, const std::string &config, const std::string &cell,
                               const std::string &corner);

// NAME:spec:ROW, NAME:reference[:ITEM] or NAME:arcs[:ITEM], a row under one of signoff's accuracy checks
bool accuracy_key(const std::string &key);

// every key is NAME:CHECK[:ITEM], NAME a configuration under root/signoff, * or amtis, and CHECK one of
// signoff's or the project's; no row under an accuracy check but a 'tool:' row; a 'tool:' row names the
// own check standing in, a test that ctest lists in root/build/cmake or a target check* of root/Makefile;
// every expected failure of ctest has a row NAME:miss:TEST with its measured figure, and every miss row
// names such a test; a NAME:liberty:CELL/CORNER/present row that tells of a miss carries its measured error
std::vector<std::string> check_rows(const std::string &root, const std::vector<PendingRow> &rows);

// every corner of the configuration's locked limits has a lib in the configuration or a row
// NAME:liberty:CORNER/present (NAME the configuration's name or *), never both, every such row
// names a locked corner, the configuration sets no [models] wider figure, and check_rows holds
std::vector<std::string> check_pending(const std::string &root, const std::string &config, const std::string &pending);

}  // namespace amtis
