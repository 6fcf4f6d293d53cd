#pragma once

#include "measure/plan.h"
#include "spice/runfolder.h"

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <utility>
#include <vector>

namespace amtis {

class Session;

// The stages of a cell, each one session in its own run folder keyed by its plan (measure/plan.h): the
// direct mode, training, validation runs, corner rows and the rail check, and the results they leave.

// body in a fresh session in folder, after deck.sp and the circuit files (name, text) are written;
// its rows go to results.csv, and a failed session is renamed HASH.failed and its error rethrown
// naming that folder; a folder that another run holds fails at once as RunFolderLocked
std::vector<ResultRow> run_in_folder(const RunFolder &folder, const std::string &header, const std::string &deck,
                                     const std::vector<std::pair<std::string, std::string>> &files,
                                     const std::function<std::vector<ResultRow>(Session &)> &body, double &seconds);

struct CharacteriseOutcome {
    std::string folder;
    bool reused = false;
    double seconds = 0;
    std::vector<ResultRow> rows;
};

// the characterise stage of one cell: reuses a complete folder, else runs a fresh session;
// a failed session is renamed HASH.failed and rethrown with its first offending line
CharacteriseOutcome characterise(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                 const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                 const std::string &runs);

// a session in folder with one circuit for each process, loaded in the order given
std::unique_ptr<Session> open_session(const Project &project, const Cell &cell, const std::string &stage,
                                      const std::vector<std::string> &processes, const Settings &settings,
                                      const std::string &folder);

// the rows of the points, and those under the name own if one is given
std::vector<ResultRow> rows_at(const std::vector<ResultRow> &rows, const std::vector<Corner> &points, const std::string &own = "");
// the rows of a training session that belong to the process: its points' and its own (ns_per_pf)
std::vector<ResultRow> process_rows(const std::vector<ResultRow> &rows, const Process &process);

// the training grids of the processes in the cell's one session, every process circuit loaded once,
// then Qcrit at every training point (qcrit_rows), and the folder it uses
CharacteriseOutcome train(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                          const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs);

// direct runs at points on the fixed index of each point's process (validation), and Qcrit at each, in one session
CharacteriseOutcome validate_runs(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                  const std::map<std::string, ProcessIndex> &indexes,
                                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                  const std::string &runs);

// table rows at a corner on the loads of their entries marked direct; with qcrit_starts (fC, one for
// each instance of qcrit_instances()), Qcrit searched at the corner from them as well
CharacteriseOutcome corner_rows(const Project &project, const Cell &cell, const Corner &corner,
                                const std::vector<DirectRow> &requests, double slope, bool capacitance, const std::map<std::string, Thresholds> &thresholds,
                                const Settings &settings, const std::string &runs, const std::vector<double> &qcrit_starts = {});

// the rail check alone, in a session of its own
void rail_stage(const Project &project, const Cell &cell, const std::map<std::string, Thresholds> &thresholds,
                const Settings &settings, const std::string &runs);

// CellResult of a point, from the rows of a characterise session
CellResult collect(const Cell &cell, const Corner &corner, const std::vector<ResultRow> &rows);

}  // namespace amtis
