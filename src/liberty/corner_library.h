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

// the corners of one direct session, each checked as amtis liberty checks its corner, or the description's
// direct corners where none is named; characterise --corners and liberty --direct both build them here,
// because the run folder is keyed by the whole list
std::vector<Corner> direct_session(const Project &project, const std::vector<std::string> &names);

// the Liberty of the cells at a corner from the characterise runs of the session named (without one, the
// description's direct corners where the corner is one of them, else the corner alone), written over any
// earlier one, and its path
std::string direct_liberty(const Project &project, const std::string &corner_name, const std::vector<std::string> &session,
                           const std::string &out, const std::vector<std::string> &names);

}  // namespace amtis
