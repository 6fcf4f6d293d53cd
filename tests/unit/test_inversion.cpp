#include "inversion/crossover.h"
#include "measure/characteriser.h"
#include "inversion/direct.h"
#include "inversion/inversion.h"
#include "report/library_report.h"
#include "spice/circuits.h"
#include "spice/ngspice.h"
#include "surrogate/fit.h"

#include "expect_error.h"
#include "project_copy.h"
#include "project_paths.h"
#include "scratch.h"

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <filesystem>

using namespace amtis;

namespace {

const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

// a delay whose values at 125 C and -40 C cross at 1.70 V: only its v t term tells them apart
double planted(double vdd, double temp) { return 0.30 - 0.10 * (vdd - 1.50) + 0.0004 * (temp - 40) * (1.70 - vdd); }

TrainingGrid grid() { return {{1.35, 1.47, 1.56, 1.65, 1.76, 1.87, 2.00}, {-45, 0, 45, 100, 150}}; }

std::vector<Sample> samples(const std::function<double(double, double)> &delay)
{
    std::vector<Sample> result;
    for (double vdd : grid().vdds)
        for (double temp : grid().temps)
            result.push_back({vdd, temp, delay(vdd, temp)});
    return result;
}

Surface linear_surface(const std::function<double(double, double)> &delay)
{
    return fit_form(grid(), samples(delay), Form{Transform::linear, Coordinate::vdd, 0}, 0);
}

std::function<double(double)> hot_less_cold_of(const Surface &surface)
{
    return [surface](double vdd) { return surface.predict(vdd, inversion_hot) - surface.predict(vdd, inversion_cold); };
}

ValidationRow validation_row(const std::string &point, double simulated, double predicted)
{
    ValidationRow row;
    row.process = "tt";
    row.point = point;
    row.figure = "cell_fall";
    row.pin = "Y";
    row.related_pin = "A";
    row.slew = 0.2;
    row.load = 0.01;
    row.simulated = simulated;
    row.predicted = predicted;
    return row;
}

EntryModel fall_entry(const Surface &surface)
{
    EntryModel entry;
    entry.figure = "cell_fall";
    entry.pin = "Y";
    entry.related_pin = "A";
    entry.slew = 0.2;
    entry.load = 0.01;
    entry.surface = surface;
    return entry;
}

// the planted entry of both tables and its direct runs at the ends of the tt domain, crossing at 1.702 V
struct PlantedArc {
    ProcessModel model;
    DirectArc direct;
    double slope = 0;
};

PlantedArc planted_arc()
{
    PlantedArc arc;
    arc.model.process = "tt";
    arc.model.entries.push_back(fall_entry(linear_surface(planted)));
    EntryModel rise = arc.model.entries.back();
    rise.figure = "cell_rise";
    arc.model.entries.push_back(rise);

    DirectArc &direct = arc.direct;
    direct.process = "tt";
    direct.arc = Arc{"A", "Y", "negative_unate", "combinational", {}};
    direct.low = 1.40;
    direct.high = 1.95;
    direct.at_low = {1.40, {planted(1.40, 125), planted(1.40, 125), 0.1, 0.1}, {planted(1.40, -40), planted(1.40, -40), 0.1, 0.1}};
    direct.at_high = {1.95, {planted(1.95, 125), planted(1.95, 125), 0.1, 0.1}, {planted(1.95, -40), planted(1.95, -40), 0.1, 0.1}};
    direct.fall = {1.702};
    arc.slope = std::fabs(std::log(planted(1.95, 125) / planted(1.95, -40)) - std::log(planted(1.40, 125) / planted(1.40, -40))) / 0.55;
    return arc;
}

// both tables' validation rows at one point, with the relative error given
std::vector<ValidationRow> both_tables(double error)
{
    ValidationRow fall = validation_row("tt_023C_1v67", 0.100, 0.100 * (1 + error));
    ValidationRow rise = fall;
    rise.figure = "cell_rise";
    return {fall, rise};
}

}  // namespace

