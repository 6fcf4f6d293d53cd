#pragma once

#include <string>
#include <vector>

namespace amtis {

struct PendingRow {
    std::string key;
    std::string reason;
    int line = 0;
};

// rows of a pending list; a row without a reason is an error
std::vector<PendingRow> read_pending(const std::string &path);

// NAME:spec:ROW, NAME:reference[:ITEM] or NAME:arcs[:ITEM], a row under one of signoff's accuracy checks
bool accuracy_key(const std::string &key);

// no row under an accuracy check but a 'tool:' row that names the own check standing in, a test
// Suite.Case of root/tests/unit or a make target of root/Makefile; a NAME:liberty:CELL/CORNER/present
// row that tells of a miss carries its measured error
std::vector<std::string> check_rows(const std::string &root, const std::vector<PendingRow> &rows);

// every corner of the configuration's locked limits has a lib in the configuration or a row
// NAME:liberty:CORNER/present (NAME the configuration's name or *), never both, every such row
// names a locked corner, the configuration sets no [models] wider figure, and check_rows holds
std::vector<std::string> check_pending(const std::string &root, const std::string &config, const std::string &pending);

}  // namespace amtis
