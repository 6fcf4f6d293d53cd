#pragma once

#include "common/config.h"
#include "inversion/inversion.h"
#include "report/histogram.h"
#include "report/paths_report.h"
#include "report/qcrit_report.h"
#include "surrogate/validation.h"

#include <nlohmann/json_fwd.hpp>

#include <set>
#include <string>
#include <vector>

namespace amtis {

// positive-unate combinational, negative-unate combinational, or isolation enable of either sense, by
// the arc's related pin and sense
std::string arc_class(const Cell &cell, const std::string &related_pin, const std::string &pin);
// delays (cell_rise, cell_fall) or transitions; empty for a figure outside the timing tables
std::string table_group(const std::string &figure);

struct CellValidation {
    const Cell *cell = nullptr;
    std::vector<ValidationRow> rows;
};

struct ClassSummary {
    std::string arc_class, group, process;
    int predicted = 0, direct = 0;          // entries, not comparisons
    int compared = 0;                       // predicted comparisons over the points
    bool has_worst = false;
    std::string worst_cell;
    ValidationRow worst;
    double median_pct = 0;
    Histogram histogram;
};

// every (class, group, process) of the cells' arcs, at the points given (or every point but them,
// when apart is false); a class without a predicted entry has no worst and no median
std::vector<ClassSummary> summarise_validation(const std::vector<CellValidation> &cells, const std::set<std::string> &points,
                                               bool only_points);

// the items of one check of signoff's report; a missing or garbled report, no such check, or one without
// items fails
nlohmann::json signoff_check_items(const std::string &report_json, const std::string &check);

// the one item of signoff's spec check with the name given; a missing or garbled report, no such item, two
// of them, or one without a status or a text fails
struct SpecItem {
    std::string status, text;
};
SpecItem spec_item(const std::string &report_json, const std::string &name);

// an arcs item of signoff's report: CELL/CORNER/delay|slew/FROM-TO/rise|fall[/between]
struct ArcsItem {
    std::string name, cell, corner, kind, from, to, edge;
    bool between = false;
    double table_ps = 0, ngspice_ps = 0;
    double signed_pct = 0;
    double fraction = 0;                    // of 5% or 2 ps
};

// the delay and slew items of the arcs check; a missing or garbled report, or an arcs check
// without items, fails
std::vector<ArcsItem> read_arcs_items(const std::string &report_json);

struct CornerSummary {
    std::string corner, arc_class, group;
    bool extrapolated = false;
    int items = 0;
    ArcsItem worst;
    double median_pct = 0;
    Histogram histogram;
};

std::vector<CornerSummary> summarise_arcs(const Project &project, const std::vector<ArcsItem> &items);

// an item of signoff's reference check: the median error of the library against the kit's tables at a
// corner that the kit ships, and its bound, both in percent as the item's text gives them
struct ReferenceItem {
    std::string corner, netlist;            // netlist: plain or extracted, from the item's name
    std::string status;
    double median_pct = 0, bound_pct = 0;
    int entries = 0;

    double margin() const { return bound_pct - median_pct; }
};

// the items of the reference check, in the report's order; a missing or garbled report, a missing
// reference check, an item whose name or text does not parse, or a check without items fails
std::vector<ReferenceItem> read_reference_items(const std::string &report_json);
// the item with the least margin to its bound; none fails
const ReferenceItem &least_margin(const std::vector<ReferenceItem> &items);

struct ReportInputs {
    std::vector<CellValidation> cells;
    std::vector<ArcsItem> arcs;
    std::vector<ReferenceItem> reference;
    QcritBench qcrit_bench;
    std::vector<InversionRow> inversion;    // every cell's, as amtis inversion wrote them
    PathsReport paths;                      // none where no corner is given
    std::string report_json;                // as named in the report
    std::string validation_run;             // what made the validation files, as named in the report
};

// the inversion table: every delay table of every arc and process with its crossovers or signs
std::string inversion_section(const std::vector<InversionRow> &rows);

// reports/library.md and its figures; figures names the folder as the report links it
std::string library_report(const Project &project, const ReportInputs &inputs, const std::string &figures,
                           std::vector<std::pair<std::string, std::string>> &svg_files);

// reports/library.md: the validation and inversion files of every cell against its current model, the
// arcs, reference and qcrit_error items of signoff's report with the spec values beside it, and the paths
// bench's files in paths; the figures go to figures, which the report links relative to the report's folder
void write_library_report(const Project &project, const std::vector<std::string> &cells, const std::string &report_json,
                          const std::string &paths, const std::string &out, const std::string &figures);

}  // namespace amtis
