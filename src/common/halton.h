#pragma once

#include <vector>

namespace amtis {

struct DrawnPoint {
    double vdd = 0;             // V, on 0.01 V
    double temp = 0;            // C, on 1 C
    int index = 0;              // index of the sequence that gave it
};

struct DrawRule {
    std::vector<double> columns;        // training VDD
    std::vector<double> rows;           // training T
    double vdd_low = 0, vdd_high = 0;   // the process's voltage domain
    double temp_low = -40, temp_high = 150;
    int first_index = 1;                // bases 2 and 3
    int first_edge_index = 7;           // base 5, at temp_low and temp_high
};

// radical inverse of index in base
double radical_inverse(int index, int base);

// six points from the Halton sequence in bases 2 and 3, then one at temp_low and one at temp_high
// with the voltage from base 5; every point is rounded before it is judged, and a point within
// 0.02 V of a column and 10 C of a row (an edge point within 0.02 V of a column) is skipped
std::vector<DrawnPoint> draw_validation_points(const DrawRule &rule);

}  // namespace amtis
