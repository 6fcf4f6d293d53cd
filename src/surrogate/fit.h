#pragma once

#include "common/model.h"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace amtis {

// f(y): y, ln(y + offset) or ln y
enum class Transform { linear, shifted_log, log };

// VDD, 1/(VDD - 0.6 V), ln(VDD - 0.6 V), 1/VDD
enum class Coordinate { vdd, inverse_overdrive, log_overdrive, inverse_vdd };

// a delay may take y or ln(y + offset); a positive figure takes ln y only
enum class FigureKind { delay, positive };

// extras bits
constexpr unsigned extra_v3 = 1;
constexpr unsigned extra_v2t = 2;
constexpr unsigned extra_vt2 = 4;
constexpr unsigned extra_t3 = 8;

// f = b0 + b1 v + b2 t + b3 v t + b4 v^2 + b5 t^2, then the extras in bit order
struct Form {
    Transform transform = Transform::linear;
    Coordinate coordinate = Coordinate::vdd;
    unsigned extras = 0;

    int terms() const;
    std::string text() const;
};

struct TrainingGrid {
    std::vector<double> vdds;   // V
    std::vector<double> temps;  // C
};

struct Sample {
    double vdd = 0;
    double temp = 0;
    double value = 0;
};

// the surface's part of an entry's error bound: max(relative |y|, absolute); with times_vdd the
// bound holds y times VDD (a surface of Qcrit/VDD held to fC)
struct Share {
    double relative = 0.03;
    double absolute = 0.001;    // ns for delays and transitions, 0 for capacitances, fC for Qcrit
    bool times_vdd = false;
};

struct Surface {
    Form form;
    double offset = 0;
    double v_low = 0, v_high = 0;   // range of the coordinate, not of VDD
    double t_low = 0, t_high = 0;
    std::vector<double> coefficients;
    double score = 0;               // worst leave-one-out error over its share
    bool direct = false;            // the best score of the family is above 1; simulate at each corner

    // back-transformed, without any check of the domain
    double predict(double vdd, double temp) const;
};

// the forms tried for a kind of figure, in the order that settles the last tie
std::vector<Form> form_family(FigureKind kind);

// the form with the fewest terms among those within 0.05 of the best score; then lower score, then listing order
size_t pick_form(const std::vector<Form> &forms, const std::vector<double> &scores);

Surface fit_entry(const TrainingGrid &grid, const std::vector<Sample> &samples, FigureKind kind, double offset,
                  const Share &share, const std::string &entry);

// one form on all samples
Surface fit_form(const TrainingGrid &grid, const std::vector<Sample> &samples, const Form &form, double offset);

// worst leave-one-out ratio over the inner rows and columns; infinite where the form is ruled out
double form_score(const TrainingGrid &grid, const std::vector<Sample> &samples, const Form &form, double offset,
                  const Share &share);

nlohmann::json to_json(const Surface &surface);
Surface surface_from_json(const nlohmann::json &json);

}  // namespace amtis
