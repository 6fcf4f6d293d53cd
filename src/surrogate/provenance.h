#pragma once

#include "common/config.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"
#include "surrogate/model.h"

#include <string>

namespace amtis {

// what the surfaces of a process depend on in the description, one item a line, with the training axes
// sorted, the voltage domain, and the validation points sorted by VDD and then T, every number to 1e-6
std::string process_description(const Process &process);
std::string description_digest(const Process &process);

// a training run as a model records it; the digest is empty while the folder holds no complete run
struct TrainingRun {
    std::string folder;         // relative to the project root
    std::string hash;
    std::string digest;         // SHA-256 of the folder path and its results.csv
};

std::string training_digest(const std::string &folder, const std::string &results);

// the processes of the description, in the order of their names
std::vector<Process> described_processes(const Project &project);

// the one training session of the cell, every process of the description in it, as `amtis characterise
// CELL` runs it, and the folder that it uses
CharacteriseOutcome train_cell(const Project &project, const Cell &cell);
RunFolder training_folder(const Project &project, const Cell &cell);
TrainingRun current_training_run(const Project &project, const Cell &cell);

// why the surfaces of a process no longer stand for the description and the training run, empty if they do
std::string stale_reason(const ProcessModel &fitted, const std::string &description, const TrainingRun &current);

// the model at path, refused when it is missing or not current
CellModel read_current_model(const Project &project, const Cell &cell, const std::string &path);

// refuses a model with surfaces fitted to another description or another training run, or with its
// processes not those of the description, and names the commands to rerun
void check_model_current(const Project &project, const Cell &cell, const CellModel &model, const std::string &path);

}  // namespace amtis
