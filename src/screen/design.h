#pragma once

#include <array>
#include <string>
#include <utility>
#include <vector>

namespace amtis {

enum class Variant { wide, narrow };

std::string variant_name(Variant variant);     // wide, narrow

using DesignRow = std::array<int, 11>;

// the N = 12 Plackett-Burman design, +1 and -1, columns 7 to 11 dummies
std::vector<DesignRow> plackett_burman_12();

// the 12 runs followed by their negations
std::vector<DesignRow> folded_design();

struct FactorColumn {
    std::string name;           // vdd, temperature, slew, load, corner, pulse
    int column = 0;             // design column, from 1
    double low = 0, high = 0;   // V, C, ns, pF; 0 for corner and pulse
    std::string low_text, high_text;   // corner and pulse only
};

const std::vector<FactorColumn> &factor_table(Variant variant);

struct Levels {
    double vdd = 0, temp = 0, slew = 0, load = 0;
    std::string process, pulse;
};

// the 24 runs of the folded design, in design order
std::vector<Levels> run_list(Variant variant);

// numeric midpoints, tt, I1
Levels centre_point(Variant variant);

// the centre with one factor at its low (sign -1) or high (+1) level
Levels one_at_a_time(Variant variant, const std::string &factor, int sign);

std::string run_list_csv(const std::vector<std::pair<Variant, std::vector<Levels>>> &lists);

// a run list case file without its comment lines; missing or garbled is Screening
std::string read_run_list_case(const std::string &path);

}  // namespace amtis
