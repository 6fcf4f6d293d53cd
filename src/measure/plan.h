#pragma once

#include "measure/index.h"
#include "spice/runfolder.h"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace amtis {

// the generated text of a session: its header, the plan (cell, points, thresholds, arcs, settings and
// the stage's own lines) and every circuit it loads. The run folder's key is the hash of deck with the
// ngspice version, the kit's file stamps and the code digest, so the key is known before a session starts.
struct SessionPlan {
    std::string header;
    std::string deck;
    std::vector<std::pair<std::string, std::string>> files;   // circuit files of the session, by name
};

// generated text of the session header, whose hash keys the run folder; with strike, a Qcrit
// circuit of each process follows its timing circuit
std::string session_header(const Project &project, const Cell &cell, const std::string &stage,
                           const std::vector<std::string> &processes, bool strike = false);
// the thresholds and arcs lines of a hashed plan
std::string thresholds_and_arcs(const Cell &cell, const std::map<std::string, Thresholds> &thresholds);
// size and modification time of the model, corner and netlist files a session of the cell reads
std::string kit_stamps(const Project &project, const Cell &cell);
// a cell with a strike node has its Qcrit searched in the training, validation and corner sessions
bool has_strike(const Cell &cell);

// the plan of a stage at the points, with the stage's own lines; a session loads the circuit of tt and of
// every process of the points
SessionPlan session_plan(const Project &project, const Cell &cell, const std::string &stage, const std::vector<Corner> &points,
                         const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                         const std::string &lines = "", bool strike = false);
// the one key of every session's run folder
RunFolder session_folder(const Project &project, const Cell &cell, const SessionPlan &plan, const std::string &runs);

// the stage's own lines: an index and its hold slope; the index of every process (validation); the rows,
// capacitance and Qcrit starts of a corner session
std::string index_lines(const std::vector<double> &slews, const std::vector<double> &loads, double slope);
std::string validation_lines(const std::map<std::string, ProcessIndex> &indexes);
std::string corner_lines(const std::vector<DirectRow> &requests, double slope, bool capacitance,
                         const std::vector<double> &qcrit_starts);

// the training points of the processes, process by process in the order given
std::vector<Corner> training_points(const std::vector<Process> &processes);

// the run folder of the direct mode at the points (characterise), without running anything
RunFolder characterise_folder(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                              const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                              const std::string &runs);
// the run folder of the cell's training session, without running anything
RunFolder train_folder(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                       const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs);

}  // namespace amtis
