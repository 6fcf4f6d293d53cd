#pragma once

#include <map>
#include <string>
#include <vector>

namespace amtis {

// a rank table of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key
// Parameters in Circuit Level SEU Simulations", Section VI, as written to tests/fixtures
struct PaperRanks {
    std::vector<std::string> factors;       // header order, plain names (Vdd, t_a, V_th, ...)
    std::vector<std::string> cells;         // rows above avg and var
    std::map<std::string, double> average;  // the avg row, by factor
};

PaperRanks read_paper_ranks(const std::string &path);

// the paper's factor for an Amtis factor; slew has none and gives an empty string
std::string paper_factor(const std::string &factor);

}  // namespace amtis
