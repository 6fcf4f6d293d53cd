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

// every corner of the configuration's locked limits has a lib in the configuration or an
// amtis:corner:NAME row, never both, and every such row names a locked corner
std::vector<std::string> check_pending(const std::string &root, const std::string &config, const std::string &pending);

}  // namespace amtis
