#pragma once

#include "common/config.h"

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

// the corner's Liberty from the models of the cells, less the cells that missed, once the pending list
// matches what is left out (amtis liberty). The earlier library is removed once the names are known, so a
// run that fails leaves none.
void liberty_from_models(const Project &project, const std::string &corner_name, const std::string &out, const std::string &config,
                         const std::string &pending, const std::vector<std::string> &names);

}  // namespace amtis