// root finder

TEST(Inversion, RootOfPlantedSurface)
{
    const Surface surface = linear_surface(planted);
    const auto roots = surface_roots(hot_less_cold_of(surface), 1.25, 2.10);
    ASSERT_EQ(roots.size(), 1u);
    EXPECT_NEAR(roots[0], 1.70, 1e-4);
}

TEST(Inversion, RootsOfTwoSignChangesAndNone)
{
    const auto two = surface_roots([](double v) { return (v - 1.5) * (v - 1.8); }, 1.4, 1.9);
    ASSERT_EQ(two.size(), 2u);
    EXPECT_NEAR(two[0], 1.5, 1e-5);
    EXPECT_NEAR(two[1], 1.8, 1e-5);
    EXPECT_TRUE(surface_roots([](double v) { return v - 2.5; }, 1.4, 1.9).empty());
    expect_error([] { surface_roots([](double) { return std::nan(""); }, 1.4, 1.9); }, "Inversion", "not finite");
    expect_error([] { surface_roots([](double v) { return v; }, 1.9, 1.4); }, "Inversion", "no range");
}

// a separable surface, with no term coupling VDD and T, has the same hot less cold difference at every
// VDD, so it cannot carry the planted crossover that the family fits
TEST(Inversion, CouplingTermsCarryTheCrossover)
{
    const auto points = samples(planted);
    Eigen::MatrixXd design(points.size(), 5);
    Eigen::VectorXd values(points.size());
    for (size_t k = 0; k < points.size(); ++k) {
        const double v = points[k].vdd, t = points[k].temp;
        design.row(k) << 1, v, t, v * v, t * t;
        values(k) = points[k].value;
    }
    const Eigen::VectorXd b = design.colPivHouseholderQr().solve(values);
    const auto separable = [&](double v, double t) { return b(0) + b(1) * v + b(2) * t + b(3) * v * v + b(4) * t * t; };
    EXPECT_TRUE(surface_roots([&](double v) { return separable(v, inversion_hot) - separable(v, inversion_cold); }, 1.25, 2.10).empty());

    const Surface best = fit_entry(grid(), points, FigureKind::delay, 0.05, Share{}, "planted");
    const auto roots = surface_roots(hot_less_cold_of(best), 1.25, 2.10);
    ASSERT_EQ(roots.size(), 1u);
    EXPECT_NEAR(roots[0], 1.70, 0.002);
}

// bisection of the direct runs

TEST(Inversion, BisectionNarrowsToTolerance)
{
    int asked = 0;
    const auto roots = bisect_roots([&](double v) { ++asked; return 1.6623 - v; }, {1.25, 1.40, 1.95, 2.10}, inversion_tolerance);
    ASSERT_EQ(roots.size(), 1u);
    EXPECT_NEAR(roots[0], 1.6623, 0.5 * inversion_tolerance);
    // four bracket points, then 0.55 V halved to no more than 5 mV
    EXPECT_EQ(asked, 4 + 7);
}

TEST(Inversion, BisectionAsksOnlyAtTheResolution)
{
    bool off_grid = false;
    bisect_roots([&](double v) {
        off_grid |= std::fabs(v / inversion_resolution - std::round(v / inversion_resolution)) > 1e-6;
        return v - 1.71234;
    }, {1.40, 1.95}, inversion_tolerance);
    EXPECT_FALSE(off_grid);
}

TEST(Inversion, BisectionFindsOneRootInEachChangingInterval)
{
    const auto roots = bisect_roots([](double v) { return (v - 1.30) * (v - 2.00); }, {1.25, 1.40, 1.95, 2.10}, inversion_tolerance);
    ASSERT_EQ(roots.size(), 2u);
    EXPECT_NEAR(roots[0], 1.30, 0.0025);
    EXPECT_NEAR(roots[1], 2.00, 0.0025);
    EXPECT_TRUE(bisect_roots([](double v) { return v + 1; }, {1.25, 1.40, 1.95, 2.10}, inversion_tolerance).empty());
}

