#include "common/config.h"
#include "report/histogram.h"
#include "report/library_report.h"
#include "report/qcrit_report.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

using namespace amtis;

TEST(Histogram, ValuesOnBinEdgesGoToTheBinAbove)
{
    const Histogram percent;
    EXPECT_EQ(percent.bins(), 14);
    EXPECT_EQ(percent.bin(-3.0001), 0);
    EXPECT_EQ(percent.bin(-3.0), 1);
    EXPECT_EQ(percent.bin(-2.5), 2);
    EXPECT_EQ(percent.bin(-0.0001), 6);
    EXPECT_EQ(percent.bin(0.0), 7);
    EXPECT_EQ(percent.bin(0.5), 8);
    EXPECT_EQ(percent.bin(2.9999), 12);
    EXPECT_EQ(percent.bin(3.0), 13);
    EXPECT_EQ(percent.label(0), "< -3.0");
    EXPECT_EQ(percent.label(7), "0.0 to 0.5");
    EXPECT_EQ(percent.label(13), ">= 3.0");
}

TEST(Histogram, RefusesANumberThatIsNot)
{
    expect_error([] { Histogram().bin(std::numeric_limits<double>::quiet_NaN()); }, "Report");
    expect_error([] { Histogram().bin(std::numeric_limits<double>::infinity()); }, "Report");
}

TEST(Histogram, ChartHasOneBarPerBinAndEscapesLabels)
{
    Histogram histogram;
    histogram.add(-4);
    histogram.add(0.2);
    histogram.add(0.3);
    const std::string svg = histogram_svg("A < B", "signed error, %", histogram);
    size_t bars = 0;
    for (size_t at = svg.find("<rect"); at != std::string::npos; at = svg.find("<rect", at + 1))
        ++bars;
    EXPECT_EQ(bars, 14u);
    EXPECT_NE(svg.find("A &lt; B (3 entries)"), std::string::npos);
    EXPECT_NE(svg.find("&gt;= 3.0"), std::string::npos);
    EXPECT_EQ(histogram_row(histogram), "| 1 | 0 | 0 | 0 | 0 | 0 | 0 | 2 | 0 | 0 | 0 | 0 | 0 | 0 |\n");
}

// the library report: classes, worst entries and signoff's arcs items


namespace {

const Project &report_project()
{
    static const Project loaded = load_project(source_folder());
    return loaded;
}

const char *const report_inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const char *const report_isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

ValidationRow entry(const std::string &figure, const std::string &from, const std::string &to, double ratio, double signed_pct,
                    bool direct = false, const std::string &point = "tt_023C_1v67")
{
    ValidationRow row;
    row.process = "tt";
    row.point = point;
    row.figure = figure;
    row.related_pin = from;
    row.pin = to;
    row.slew = 0.1 * (1 + ratio);
    row.load = 0.001;
    row.ratio = ratio;
    row.signed_pct = signed_pct;
    row.direct = direct;
    return row;
}

const ClassSummary &find(const std::vector<ClassSummary> &summaries, const std::string &name, const std::string &group)
{
    for (const auto &summary : summaries)
        if (summary.arc_class == name && summary.group == group)
            return summary;
    throw std::runtime_error("no class " + name + " " + group);
}

std::string json_with(const std::string &items)
{
    const std::string path = scratch_folder("report") + "/report.json";
    write_text(path, R"({"version": "1.6c", "checks": {"arcs": {"status": "pass", "items": [)" + items + "]}}}");
    return path;
}

const std::string delay_item =
    R"({"name": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/delay/A-Y/fall", "status": "pass", "table_ps": 105.0, "ngspice_ps": [100.0, 100.0]})";

}  // namespace

