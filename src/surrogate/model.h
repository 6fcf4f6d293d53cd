#pragma once

#include "common/config.h"
#include "spice/runfolder.h"
#include "surrogate/fit.h"

#include <nlohmann/json.hpp>

#include <functional>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace amtis {

// what the screening kept, read from build/screening/CELL.csv
struct Verdict {
    std::set<std::string> kept;         // over both variants
};

Verdict read_verdict(const std::string &path, const std::string &cell);

struct EntryModel {
    std::string figure;                 // cell_rise ... fall_transition, rise_capacitance, fall_capacitance, qcrit
    std::string pin;
    std::string related_pin;            // the pulse shape of a qcrit entry
    double slew = 0;                    // ns, 0 for a capacitance
    double load = 0;                    // pF
    Surface surface;

    std::string text() const;
};

struct ProcessModel {
    std::string process;
    TrainingGrid grid;
    std::vector<double> slews;          // the index of every point of the process
    std::vector<double> loads;
    double ns_per_pf = 0;               // hold after an edge, from the training searches
    std::string training_run;           // hash of the training run's folder
    std::string training_folder;        // that folder, relative to the project root
    std::string training_digest;        // of the folder path and its results.csv
    std::string description_digest;     // of the process's training grid, domain and validation points
    std::vector<EntryModel> entries;
    std::vector<EntryModel> qcrit;      // surfaces of Qcrit/VDD, fC per V

    const EntryModel *find(const std::string &figure, const std::string &pin, const std::string &related_pin, double slew,
                           double load) const;
    int direct_count() const;
    std::vector<std::string> outputs() const;
};

struct CellModel {
    std::string cell;
    std::vector<std::string> kept;
    bool per_process = true;            // model corner kept
    std::vector<std::string> qcrit_pulses;
    std::vector<double> qcrit_loads;    // fF
    std::vector<ProcessModel> processes;

    const ProcessModel &process(const std::string &name) const;
};

// index values and points equal within 1e-9 relative, as a model, a run and a description give them
bool same_value(double a, double b);

bool is_delay(const std::string &figure);
bool is_table(const std::string &figure);
Share share_of(const std::string &figure);

// the surfaces of every entry of one process from its training rows; a delay's shifted log adds
// offset_per_slew times the entry's slew (the time from the ramp's start to its input threshold)
ProcessModel fit_process(const Cell &cell, const Process &process, const std::vector<ResultRow> &rows, double offset_per_slew);

// the kept factors carried into the model
void carry_verdict(CellModel &model, const Verdict &verdict);

// share of a predicted Qcrit, fC
constexpr double qcrit_share = 0.4;

// the Qcrit surfaces of one process, ln(Qcrit/VDD) for every pulse and load (fF) given, each held to
// qcrit_share over its leave-one-out folds; every training point must hold each value once
std::vector<EntryModel> fit_qcrit(const Cell &cell, const Process &process, const std::vector<ResultRow> &rows,
                                  const std::vector<std::string> &pulses, const std::vector<double> &loads_ff);

// Qcrit of a qcrit entry at (VDD, T), fC
double predict_qcrit(const EntryModel &entry, double vdd, double temp);

// the qcrit entry of a pulse and load (pF), or none
const EntryModel *find_qcrit(const ProcessModel &model, const std::string &pulse, double load);

// max_capacitance of an output read from the max_transition rows of its arcs as value gives each entry
// (the surface, or the direct run where the entry is marked), the least over the arcs
double table_max_capacitance(const ProcessModel &model, const std::string &output, double max_transition, double tolerance,
                             const std::function<double(const EntryModel &)> &value);

nlohmann::json model_json(const CellModel &model);
CellModel model_from_json(const nlohmann::json &json);
CellModel read_model(const std::string &path);

}  // namespace amtis
