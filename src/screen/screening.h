#pragma once

#include "common/config.h"
#include "screen/design.h"
#include "screen/effects.h"
#include "spice/runfolder.h"
#include "strike/pulse.h"

#include <string>
#include <vector>

namespace amtis {

// nominal strike pulses of the screening: I1 with ta 100 ps and tb 5 ps, I2 with tau of the refit
constexpr double nominal_ta = 100, nominal_tb = 5;

struct ScreenOutcome {
    std::string folder;
    bool reused = false;
    double seconds = 0;
    int points = 0;             // simulated points of the session
    std::vector<ResultRow> rows;
};

// both variants and their one-at-a-time pairs in one session of the cell; reuses a complete folder
ScreenOutcome screen_session(const Project &project, const Cell &cell, const std::string &runs);

struct VariantScreening {
    Variant variant = Variant::wide;
    std::vector<Levels> runs;
    std::vector<ResponseScreening> responses;
    std::vector<std::vector<double>> differences;       // [response][factor], y(+1) - y(-1) at the centre
    std::vector<std::vector<OneAtATime>> checks;
    std::vector<std::string> kept;
    double qcrit_least = 0, qcrit_greatest = 0;          // fC over the 24 runs
    int most_steps = 0, no_capture = 0;                  // Qcrit search, over every simulated point
};

// effects, standard errors, ranks, kept factors and one-at-a-time checks from the session's rows
std::vector<VariantScreening> analyse_screening(const Cell &cell, const std::vector<ResultRow> &rows);

// the verdict the surrogate reads: one row per variant, response and factor column
std::string screening_csv(const Cell &cell, const std::vector<VariantScreening> &variants);

struct PaperTables {
    std::string wide, narrow;   // Table II and Table IV fixtures
};

std::string screening_report(const Cell &cell, const std::vector<VariantScreening> &variants, const ScreenOutcome &outcome,
                             const TauRefit &refit, const PaperTables &tables);

// the checks that failed, one line each
std::vector<std::string> failed_checks(const std::vector<VariantScreening> &variants);

}  // namespace amtis