TEST(Inversion, BisectionRefusesBadBracket)
{
    expect_error([] { bisect_roots([](double v) { return v; }, {1.4}, 0.005); }, "Inversion", "two points");
    expect_error([] { bisect_roots([](double v) { return v; }, {1.9, 1.4}, 0.005); }, "Inversion", "do not rise");
    expect_error([] { bisect_roots([](double) { return std::nan(""); }, {1.4, 1.9}, 0.005); }, "Inversion", "not finite");
}

// window and slope, by hand: |ln(0.9/1.0) - ln(1.1/1.0)| / 0.5 V = 0.4013 per volt, and 2 x 1% / 0.4 = 50 mV

TEST(Inversion, SlopeAndWindowByHand)
{
    EXPECT_NEAR(ratio_slope(1.40, 1.1, 1.0, 1.90, 0.9, 1.0), 0.40134, 1e-4);
    EXPECT_NEAR(ratio_slope(1.40, 0.9, 1.0, 1.90, 1.1, 1.0), 0.40134, 1e-4);
    EXPECT_DOUBLE_EQ(crossover_window(0.01, 0.4), 0.05);
    EXPECT_DOUBLE_EQ(crossover_window(0.001, 0.4), 0.005);
    EXPECT_DOUBLE_EQ(crossover_window(0.00101, 0.4), 0.00505);
    expect_error([] { ratio_slope(1.40, -0.01, 1.0, 1.90, 0.9, 1.0); }, "Inversion", "at or below zero");
    expect_error([] { crossover_window(0.01, 0); }, "Inversion", "no width");
    expect_error([] { crossover_window(std::nan(""), 0.4); }, "Inversion", "not a finite");
}

// verdicts, on the tt domain 1.40 V to 1.95 V with a 20 mV window

TEST(Inversion, ModelRootJustInsideTheWindowOnBothSides)
{
    EXPECT_EQ(judge_crossovers({1.6799}, {1.66}, 1.40, 1.95, 0.02).verdict, "match");
    EXPECT_EQ(judge_crossovers({1.6401}, {1.66}, 1.40, 1.95, 0.02).verdict, "match");
    EXPECT_EQ(judge_crossovers({1.6401}, {1.66}, 1.40, 1.95, 0.02).misses, 0);
}

TEST(Inversion, ModelRootJustOutsideTheWindowOnBothSides)
{
    const CrossoverVerdict above = judge_crossovers({1.6801}, {1.66}, 1.40, 1.95, 0.02);
    EXPECT_EQ(above.verdict, "miss");
    EXPECT_EQ(above.misses, 2);
    const CrossoverVerdict below = judge_crossovers({1.6399}, {1.66}, 1.40, 1.95, 0.02);
    EXPECT_EQ(below.verdict, "miss");
    EXPECT_EQ(below.misses, 2);
}

TEST(Inversion, DirectJustInsideEachEndWithModelInTheMargin)
{
    const CrossoverVerdict low = judge_crossovers({1.385}, {1.401}, 1.40, 1.95, 0.02);
    EXPECT_EQ(low.verdict, "match");
    EXPECT_EQ(low.misses, 0);
    EXPECT_EQ(low.crossovers, 1);
    const CrossoverVerdict high = judge_crossovers({1.965}, {1.949}, 1.40, 1.95, 0.02);
    EXPECT_EQ(high.verdict, "match");
    EXPECT_EQ(high.misses, 0);
    EXPECT_EQ(high.crossovers, 1);
}

TEST(Inversion, DirectJustInsideEachEndWithNoModelRoot)
{
    const CrossoverVerdict low = judge_crossovers({}, {1.401}, 1.40, 1.95, 0.02);
    EXPECT_EQ(low.verdict, "miss");
    EXPECT_EQ(low.misses, 1);
    const CrossoverVerdict high = judge_crossovers({}, {1.949}, 1.40, 1.95, 0.02);
    EXPECT_EQ(high.verdict, "miss");
    EXPECT_EQ(high.misses, 1);
}