TEST(LibraryReport, ClassesOfTheSampleArcs)
{
    const Project &p = report_project();
    EXPECT_EQ(arc_class(p.cell(report_inverter), "A", "Y"), "negative-unate combinational");
    EXPECT_EQ(arc_class(p.cell(report_isolation), "A", "X"), "positive-unate combinational");
    EXPECT_EQ(arc_class(p.cell(report_isolation), "SLEEP", "X"), "isolation enable, positive unate");
    EXPECT_EQ(arc_class(p.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4"), "SLEEP", "X"), "isolation enable, negative unate");
    EXPECT_EQ(arc_class(p.cell("sky130_fd_sc_hd__lpflow_isobufsrc_4"), "A", "X"), "positive-unate combinational");
    expect_error([&] { arc_class(p.cell(report_isolation), "B", "X"); }, "Report", "no arc B to X");
    EXPECT_EQ(table_group("cell_fall"), "delays");
    EXPECT_EQ(table_group("rise_transition"), "transitions");
    EXPECT_EQ(table_group("rise_capacitance"), "");
}

TEST(LibraryReport, WorstEntryInBothOrders)
{
    const Project &p = report_project();
    const ValidationRow small = entry("cell_rise", "A", "Y", 0.5, 1.0), large = entry("cell_fall", "A", "Y", 0.7, -2.0);
    for (const auto &rows : {std::vector<ValidationRow>{small, large}, std::vector<ValidationRow>{large, small}}) {
        const auto summaries = summarise_validation({{&p.cell(report_inverter), rows}}, {}, false);
        const ClassSummary &delays = find(summaries, "negative-unate combinational", "delays");
        EXPECT_DOUBLE_EQ(delays.worst.ratio, 0.7);
        EXPECT_EQ(delays.worst.figure, "cell_fall");
        EXPECT_EQ(delays.predicted, 2);
        EXPECT_DOUBLE_EQ(delays.median_pct, -0.5);
        EXPECT_EQ(delays.histogram.counts[delays.histogram.bin(1.0)], 1);
        EXPECT_EQ(delays.histogram.counts[delays.histogram.bin(-2.0)], 1);
    }
}

// a class whose entries are all direct, and a class with no rows, keep their rows without a worst
TEST(LibraryReport, EmptyClassHasNoWorst)
{
    const Project &p = report_project();
    const auto summaries = summarise_validation(
        {{&p.cell(report_isolation), {entry("cell_rise", "A", "X", 2.0, 9.0, true), entry("cell_rise", "SLEEP", "X", 0.1, 0.1)}}}, {},
        false);
    const ClassSummary &direct_only = find(summaries, "positive-unate combinational", "delays");
    EXPECT_FALSE(direct_only.has_worst);
    EXPECT_EQ(direct_only.predicted, 0);
    EXPECT_EQ(direct_only.direct, 1);
    EXPECT_EQ(direct_only.histogram.total(), 0);
    const ClassSummary &no_rows = find(summaries, "isolation enable, positive unate", "transitions");
    EXPECT_FALSE(no_rows.has_worst);
    EXPECT_EQ(no_rows.predicted + no_rows.direct, 0);

    ReportInputs inputs;
    inputs.cells = {{&p.cell(report_isolation), {entry("cell_rise", "A", "X", 2.0, 9.0, true)}}};
    inputs.arcs = read_arcs_items(json_with(
        R"({"name": "sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/A-X/rise", "table_ps": 50.0, "ngspice_ps": [50.0, 50.0]})"));
    std::vector<std::pair<std::string, std::string>> svg;
    const std::string text = library_report(p, inputs, "figures", svg);
    EXPECT_NE(text.find("| positive-unate combinational | delays | tt | 0 | 1 | none predicted |"), std::string::npos) << text;
}

// the regression point is reported apart from the drawn points
TEST(LibraryReport, RegressionPointsApart)
{
    const Project &p = report_project();
    const std::vector<ValidationRow> rows{entry("cell_rise", "A", "Y", 0.9, 2.0, false, "tt_n40C_1v58"),
                                          entry("cell_rise", "A", "Y", 0.2, 0.5)};
    const std::set<std::string> regression{"tt_n40C_1v58"};
    EXPECT_DOUBLE_EQ(find(summarise_validation({{&p.cell(report_inverter), rows}}, regression, false),
                          "negative-unate combinational", "delays").worst.ratio, 0.2);
    EXPECT_DOUBLE_EQ(find(summarise_validation({{&p.cell(report_inverter), rows}}, regression, true),
                          "negative-unate combinational", "delays").worst.ratio, 0.9);
}

// 105 ps in the table against 100 ps simulated: 5%, a whole budget of 5% or 2 ps
TEST(LibraryReport, ArcsItemAgainstHandCalculation)
{
    const auto items = read_arcs_items(json_with(delay_item));
    ASSERT_EQ(items.size(), 1u);
    EXPECT_EQ(items[0].cell, report_inverter);
    EXPECT_EQ(items[0].corner, "tt_025C_1v80");
    EXPECT_EQ(items[0].from, "A");
    EXPECT_EQ(items[0].to, "Y");
    EXPECT_EQ(items[0].edge, "fall");
    EXPECT_DOUBLE_EQ(items[0].signed_pct, 5.0);
    EXPECT_DOUBLE_EQ(items[0].fraction, 1.0);

    // 30 ps against 31 ps: the 2 ps floor sets the budget
    const auto small = read_arcs_items(json_with(
        R"({"name": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/slew/A-Y/rise/between", "table_ps": 30.0, "ngspice_ps": [31.0, 31.0]})"));
    EXPECT_TRUE(small[0].between);
    EXPECT_NEAR(small[0].fraction, 0.5, 1e-12);
    EXPECT_NEAR(small[0].signed_pct, -100.0 / 31, 1e-12);
}

TEST(LibraryReport, WorstArcsItemInBothOrders)
{
    const std::string other =
        R"({"name": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/delay/A-Y/rise", "table_ps": 97.0, "ngspice_ps": [100.0, 100.0]})";
    for (const auto &items : {delay_item + ", " + other, other + ", " + delay_item}) {
        const auto summaries = summarise_arcs(report_project(), read_arcs_items(json_with(items)));
        ASSERT_EQ(summaries.size(), 1u);
        EXPECT_EQ(summaries[0].items, 2);
        EXPECT_DOUBLE_EQ(summaries[0].worst.fraction, 1.0);
        EXPECT_EQ(summaries[0].worst.edge, "fall");
        EXPECT_DOUBLE_EQ(summaries[0].median_pct, 1.0);
        EXPECT_FALSE(summaries[0].extrapolated);
    }
}

