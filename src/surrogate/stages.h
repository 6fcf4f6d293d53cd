#pragma once

#include "common/config.h"
#include "surrogate/corner.h"
#include "surrogate/corner_check.h"
#include "surrogate/model.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

std::string model_path(const Project &project, const Cell &cell);
std::string validation_path(const Project &project, const Cell &cell);

// the surfaces of every process from its current training run (amtis fit). The model it replaces is
// removed first, so a fit that fails leaves none.
void fit_cell(const Project &project, const Cell &cell);

// direct runs at the validation points against a current model (amtis validate)
void validate_cell(const Project &project, const Cell &cell);

// what amtis liberty takes from the models at a corner before it writes anything
struct ModelCorner {
    Corner corner;
    bool extrapolated = false;
    double max_transition = 0;                              // ns, the kit's at the corner
    CornerDecision decision;
    std::map<std::string, CellModel> models;                // by cell
    std::map<std::string, bool> qcrit_kept;                 // by cell with Qcrit surfaces
    std::map<std::string, std::vector<ResultRow>> direct;   // rows of the corner session, by cell, empty without one
};

// the current models of the cells judged by their validation and the pending list, and the corner session
// of the entries marked direct and the Qcrit searches; fails as amtis liberty fails
ModelCorner model_corner(const Project &project, const Corner &corner, const std::vector<Cell> &cells, const std::string &config,
                         const std::string &pending);
// the tables of the cells that the corner's library holds, as amtis liberty writes them
std::vector<CellResult> model_tables(const Project &project, const ModelCorner &built);

// the corner's Liberty from the models of the cells, less the cells that missed, once the pending list
// matches what is left out (amtis liberty). The earlier library is removed once the names are known, so a
// run that fails leaves none.
void liberty_from_models(const Project &project, const std::string &corner_name, const std::string &out, const std::string &config,
                         const std::string &pending, const std::vector<std::string> &names);

// the cells' tables of the corner from the models against those of the direct session that holds it
// (amtis compare-direct); both are built as the liberty commands build them, and no library is written. A
// corner that is not written or leaves a cell out fails with Compare
CornerCheck compare_direct(const Project &project, const std::string &corner_name, const std::vector<std::string> &session,
                           const std::vector<std::string> &names);

}  // namespace amtis