TEST(Inversion, ModelRootWhereDirectHasNone)
{
    const CrossoverVerdict verdict = judge_crossovers({1.70}, {}, 1.40, 1.95, 0.02);
    EXPECT_EQ(verdict.verdict, "miss");
    EXPECT_EQ(verdict.misses, 1);
    EXPECT_EQ(verdict.crossovers, 0);
}

TEST(Inversion, CrossoversOnlyInTheMarginAreNotCounted)
{
    const CrossoverVerdict margin = judge_crossovers({1.955}, {1.965}, 1.40, 1.95, 0.02);
    EXPECT_EQ(margin.verdict, "margin");
    EXPECT_EQ(margin.misses, 0);
    EXPECT_EQ(margin.crossovers, 0);
    EXPECT_EQ(judge_crossovers({}, {1.39}, 1.40, 1.95, 0.02).verdict, "margin");
    EXPECT_EQ(judge_crossovers({}, {}, 1.40, 1.95, 0.02).verdict, "none");
    // past the widened domain, neither is judged
    EXPECT_EQ(judge_crossovers({1.9701}, {1.30}, 1.40, 1.95, 0.02).verdict, "none");
}

// picks

TEST(Inversion, WorstPickInBothOrders)
{
    EXPECT_EQ(pick_worst({0.010, 0.020}), 1u);
    EXPECT_EQ(pick_worst({0.020, 0.010}), 0u);
    EXPECT_EQ(pick_worst({0.020, 0.020}), 0u);
    expect_error([] { pick_worst({}); }, "Inversion", "no values");
}

TEST(Inversion, LeastDistancePickInBothOrders)
{
    EXPECT_EQ(pick_nearest({1.60, 1.70}, 1.68), 1u);
    EXPECT_EQ(pick_nearest({1.70, 1.60}, 1.68), 0u);
    EXPECT_EQ(pick_nearest({1.66, 1.70}, 1.68), 0u);
    expect_error([] { pick_nearest({}, 1.68); }, "Inversion", "no roots");
}

TEST(Inversion, EntryErrorPicksWorstPointInBothOrders)
{
    const EntryModel entry = fall_entry(linear_surface(planted));
    const ValidationRow small = validation_row("tt_023C_1v67", 0.100, 0.1005);
    const ValidationRow large = validation_row("tt_087C_1v54", 0.200, 0.2030);
    std::string point;
    EXPECT_NEAR(entry_error({small, large}, "tt", entry, point), 0.015, 1e-12);
    EXPECT_EQ(point, "tt_087C_1v54");
    EXPECT_NEAR(entry_error({large, small}, "tt", entry, point), 0.015, 1e-12);
    EXPECT_EQ(point, "tt_087C_1v54");

    // a marked entry's rows count as well, and another process's do not
    ValidationRow marked = validation_row("tt_002C_1v61", 0.100, 0.1040);
    marked.direct = true;
    ValidationRow other = validation_row("ss_023C_1v58", 0.100, 0.2000);
    other.process = "ss";
    EXPECT_NEAR(entry_error({small, marked, other}, "tt", entry, point), 0.04, 1e-12);
    EXPECT_EQ(point, "tt_002C_1v61");
    expect_error([&] { entry_error({other}, "tt", entry, point); }, "Inversion", "no row");
    expect_error([&] { entry_error({validation_row("tt_023C_1v67", 0, 0.001)}, "tt", entry, point); }, "Inversion", "0 ns");
}

