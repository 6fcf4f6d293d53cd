#pragma once

#include "common/model.h"
#include "kit/kit_header.h"

#include <string>
#include <vector>

namespace amtis {

// the whole Liberty library for one corner; times in ns, capacitances in pF
std::string write_liberty(const std::string &library_name, const KitHeader &header, const Corner &corner,
                          const std::vector<Supply> &voltage_map, const std::vector<CellResult> &cells,
                          const std::string &comment);

}  // namespace amtis
