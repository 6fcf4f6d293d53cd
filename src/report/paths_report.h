#pragma once

#include "common/config.h"
#include "paths/paths_bench.h"

#include <string>
#include <utility>
#include <vector>

namespace amtis {

// signoff's paths bench as the library report gives it
struct PathsReport {
    std::string status, text;                                       // of the path_error item of signoff's spec check
    std::string folder;                                             // of the bench's CSV files, as the report names it
    std::vector<std::pair<std::string, std::vector<PathTiming>>> corners;   // in the order of the project's corners
};

// the path_error item of report.json and folder/CORNER.csv of every corner of the project. A missing
// or garbled file, a file of another corner, a missing item, or a corner without a file fails
PathsReport read_paths_report(const Project &project, const std::string &report_json, const std::string &folder);

// the paths table: corner, chain, edge, both arrivals, the error and both end slews
std::string paths_section(const PathsReport &paths);

}  // namespace amtis