// one table through the whole judgement: the planted surface crosses at 1.70 V, the direct runs at 1.702 V
TEST(Inversion, ArcJudgedFromSurfaceValidationAndDirectRuns)
{
    const PlantedArc arc = planted_arc();
    const auto rows = judge_arc(inverter, arc.model, both_tables(0.005), arc.direct, 0.2, 0.01);
    ASSERT_EQ(rows.size(), 2u);
    const InversionRow &fall = rows[1];
    EXPECT_EQ(fall.table, "cell_fall");
    ASSERT_EQ(fall.model.size(), 1u);
    EXPECT_NEAR(fall.model[0], 1.70, 1e-4);
    EXPECT_NEAR(fall.slope, arc.slope, 1e-9);
    EXPECT_NEAR(fall.window, std::max(2 * 0.005 / arc.slope, 0.005), 1e-9);
    EXPECT_FALSE(fall.beyond_reach);
    EXPECT_EQ(fall.judged.verdict, "match");
    EXPECT_EQ(fall.judged.crossovers, 1);
    // the model root of the rise table has no direct partner
    EXPECT_EQ(rows[0].judged.verdict, "miss");
    expect_error([&] { judge_arc(inverter, arc.model, {}, arc.direct, 0.2, 0.01); }, "Inversion", "no row");
}

// a window just past the 150 mV that the direct runs reach is marked, one just inside is not
TEST(Inversion, WindowJustPastTheReach)
{
    const PlantedArc arc = planted_arc();
    const auto past = judge_arc(inverter, arc.model, both_tables(0.1501 * arc.slope / 2), arc.direct, 0.2, 0.01);
    EXPECT_TRUE(past[1].beyond_reach);
    EXPECT_NEAR(past[1].window, 0.1501, 1e-6);
    const auto inside = judge_arc(inverter, arc.model, both_tables(0.1499 * arc.slope / 2), arc.direct, 0.2, 0.01);
    EXPECT_FALSE(inside[1].beyond_reach);
    EXPECT_EQ(inside[1].judged.verdict, "match");
}

// files

TEST(Inversion, CsvRoundTripAndGarbledInput)
{
    InversionRow row;
    row.cell = inverter;
    row.from = "A";
    row.to = "Y";
    row.table = "cell_fall";
    row.process = "tt";
    row.low = 1.40;
    row.high = 1.95;
    row.error = 0.0012;
    row.error_point = "tt_023C_1v67";
    row.slope = 0.2;
    row.window = 0.012;
    row.model = {1.6591};
    row.direct = {1.6644};
    row.judged.verdict = "match";
    row.judged.crossovers = 1;
    const std::string folder = scratch_folder("inversion-csv");
    write_text(folder + "/a.csv", inversion_csv({row}, "digest"));
    const auto read = read_inversion(folder + "/a.csv", "digest");
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read[0].judged.verdict, "match");
    EXPECT_NEAR(read[0].direct.at(0), 1.6644, 1e-9);

    expect_error([&] { read_inversion(folder + "/a.csv", "another"); }, "Inversion", "another model");
    expect_error([&] { read_inversion(folder + "/none.csv", "digest"); }, "Inversion", "no inversion results");
    std::string text = inversion_csv({row}, "digest");
    write_text(folder + "/open.csv", text.substr(0, text.find("end,")));
    expect_error([&] { read_inversion(folder + "/open.csv", "digest"); }, "Inversion", "no closing row");
    std::string garbled = text;
    garbled.replace(garbled.find(",match,"), 7, ",maybe,");
    write_text(folder + "/verdict.csv", garbled);
    expect_error([&] { read_inversion(folder + "/verdict.csv", "digest"); }, "Inversion", "garbled line");
    garbled = text;
    garbled.replace(garbled.find("1.6644"), 6, "1.66x4");
    write_text(folder + "/number.csv", garbled);
    expect_error([&] { read_inversion(folder + "/number.csv", "digest"); }, "Inversion", "garbled number");
}

