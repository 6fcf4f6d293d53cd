#pragma once

#include "common/config.h"
#include "kit/kit_header.h"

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

// A,B: the corners of a session as characterise --corners takes them
std::string session_name(const std::vector<Corner> &points);
// the session that holds the corner: the one named, else the description's direct corners where the
// corner is one of them, else the corner alone; a session without the corner fails with Corner
std::vector<Corner> holding_session(const Project &project, const Corner &corner, const std::vector<std::string> &session);

// the tables of the cells at the corner from their characterise runs of the session, each run appended to
// runs as its cell's name and hash; a missing run fails with Results and the command that makes it
std::vector<CellResult> direct_results(const Project &project, const Corner &corner, const std::vector<Corner> &points,
                                       const std::vector<Cell> &cells, std::string &runs);

// the Liberty of the cells at a corner from the characterise runs of the session that holds it, written over
// any earlier one, and its path
std::string direct_liberty(const Project &project, const std::string &corner_name, const std::vector<std::string> &session,
                           const std::string &out, const std::vector<std::string> &names);

}  // namespace amtis
