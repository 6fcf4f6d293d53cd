#pragma once

#include "common/config.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

// VDD that a bench is written with, before its supply sources are altered
constexpr double bench_vdd = 1.8;

// thresholds as fractions of the swing, from the kit Liberty of the process
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
    double slew_derate = 1.0;
    double max_transition = 1.5;    // ns, the library's default_max_transition
};

struct Settings {
    int instances = 0;              // load instances in one transient; 0 takes the process's starting load axis
    int start_points = 8;
    int max_points = 18;
    double slew_low = 0.01;         // ns
    double load_low = 0.0005;       // pF
    double interpolation_relative = 0.02;
    double interpolation_absolute = 0.001;   // ns
    double max_step = 0.1;          // ns, row transients, chosen against a 1 ps run
    double top_slew_max_step = 0.02;          // ns, rows at max_transition, which max_capacitance is read from
    double capacitance_max_step = 0.02;       // ns, pin capacitance transients
    double start_delay = 0.05;      // ns before the first edge
    double settle_base = 0.5;       // ns of hold after a ramp, plus hold_transitions transitions
    int hold_transitions = 4;
    bool hold_from_reached = true;  // transitions reached at the point, else the slope of the searches
    int settle_retries = 3;         // reruns of a row that did not settle, each with the hold doubled
    double capacitance_slew = 0.1;  // ns
    double capacitance_load = 0.005;          // pF
    double search_start = 0.1;      // pF, first upper end of the max_capacitance search
    int max_expansions = 6;
    int max_steps = 12;
    double load_tolerance = 0.0001;            // pF
    double transition_tolerance = 0.001;       // ns
    double rail_fraction = 0.1;
    double settle_fraction = 0.02;
    double max_capacitance_relative = 0.02;   // table value against the search

    std::string text() const;
};

// thresholds of every process of the points and of tt, from the kit Liberty the description names
std::map<std::string, Thresholds> kit_thresholds(const Project &project, const std::vector<Corner> &points);

}  // namespace amtis