TEST(LibraryReport, ExtrapolatedCornerMarked)
{
    const auto summaries = summarise_arcs(report_project(), read_arcs_items(json_with(
        R"({"name": "sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/delay/A-Y/rise", "table_ps": 97.0, "ngspice_ps": [100.0, 100.0]})")));
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_TRUE(summaries[0].extrapolated);
}

TEST(LibraryReport, MissingOrGarbledSignoffReportFails)
{
    expect_error([] { read_arcs_items("/nonexistent/report.json"); }, "Report", "no signoff report");
    const std::string folder = scratch_folder("garbled");
    write_text(folder + "/cut.json", R"({"checks": {"arcs": {"items": [)");
    expect_error([&] { read_arcs_items(folder + "/cut.json"); }, "Report", "not JSON");
    write_text(folder + "/noarcs.json", R"({"checks": {"logic": {}}})");
    expect_error([&] { read_arcs_items(folder + "/noarcs.json"); }, "Report", "no arcs check");
    expect_error([] { read_arcs_items(json_with("")); }, "Report", "no items");
    expect_error([] { read_arcs_items(json_with(R"({"name": "x/tt_025C_1v80/capacitance/A", "status": "pass"})")); }, "Report",
                 "no delay or slew item");
    expect_error([] { read_arcs_items(json_with(R"({"name": "c/tt_025C_1v80/delay/AY/fall", "table_ps": 1, "ngspice_ps": [1]})")); },
                 "Report", "is not CELL/CORNER");
    expect_error([] { read_arcs_items(json_with(R"({"name": "c/tt_025C_1v80/delay/A-Y/fall", "table_ps": 1})")); }, "Report",
                 "no table_ps and ngspice_ps");
    expect_error([] { read_arcs_items(json_with(R"({"name": "c/tt_025C_1v80/delay/A-Y/fall", "table_ps": 1, "ngspice_ps": ["x"]})")); },
                 "Report", "garbled ngspice_ps");
    expect_error([] { read_arcs_items(json_with(R"({"name": "c/tt_025C_1v80/delay/A-Y/fall", "table_ps": 1, "ngspice_ps": [0, 0]})")); },
                 "Report", "simulated value");
}

