#pragma once

#include "common/config.h"
#include "common/model.h"
#include "spice/runfolder.h"
#include "surrogate/model.h"

#include <set>
#include <string>
#include <vector>

namespace amtis {

// one entry at one validation point, the model against its direct run
struct ValidationRow {
    std::string process;
    std::string point;
    double vdd = 0, temp = 0;
    std::string figure, pin, related_pin;
    double slew = 0, load = 0;
    double simulated = 0, predicted = 0;
    bool direct = false;        // marked direct, so not predicted at a corner
    double share = 0;           // the surface's share of the bound, in the figure's unit
    double ratio = 0;           // |predicted - simulated| over share
    double signed_pct = 0;      // (predicted - simulated) / |simulated|, percent
};

// every entry of the model exactly once at every point, and no row at another point or for another entry
void check_coverage(const ProcessModel &model, const std::vector<Corner> &points, const std::vector<ValidationRow> &rows,
                    const std::string &where);

// every entry at every point against its surface, and max_capacitance read from the top slew's rows as a
// corner reads it (max_transition, with tolerance at the last load)
std::vector<ValidationRow> compare_validation(const ProcessModel &model, const std::vector<Corner> &points,
                                              const std::vector<ResultRow> &rows, double max_transition, double tolerance);

struct ValidationVerdict {
    bool pass = false;
    int predicted = 0;
    int direct = 0;
    double worst_ratio = 0;
    ValidationRow worst;
    double median_signed_pct = 0;   // predicted table entries
    bool worst_missed = false;      // an entry beyond its share
    bool median_missed = false;
    std::string reason;             // empty on a pass
};

// every predicted table and capacitance entry within its share (Qcrit rows are judged apart), and the median signed error of the predicted tables within median_pct;
// rows with no predicted table entry miss
ValidationVerdict judge_validation(const std::vector<ValidationRow> &rows, double median_pct = 1.0);

// the Qcrit rows: every predicted value within qcrit_share (fC)
struct QcritVerdict {
    bool pass = true;
    int predicted = 0;
    int direct = 0;
    double worst_fc = 0;
    ValidationRow worst;
    std::string reason;         // empty on a pass
};
QcritVerdict judge_qcrit(const std::vector<ValidationRow> &rows);

// median of the values, the mean of the middle two for an even count
double median(std::vector<double> values);

struct ReportCorner {
    std::string name;
    bool extrapolated = false;
};

// the short report of one process: verdict, worst entry of each table kind, direct entries per arc
// (regression names the spent points, whose worst entries are reported apart)
std::string validation_report(const std::string &cell, const ProcessModel &model, const std::vector<ValidationRow> &rows,
                              const std::set<std::string> &regression, const std::vector<ReportCorner> &corners,
                              double trained_to, const std::string &run);

std::string validation_csv(const std::string &cell, const std::vector<ValidationRow> &rows, const std::string &model_digest);

// rows of the validation CSV of a model; the file must close with its row count and the digest of that
// model's file, and cover every process of the model at the description's validation points
std::vector<ValidationRow> read_validation(const std::string &path, const CellModel &model, const std::string &model_digest,
                                           const Project &project);

}  // namespace amtis
