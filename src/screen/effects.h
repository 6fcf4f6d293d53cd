#pragma once

#include "screen/design.h"

#include <string>
#include <vector>

namespace amtis {

constexpr double t_975_5 = 2.571;

// mean response at +1 minus mean at -1 for all 11 columns
std::vector<double> column_effects(const std::vector<DesignRow> &design, const std::vector<double> &response);

// root mean square of the dummy effects (columns 7 to 11)
double standard_error(const std::vector<double> &effects);

struct ResponseScreening {
    std::string response;
    std::vector<double> effects;       // 11 columns
    double standard_error = 0;
    std::vector<int> ranks;            // 6 factor columns
    std::vector<bool> kept;            // |effect| > t_975_5 * standard_error
};

ResponseScreening screen_response(const std::string &name, const std::vector<DesignRow> &design,
                                  const std::vector<double> &response);

// 1 for the largest |effect|; equal magnitudes keep column order
std::vector<int> rank_by_magnitude(const std::vector<double> &effects);

// factors kept for any response, in column order
std::vector<std::string> kept_factors(const std::vector<ResponseScreening> &responses, Variant variant);

struct OneAtATime {
    bool passed = true;
    std::string reason;
};

// effect against the difference y(+1) - y(-1) of a direct pair at the centre point: where both
// exceed the standard error their signs agree and their ratio lies in 0.5 to 2, and a kept effect
// needs a difference above the standard error
OneAtATime check_one_at_a_time(double effect, double difference, double standard_error);

}  // namespace amtis