namespace {

std::string json_with_reference(const std::string &items)
{
    const std::string path = scratch_folder("report") + "/report.json";
    write_text(path, R"({"version": "1.6c", "checks": {"reference": {"status": "pass", "items": [)" + items + "]}}}");
    return path;
}

std::string reference_item(const std::string &corner, const std::string &median)
{
    return R"({"name": ")" + corner + R"(/plain", "status": "pass", "text": ")" + median +
           R"( % (at most 25), the median of 2036 entries; sky130_fd_sc_hd__lpflow_inputiso1p_1 is furthest, at 24.1%", "gate": true})";
}

}  // namespace

// 25 - 19.125 = 5.875 points
TEST(LibraryReport, ReferenceMarginAgainstHandCalculation)
{
    const auto items = read_reference_items(json_with_reference(reference_item("ss_n40C_1v44", "19.125")));
    ASSERT_EQ(items.size(), 1u);
    EXPECT_EQ(items[0].corner, "ss_n40C_1v44");
    EXPECT_EQ(items[0].netlist, "plain");
    EXPECT_EQ(items[0].entries, 2036);
    EXPECT_DOUBLE_EQ(items[0].median_pct, 19.125);
    EXPECT_DOUBLE_EQ(items[0].bound_pct, 25);
    EXPECT_DOUBLE_EQ(items[0].margin(), 5.875);
}

TEST(LibraryReport, LeastReferenceMarginInBothOrders)
{
    const std::string a = reference_item("ss_100C_1v60", "22.3");
    const std::string b = reference_item("ss_n40C_1v44", "19.1");
    for (const auto &items : {read_reference_items(json_with_reference(a + "," + b)), read_reference_items(json_with_reference(b + "," + a))}) {
        EXPECT_EQ(least_margin(items).corner, "ss_100C_1v60");
        EXPECT_NEAR(least_margin(items).margin(), 2.7, 1e-9);
    }
    EXPECT_THROW(least_margin({}), Error);
}

TEST(LibraryReport, ReferenceSectionPrintsEveryCornerAndTheLeastMargin)
{
    const Project &p = report_project();
    ReportInputs inputs;
    inputs.cells = {{&p.cell(report_isolation), {entry("cell_rise", "A", "X", 0.5, 0.2)}}};
    inputs.arcs = read_arcs_items(json_with(delay_item));
    inputs.reference = read_reference_items(
        json_with_reference(reference_item("tt_025C_1v80", "12.668") + "," + reference_item("ss_100C_1v60", "22.3")));
    std::vector<std::pair<std::string, std::string>> svg;
    const std::string text = library_report(p, inputs, "figures", svg);
    EXPECT_NE(text.find("| tt_025C_1v80 | plain | 2036 | 12.67% | 25% | 12.33 points | pass |"), std::string::npos) << text;
    EXPECT_NE(text.find("| ss_100C_1v60 | plain | 2036 | 22.30% | 25% | 2.70 points | pass |"), std::string::npos) << text;
    EXPECT_NE(text.find("Least margin: 2.70 points, at ss_100C_1v60."), std::string::npos) << text;
}

TEST(LibraryReport, MissingOrGarbledReferenceFails)
{
    expect_error([] { read_reference_items(json_with(delay_item)); }, "Report", "no reference check");
    expect_error([] { read_reference_items(json_with_reference("")); }, "Report", "no items");
    expect_error([] { read_reference_items(json_with_reference(reference_item("ss_100C_1v60", "x22.3"))); }, "Report",
                 "not 'MEDIAN % (at most BOUND)");
    expect_error([] { read_reference_items(json_with_reference(R"({"name": "ss_100C_1v60", "status": "pass", "text": "1 % (at most 25), the median of 3 entries"})")); },
                 "Report", "is not CORNER/NETLIST");
    expect_error([] { read_reference_items(json_with_reference(R"({"name": "ss_100C_1v60/plain", "status": "pass"})")); }, "Report",
                 "without a name, a text or a status");
}

// Qcrit rows: the pulse shape stands where a related pin would, so they must stay out of the classes

namespace {

ValidationRow qcrit_row(const std::string &pulse, double load, double predicted, double simulated, bool direct = false,
                        const std::string &point = "tt_023C_1v67")
{
    ValidationRow row;
    row.process = "tt";
    row.point = point;
    row.figure = "qcrit";
    row.pin = "Y";
    row.related_pin = pulse;
    row.load = load;
    row.simulated = simulated;
    row.predicted = predicted;
    row.direct = direct;
    row.share = 0.4;
    row.ratio = std::fabs(predicted - simulated) / 0.4;
    row.signed_pct = 100 * (predicted - simulated) / simulated;
    return row;
}

}  // namespace

