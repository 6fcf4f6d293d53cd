#include "measure/settings.h"

#include "kit/kit_header.h"

#include <sstream>

namespace amtis {

std::string Settings::text() const
{
    std::ostringstream out;
    out << "* settings instances=" << instances << " start_points=" << start_points << " max_points=" << max_points
        << " slew_low=" << slew_low << " load_low=" << load_low << " interpolation=" << interpolation_relative << "/"
        << interpolation_absolute << " max_step=" << max_step << "/" << top_slew_max_step << "/" << capacitance_max_step
        << " start_delay=" << start_delay
        << " settle_base=" << settle_base << " hold=" << hold_transitions << (hold_from_reached ? "/reached" : "/slope") << "/"
        << settle_retries << " capacitance=" << capacitance_slew << "/" << capacitance_load
        << " search=" << search_start << "/" << max_expansions << "/" << max_steps << "/" << load_tolerance << "/"
        << transition_tolerance << " rail=" << rail_fraction << " settle=" << settle_fraction << "\n";
    return out.str();
}

std::map<std::string, Thresholds> kit_thresholds(const Project &project, const std::vector<Corner> &points)
{
    std::map<std::string, Thresholds> thresholds;
    std::vector<std::string> processes{"tt"};
    for (const auto &point : points)
        processes.push_back(point.process);
    for (const auto &process : processes) {
        if (thresholds.count(process))
            continue;
        auto file = project.kit_liberty.find(process);
        if (file == project.kit_liberty.end())
            throw Error("KitLiberty", "cells description names no kit Liberty for process " + process);
        const KitHeader header = read_kit_header(project.kit.liberty(file->second));
        Thresholds t;
        t.input_rise = header.input_threshold_rise();
        t.input_fall = header.input_threshold_fall();
        t.output_rise = header.output_threshold_rise();
        t.output_fall = header.output_threshold_fall();
        t.slew_lower_rise = header.slew_lower_threshold_rise();
        t.slew_upper_rise = header.slew_upper_threshold_rise();
        t.slew_lower_fall = header.slew_lower_threshold_fall();
        t.slew_upper_fall = header.slew_upper_threshold_fall();
        t.slew_derate = header.slew_derate();
        t.max_transition = header.default_max_transition();
        thresholds[process] = t;
    }
    return thresholds;
}

}  // namespace amtis