TEST(Inversion, ReportTableGivesCrossoverOrSign)
{
    InversionRow crossing;
    crossing.cell = inverter;
    crossing.from = "A";
    crossing.to = "Y";
    crossing.table = "cell_fall";
    crossing.process = "tt";
    crossing.window = 0.0118;
    crossing.model = {1.6591};
    crossing.direct = {1.6644};
    crossing.judged.verdict = "match";
    crossing.judged.crossovers = 1;
    InversionRow flat = crossing;
    flat.table = "cell_rise";
    flat.model.clear();
    flat.direct.clear();
    flat.model_sign = flat.direct_sign = "-";
    flat.judged = CrossoverVerdict{"none", 0, 0, {}, {}};
    const std::string text = inversion_section({crossing, flat});
    EXPECT_NE(text.find("| " + inverter + " | A to Y | cell_fall | tt | 1.6591 V | 1.6644 V | 11.8 mV | match |"), std::string::npos)
        << text;
    EXPECT_NE(text.find("| cell_rise | tt | none, faster at 125 C | none, faster at 125 C |"), std::string::npos) << text;
    EXPECT_NE(text.find("2 tables of 1 arcs, 1 direct crossovers inside the domain, 0 misses."), std::string::npos) << text;
}

// the bench fails before any run where a cell names no inversion entry or has no validation file

TEST(Inversion, BenchRefusesCellWithoutEntry)
{
    // isobufsrc_4 names no grid, which a cell without an entry may not
    const std::string root = copy_project_with(
        "# a direct scan here crosses for A to X cell_fall near 1.82 V at ff and in no other table\n"
        "inversion = { slew = 0.100, load = 0.050 }\n",
        "");
    const Project project = load_project(root);
    expect_error([&] { inversion_bench(project, {"sky130_fd_sc_hd__lpflow_isobufsrc_4"}); }, "Inversion", "names no inversion entry");
}

TEST(Inversion, BenchRefusesMissingValidationFile)
{
    const std::string root = copy_project_with("inversion = { slew = 0.200, load = 0.010 }", "inversion = { slew = 0.200, load = 0.010 }");
    const Project project = load_project(root);
    expect_error([&] { inversion_bench(project, {inverter}); }, "Inversion", "has no validation file");
    expect_error([&] { inversion_bench(project, {}); }, "Usage", "no cell");
}

// the direct crossover of the inverter's cell_fall at tt, bisected on the one-instance circuit, against a
// scan at 10 mV steps over 60 mV of the named tt grid's row on the training circuit, in a session of its
// own; a bench that has no runs to read fails rather than running them
TEST(Ngspice, InversionBisectionAgainstScan)
{
    Project project = load_project(source_folder());
    for (auto it = project.processes.begin(); it != project.processes.end();)
        it = it->first == "tt" ? std::next(it) : project.processes.erase(it);
    const Cell &cell = project.cell(inverter);
    const ProcessIndex index{cell.start_grids.at("tt").slews, cell.start_grids.at("tt").loads, 3.0};
    const std::string runs = scratch_folder("inversion-runs");
    expect_error([&] { direct_inversion(project, cell, {{"tt", index}}, runs, false); }, "Inversion", "no direct inversion runs");
    const DirectOutcome outcome = direct_inversion(project, cell, {{"tt", index}}, runs);
    EXPECT_FALSE(outcome.reused);
    const DirectOutcome again = direct_inversion(project, cell, {{"tt", index}}, runs, false);
    EXPECT_TRUE(again.reused);
    ASSERT_EQ(again.arcs.size(), 1u);
    EXPECT_EQ(again.arcs[0].fall, outcome.arcs[0].fall);
    EXPECT_EQ(again.arcs[0].rise, outcome.arcs[0].rise);
    ASSERT_EQ(outcome.arcs.size(), 1u);
    ASSERT_EQ(outcome.arcs[0].fall.size(), 1u);
    const double bisected = outcome.arcs[0].fall[0];
    ASSERT_GT(bisected, 1.45);
    ASSERT_LT(bisected, 1.90);

    const Settings settings;
    const Corner first{"scan", "tt", 1.8, inversion_hot};
    const std::string folder = scratch_folder("inversion-scan");
    auto session = open_session(project, cell, "scan", {"tt"}, settings, folder);
    Circuits circuits(*session, bench_vdd);
    const auto thresholds = kit_thresholds(project, {first});
    const double start = std::round(bisected * 100) / 100 - 0.03;
    std::vector<double> vdds, differences;
    for (int k = 0; k <= 6; ++k) {
        const double vdd = start + 0.01 * k;
        const Corner hot{"scan_hot_" + std::to_string(k), "tt", vdd, inversion_hot};
        const Corner cold{"scan_cold_" + std::to_string(k), "tt", vdd, inversion_cold};
        Characteriser characteriser(project, cell, {hot, cold}, thresholds, settings, *session, &circuits);
        const auto rows = characteriser.rows_at({{"A", cell.inversion_slew, index.loads}}, index.slope, false);
        double at_hot = 0, at_cold = 0;
        for (const auto &row : rows)
            if (row.figure == "cell_fall" && std::fabs(row.load - cell.inversion_load) < 1e-12)
                (row.point == hot.name ? at_hot : at_cold) = row.value;
        ASSERT_GT(at_hot, 0);
        ASSERT_GT(at_cold, 0);
        vdds.push_back(vdd);
        differences.push_back(at_hot - at_cold);
    }
    session->close();

    double scanned = 0;
    int changes = 0;
    for (size_t k = 0; k + 1 < vdds.size(); ++k)
        if ((differences[k] < 0) != (differences[k + 1] < 0)) {
            ++changes;
            scanned = vdds[k] + (vdds[k + 1] - vdds[k]) * differences[k] / (differences[k] - differences[k + 1]);
        }
    ASSERT_EQ(changes, 1) << "the scan from " << start << " V holds no single crossover";
    std::printf("cell_fall A to Y at tt: bisection %.4f V, scan %.4f V\n", bisected, scanned);
    EXPECT_NEAR(bisected, scanned, 0.003) << "bisection " << bisected << " V, scan " << scanned << " V";
}