TEST(LibraryReport, QcritRowEntersNoTimingClass)
{
    const Project &p = report_project();
    const auto summaries = summarise_validation(
        {{&p.cell(report_inverter), {entry("cell_rise", "A", "Y", 0.5, 1.0), qcrit_row("I1", 0.002, 3.0, 2.0)}}}, {}, false);
    int compared = 0;
    for (const auto &summary : summaries)
        compared += summary.compared;
    EXPECT_EQ(compared, 1);
    EXPECT_EQ(find(summaries, "negative-unate combinational", "delays").histogram.total(), 1);
}

TEST(LibraryReport, QcritWorstInBothOrders)
{
    const Project &p = report_project();
    const ValidationRow small = qcrit_row("I1", 0.002, 2.01, 2.0), large = qcrit_row("I1", 0.002, 2.03, 2.0, false, "tt_n40C_1v58");
    const ValidationRow negative = qcrit_row("I1", 0.002, 1.95, 2.0, false, "tt_100C_1v50");
    const ValidationRow positive = qcrit_row("I1", 0.002, 2.04, 2.0, false, "tt_060C_1v90");
    const std::vector<std::pair<std::vector<ValidationRow>, std::string>> cases{
        {{small, large}, "tt_n40C_1v58"}, {{large, small}, "tt_n40C_1v58"},
        {{positive, negative}, "tt_100C_1v50"}, {{negative, positive}, "tt_100C_1v50"}};
    for (const auto &[rows, point] : cases) {
        const auto summaries = summarise_qcrit({{&p.cell(report_inverter), rows}});
        ASSERT_EQ(summaries.size(), 1u);
        EXPECT_TRUE(summaries[0].has_worst);
        EXPECT_EQ(summaries[0].worst.point, point);
        EXPECT_EQ(summaries[0].worst_cell, report_inverter);
        EXPECT_EQ(summaries[0].predicted, 2);
    }
}

// 2.24 fC predicted against 2.20 fC: 0.04 fC, on the edge of the bin 0.04 to 0.06 and so in it; the
// direct row is counted apart
TEST(LibraryReport, QcritBinAndWorstAgainstHandCalculation)
{
    const Histogram bins = qcrit_histogram();
    EXPECT_EQ(bins.bins(), 12);
    EXPECT_EQ(bins.bin(-0.1), 1);
    EXPECT_EQ(bins.bin(0.0), 6);
    EXPECT_EQ(bins.bin(0.1), 11);
    EXPECT_EQ(bins.label(6), "0.00 to 0.02");
    EXPECT_EQ(bins.label(8), "0.04 to 0.06");

    const Project &p = report_project();
    const std::vector<ValidationRow> rows{qcrit_row("I2", 0.010, 2.24, 2.20), qcrit_row("I2", 0.010, 2.0, 2.5, true)};
    const auto summaries = summarise_qcrit({{&p.cell(report_inverter), rows}});
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_EQ(summaries[0].pulse, "I2");
    EXPECT_EQ(summaries[0].predicted, 1);
    EXPECT_EQ(summaries[0].direct, 1);
    EXPECT_NEAR(summaries[0].worst.predicted - summaries[0].worst.simulated, 0.04, 1e-12);
    EXPECT_EQ(summaries[0].histogram.total(), 1);
    EXPECT_EQ(summaries[0].histogram.counts[8], 1);
}

namespace {

// report.json with a spec check, and spec/values.csv beside it with a qcrit_error row at every corner of
// the project but skip
std::string bench_folder(const std::string &items, const std::string &skip = "", const std::string &extra = "")
{
    const std::string folder = scratch_folder("qcrit-bench");
    write_text(folder + "/report.json", R"({"version": "1.6c", "checks": {"spec": {"status": "pass", "items": [)" + items + "]}}}");
    std::string values = "row,where,value,unit,netlist\nqcrit_error_other,tt_025C_1v80,9,fC,configured\n";
    double value = 0.0123;
    for (const auto &corner : report_project().corners) {
        if (corner.name != skip)
            values += "qcrit_error," + corner.name + "," + std::to_string(value) + ",fC,configured\n";
        value += 0.001;
    }
    make_dirs(folder + "/spec");
    write_text(folder + "/spec/values.csv", values + extra);
    return folder + "/report.json";
}

const std::string qcrit_item =
    R"({"name": "qcrit_error", "status": "pass", "text": "0.0223 (at most 0.5) at ff_150C_1v95; 11 values from 0.0123 to 0.0223"})";

}  // namespace

