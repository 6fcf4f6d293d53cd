#pragma once

#include "common/config.h"
#include "liberty/kit_header.h"

#include <string>
#include <vector>

namespace amtis {

// header of the kit Liberty that the description names for the process
KitHeader process_header(const Project &project, const std::string &process);

// OUT/CORNER/LIBRARY__CORNER.lib under the project root
std::string library_file(const Project &project, const std::string &out, const Corner &corner);

// the cells named, each once; an unknown name fails before any file is touched
std::vector<Cell> named_cells(const Project &project, const std::vector<std::string> &names);

// the Liberty of the cells at a direct corner from their characterise runs, written over any earlier one,
// and its path
std::string direct_liberty(const Project &project, const std::string &corner_name, const std::string &out,
                           const std::vector<std::string> &names);

}  // namespace amtis