// a process whose every locked corner leaves the cell out of the library is not counted by the bench;
// one corner still holding the cell keeps it counted
TEST(Inversion, ProcessLeftOutAtEveryCorner)
{
    const Project project = load_project(source_folder());
    auto rows = [](std::vector<std::string> keys) {
        std::vector<PendingRow> list;
        int line = 0;
        for (auto &key : keys)
            list.push_back({key, "left out in this test, 1.1 times the window", ++line});
        return list;
    };
    const std::vector<PendingRow> all_ss = rows({"lpflow:liberty:" + buffer + "/ss_100C_1v60/present", "lpflow:liberty:" + buffer +
                                                 "/ss_n40C_1v44/present", "lpflow:liberty:" + buffer + "/ss_150C_1v60/present"});
    const PendingRow *left = process_left_out(project, all_ss, "lpflow", buffer, "ss");
    ASSERT_NE(left, nullptr);
    EXPECT_EQ(left->line, 1);
    EXPECT_EQ(process_left_out(project, all_ss, "lpflow", buffer, "tt"), nullptr);
    EXPECT_EQ(process_left_out(project, all_ss, "sample", buffer, "ss"), nullptr);
    EXPECT_EQ(process_left_out(project, all_ss, "lpflow", inverter, "ss"), nullptr);
    // two of the three ss corners
    const std::vector<PendingRow> two(all_ss.begin(), all_ss.begin() + 2);
    EXPECT_EQ(process_left_out(project, two, "lpflow", buffer, "ss"), nullptr);
    EXPECT_EQ(process_left_out(project, {all_ss[2], all_ss[0]}, "lpflow", buffer, "ss"), nullptr);
    // a pattern over the process's corners, and the configuration's wildcard
    EXPECT_NE(process_left_out(project, rows({"*:liberty:" + buffer + "/ss_*/present"}), "lpflow", buffer, "ss"), nullptr);
    EXPECT_NE(process_left_out(project, rows({"*:liberty:" + buffer + "/ss_*/present"}), "", buffer, "ss"), nullptr);
    EXPECT_EQ(process_left_out(project, rows({"*:liberty:" + buffer + "/ss_1*/present"}), "lpflow", buffer, "ss"), nullptr);
}