TEST(LibraryReport, QcritBenchTableFromValuesAndReport)
{
    const Project &p = report_project();
    const QcritBench bench = read_qcrit_bench(p, bench_folder(qcrit_item));
    ASSERT_EQ(bench.rows.size(), p.corners.size());
    EXPECT_EQ(bench.status, "pass");
    EXPECT_EQ(bench.rows[0].corner, p.corners[0].name);
    EXPECT_NEAR(bench.rows[0].worst_fc, 0.0123, 1e-12);
    for (const auto &row : bench.rows)
        EXPECT_EQ(row.extrapolated, p.corner(row.corner).temp > p.extrapolated_above) << row.corner;

    ReportInputs inputs;
    inputs.cells = {{&p.cell(report_inverter), {entry("cell_rise", "A", "Y", 0.5, 0.2), qcrit_row("I1", 0.002, 2.24, 2.20),
                                                qcrit_row("I1", 0.002, 2.0, 2.5, true)}},
                    {&p.cell(report_isolation), {entry("cell_rise", "A", "X", 0.5, 0.2)}}};
    inputs.arcs = read_arcs_items(json_with(delay_item));
    inputs.qcrit_bench = bench;
    inputs.report_json = "build/signoff/sample/report.json";
    std::vector<std::pair<std::string, std::string>> svg;
    const std::string text = library_report(p, inputs, "figures", svg);
    EXPECT_NE(text.find("| tt | I1 | 2 | 1 | 1 | 0.0400 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_023C_1v67 | 2.2400 | 2.2000 |"),
              std::string::npos) << text;
    EXPECT_NE(text.find("| tt | I1 | 2 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |"), std::string::npos) << text;
    EXPECT_NE(text.find("Cells without Qcrit rows: sky130_fd_sc_hd__lpflow_inputiso1p_1."), std::string::npos) << text;
    EXPECT_NE(text.find("![Qcrit tt](figures/qcrit_tt.svg)"), std::string::npos) << text;
    EXPECT_NE(text.find("build/signoff/sample/spec/values.csv"), std::string::npos) << text;
    EXPECT_NE(text.find("| tt_025C_1v80 | configured | 0.0123 | no |"), std::string::npos) << text;
    EXPECT_NE(text.find("| tt_150C_1v80 | configured | 0.0163 | yes |"), std::string::npos) << text;
    bool chart = false;
    for (const auto &[file, content] : svg)
        chart = chart || (file == "qcrit_tt.svg" && content.find("0.04 to 0.06") != std::string::npos);
    EXPECT_TRUE(chart);
}

TEST(LibraryReport, MissingOrGarbledQcritBenchFails)
{
    const Project &p = report_project();
    const std::string missing = bench_folder(qcrit_item);
    std::remove(spec_values_path(missing).c_str());
    expect_error([&] { read_qcrit_bench(p, missing); }, "Report", "no spec values");
    expect_error([&] { read_qcrit_bench(p, bench_folder(qcrit_item, "", "qcrit_error,tt_025C_1v80,0.01,fC\n")); }, "Report",
                 "is not ROW,WHERE,VALUE,UNIT,NETLIST");
    expect_error([&] { read_qcrit_bench(p, bench_folder(qcrit_item, "", "qcrit_error,tt_025C_1v80,0.01x,fC,configured\n")); },
                 "Report", "not a magnitude in fC");
    expect_error([&] { read_qcrit_bench(p, bench_folder(qcrit_item, "", "qcrit_error,nokit_025C_1v80,0.01,fC,configured\n")); },
                 "Report", "not a corner of the project");
    expect_error([&] { read_qcrit_bench(p, bench_folder(R"({"name": "area", "status": "pass", "text": "1"})")); }, "Report",
                 "no qcrit_error item");
    expect_error([&] { read_qcrit_bench(p, bench_folder(qcrit_item, "ss_n40C_1v44")); }, "Report",
                 "no qcrit_error row at ss_n40C_1v44");
}
