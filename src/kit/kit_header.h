#pragma once

#include <string>
#include <utility>
#include <vector>

namespace amtis {

// library-level facts taken from a kit Liberty file, values kept as raw text
struct KitHeader {
    std::string path;
    std::vector<std::pair<std::string, std::string>> attributes;
    std::string capacitive_load_unit;
    std::vector<std::pair<std::string, std::string>> operating_conditions;

    const std::string &value(const std::string &name) const;

    double input_threshold_rise() const;
    double input_threshold_fall() const;
    double output_threshold_rise() const;
    double output_threshold_fall() const;
    double slew_lower_threshold_rise() const;
    double slew_lower_threshold_fall() const;
    double slew_upper_threshold_rise() const;
    double slew_upper_threshold_fall() const;
    double slew_derate() const;
    double default_max_transition() const;   // library time unit
    double time_unit_seconds() const;
    double capacitance_unit_farads() const;
};

// the simple attributes a header must carry, in the order they are kept and written
const std::vector<std::string> &kit_header_attribute_names();

// reads the library group up to its first cell group and no further
KitHeader read_kit_header(const std::string &path);

}  // namespace amtis
