#pragma once

#include "common/model.h"

#include <cstddef>
#include <string>
#include <vector>

namespace amtis {

// the specification's bound at a point that the fit never saw: 5% or 2 ps, whichever is larger
constexpr double unseen_relative = 0.05;
constexpr double unseen_absolute = 0.002;   // ns

// one entry of a direct table against the surface table read at its slew and load
struct EntryCheck {
    std::string cell;
    std::string from, to;
    std::string table;          // cell_rise, cell_fall, rise_transition, fall_transition
    double slew = 0;            // ns
    double load = 0;            // pF
    double surface = 0;         // ns, interpolated
    double direct = 0;          // ns
    double ratio = 0;           // |surface - direct| over the bound
    bool outside = false;       // past the surface index, read on its end intervals

    std::string text() const;   // cell_rise A to Y at 0.01 ns and 0.0005 pF
};

struct CellCheck {
    std::string cell;
    EntryCheck worst;
    int compared = 0;
    int outside = 0;
};

struct CornerCheck {
    std::string corner;
    std::vector<CellCheck> cells;   // in the order of the direct results
    std::size_t worst = 0;          // the cell holding the worst entry
};

// |surface - direct| over the larger of 5% of |direct| and 2 ps
double unseen_ratio(double surface, double direct);

// every entry of the four tables of every arc of the direct result against the surface result's table,
// interpolated at its slew and load as the written table is read. Results of another cell or corner, arcs
// that differ, an empty or misshapen table and a value that is not finite fail with Compare
CellCheck check_cell(const CellResult &surface, const CellResult &direct);

// the direct result of each cell against the surface result of the same cell; a cell on one side only fails
// with Compare
CornerCheck check_corner(const std::vector<CellResult> &surface, const std::vector<CellResult> &direct);

// a Markdown row for each cell, then the line of the worst entry
std::string check_markdown(const CornerCheck &check);

}  // namespace amtis
