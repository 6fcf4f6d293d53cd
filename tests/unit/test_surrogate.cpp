#include "common/config.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"
#include "surrogate/corner.h"
#include "surrogate/model.h"
#include "surrogate/validation.h"

#include "expect_error.h"
#include "max_capacitance_rows.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <tuple>
#include <vector>

using namespace amtis;

namespace {

const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

const Project &project()
{
    static const Project loaded = load_project(source_folder());
    return loaded;
}

Corner at(const std::string &name, double vdd, double temp) { return {name, "tt", vdd, temp}; }

// training rows of the inverter on a 2 by 2 index, every entry a smooth function of VDD and T
std::vector<ResultRow> training_rows(const std::function<double(double, double, double)> &delay)
{
    const Process &process = project().process("tt");
    std::vector<ResultRow> rows{{"tt", "ns_per_pf", "", "", 0, 0, 3.2}};
    for (const auto &point : process.training()) {
        const double v = point.vdd, t = point.temp;
        for (double slew : {0.01, 1.5})
            rows.push_back({point.name, "index_slew", "", "", slew, 0, slew});
        for (double load : {0.0005, 0.4})
            rows.push_back({point.name, "index_load", "", "", 0, load, load});
        for (double slew : {0.01, 1.5})
            for (double load : {0.0005, 0.4}) {
                const double scale = 1 + 8 * load + slew;
                rows.push_back({point.name, "cell_rise", "Y", "A", slew, load, delay(v, t, scale)});
                rows.push_back({point.name, "cell_fall", "Y", "A", slew, load, 0.8 * delay(v, t, scale)});
                // past 1.5 ns at the last load and the top slew everywhere, so max_capacitance reads from the table
                const double reach = (0.02 + 8 * load) * (1 + 0.3 * slew);
                rows.push_back({point.name, "rise_transition", "Y", "A", slew, load, 0.9 * std::exp(0.3 * t / 100 - 0.5 * (v - 1.35)) * reach});
                rows.push_back({point.name, "fall_transition", "Y", "A", slew, load, 0.8 * std::exp(0.2 * t / 100 - 0.4 * (v - 1.35)) * reach});
            }
        rows.push_back({point.name, "max_capacitance", "Y", "", 1.5, 0, std::exp(-1 + 0.4 * v - 0.1 * t / 100)});
        rows.push_back({point.name, "rise_capacitance", "A", "", 0.1, 0.005, 0.004 * (1 + 0.05 * v)});
        rows.push_back({point.name, "fall_capacitance", "A", "", 0.1, 0.005, 0.0038 * (1 + 0.05 * v)});
    }
    return rows;
}

double smooth_delay(double v, double t, double scale) { return (0.05 + 0.04 / (v - 0.6) + 0.0002 * t - 0.00005 * v * t) * scale; }

ProcessModel fitted(const std::vector<ResultRow> &rows)
{
    return fit_process(project().cell(inverter), project().process("tt"), rows, 0.5 / 0.6);
}

ValidationRow row_with(double simulated, double predicted, const std::string &figure = "cell_rise")
{
    ValidationRow row;
    row.process = "tt";
    row.point = "tt_n20C_1v44";
    row.figure = figure;
    row.pin = "Y";
    row.related_pin = "A";
    row.slew = 0.2;
    row.load = 0.01;
    row.simulated = simulated;
    row.predicted = predicted;
    const Share share = share_of(figure);
    row.share = std::max(share.relative * std::fabs(simulated), share.absolute);
    row.ratio = std::fabs(predicted - simulated) / row.share;
    row.signed_pct = 100 * (predicted - simulated) / std::fabs(simulated);
    return row;
}

// rows whose median signed error is about the given percent, every entry well inside its share
std::vector<ValidationRow> shifted_rows(double percent)
{
    std::vector<ValidationRow> rows;
    for (int i = 0; i < 9; ++i)
        rows.push_back(row_with(0.5, 0.5 * (1 + (percent + 0.1 * (i - 4)) / 100)));
    return rows;
}

CellModel inverter_model()
{
    CellModel model;
    model.cell = inverter;
    model.processes.push_back(fitted(training_rows(smooth_delay)));
    return model;
}

// every entry of the model at every point, simulated as the surface predicts it
std::vector<ResultRow> predicted_runs(const ProcessModel &model, const std::vector<Corner> &points)
{
    std::vector<ResultRow> direct;
    for (const auto &point : points)
        for (const auto &entry : model.entries)
            direct.push_back({point.name, entry.figure, entry.pin, entry.related_pin, entry.slew, entry.load,
                              entry.surface.predict(point.vdd, point.temp)});
    return direct;
}

// every entry of the model at every tt validation point, simulated 1% below its prediction
std::vector<ValidationRow> full_validation(const ProcessModel &model)
{
    const auto points = project().process("tt").validated();
    std::vector<ResultRow> direct;
    for (const auto &point : points)
        for (const auto &entry : model.entries)
            direct.push_back({point.name, entry.figure, entry.pin, entry.related_pin, entry.slew, entry.load,
                              0.99 * entry.surface.predict(point.vdd, point.temp)});
    add_max_capacitance(model, points, direct);
    return compare_validation(model, points, direct, 1.5, 0.001);
}

// a validation miss of the cell whose worst entry lies at the ratio of its share
CellMiss miss_at(const std::string &cell, double ratio)
{
    ValidationRow row = row_with(0.5, 0.5);
    row.ratio = ratio;
    return validation_miss(cell, judge_validation({row}, 100));
}

}  // namespace

// training and validation grids of the description

TEST(Surrogate, ProcessGridsFromDescription)
{
    const Process &process = project().process("tt");
    EXPECT_EQ(process.training().size(), 35u);
    EXPECT_EQ(process.validation.size(), 8u);
    EXPECT_EQ(process.training().front().name, "tt_n45C_1v35");
    EXPECT_EQ(process.validation.front().name, "tt_023C_1v67");
    EXPECT_EQ(process.validation.back().name, "tt_150C_1v69");
    ASSERT_EQ(process.regression.size(), 1u);
    EXPECT_EQ(process.regression.front().name, "tt_n40C_1v58");
    EXPECT_DOUBLE_EQ(process.vdd_low, 1.40);
    EXPECT_DOUBLE_EQ(process.vdd_high, 1.95);
    expect_error([] { project().process("nokit"); }, "Process", "nokit");
}

TEST(Surrogate, PointNames)
{
    EXPECT_EQ(point_name("tt", 1.35, -45), "tt_n45C_1v35");
    EXPECT_EQ(point_name("tt", 2.0, 0), "tt_000C_2v00");
    EXPECT_EQ(point_name("tt", 1.8, 25), "tt_025C_1v80");
    EXPECT_EQ(point_name("tt", 1.47, 150), "tt_150C_1v47");
}

TEST(Surrogate, CornerOutsideDomainRefused)
{
    expect_error([] { predicted_corner_extrapolated(project(), at("low", 1.39, 25)); }, "Domain", "voltage domain");
    expect_error([] { predicted_corner_extrapolated(project(), at("high", 1.96, 25)); }, "Domain", "voltage domain");
    expect_error([] { predicted_corner_extrapolated(project(), at("hot", 1.80, 151)); }, "Domain", "temperature");
    expect_error([] { predicted_corner_extrapolated(project(), at("cold", 1.80, -41)); }, "Domain", "temperature");
}

// a corner on request, named like the locked ones, of either sign of temperature
TEST(RequestedCorner, NamedLikeTheLockedOnes)
{
    const Corner warm = requested_corner(project(), "tt_085C_1v65");
    EXPECT_EQ(warm.process, "tt");
    EXPECT_DOUBLE_EQ(warm.vdd, 1.65);
    EXPECT_DOUBLE_EQ(warm.temp, 85);
    const Corner cold = requested_corner(project(), "ss_n20C_1v50");
    EXPECT_EQ(cold.process, "ss");
    EXPECT_DOUBLE_EQ(cold.vdd, 1.50);
    EXPECT_DOUBLE_EQ(cold.temp, -20);
    EXPECT_FALSE(locked_corner(project(), "tt_085C_1v65"));
    const Corner locked = requested_corner(project(), "ff_n40C_1v95");
    EXPECT_TRUE(locked_corner(project(), "ff_n40C_1v95"));
    EXPECT_DOUBLE_EQ(locked.vdd, 1.95);
    EXPECT_DOUBLE_EQ(locked.temp, -40);
}

TEST(RequestedCorner, NameThatDoesNotParseIsRefused)
{
    for (const char *name : {"", "tt", "tt_85C_1v65", "tt_0085C_1v65", "tt_085C_1v650", "tt_085C_1v6", "tt_085_1v65",
                             "tt_085C_1v65x", "TT_085C_1v65", "tt_n020C_1v50", "tt_n00C_1v65", "tt_085c_1v65"})
        expect_error([&] { requested_corner(project(), name); }, "CornerName", "not a corner name") ;
    expect_error([] { requested_corner(project(), "nokit_085C_1v65"); }, "CornerName", "does not describe");
}

// tt holds 1.40 V to 1.95 V and the surfaces -40 C to 150 C, both ends included
TEST(RequestedCorner, JustOutsideTheDomainAtBothEnds)
{
    expect_error([] { requested_corner(project(), "tt_025C_1v39"); }, "Domain", "voltage domain");
    expect_error([] { requested_corner(project(), "tt_025C_1v96"); }, "Domain", "voltage domain");
    expect_error([] { requested_corner(project(), "tt_151C_1v80"); }, "Domain", "temperature");
    expect_error([] { requested_corner(project(), "tt_n41C_1v80"); }, "Domain", "temperature");
    EXPECT_NO_THROW(requested_corner(project(), "tt_025C_1v40"));
    EXPECT_NO_THROW(requested_corner(project(), "tt_025C_1v95"));
    EXPECT_NO_THROW(requested_corner(project(), "tt_n40C_1v70"));
    EXPECT_NO_THROW(requested_corner(project(), "tt_150C_1v70"));
}

TEST(Surrogate, ExtrapolatedAbove125)
{
    EXPECT_TRUE(predicted_corner_extrapolated(project(), at("tt_150C_1v80", 1.80, 150)));
    EXPECT_TRUE(predicted_corner_extrapolated(project(), at("tt_150C_1v40", 1.40, 150)));
    EXPECT_FALSE(predicted_corner_extrapolated(project(), at("tt_125C_1v80", 1.80, 125)));
    EXPECT_FALSE(predicted_corner_extrapolated(project(), at("tt_n40C_1v60", 1.60, -40)));
    EXPECT_FALSE(predicted_corner_extrapolated(project(), at("tt_100C_1v95", 1.95, 100)));
}

namespace {

// the description with one piece of text replaced, in a scratch root of its own
std::string description_with(const std::string &name, const std::string &from, const std::string &to)
{
    namespace fs = std::filesystem;
    const fs::path source = source_folder(), root = scratch_folder(name);
    fs::create_directories(root / "cells");
    fs::create_directories(root / "signoff");
    fs::copy(source / "signoff/lpflow.limits.toml", root / "signoff/lpflow.limits.toml");
    std::string description = read_text((source / "cells/lpflow.toml").string());
    const size_t at = description.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        description.replace(at, from.size(), to);
    write_text((root / "cells/lpflow.toml").string(), description);
    return root.string();
}

}  // namespace

TEST(Surrogate, ValidationPointOnTrainingGridRefused)
{
    const std::string root = description_with("grid", "[1.67, 23.0]", "[1.47, 0.0]");
    expect_error([&] { load_project(root); }, "CellDescription", "training grid");
}

TEST(Surrogate, RegressionPointOnTrainingGridRefused)
{
    const std::string root = description_with("regression", "regression = [[1.58, -40.0]]", "regression = [[1.56, 0.0]]");
    expect_error([&] { load_project(root); }, "CellDescription", "training grid");
}

// the description's points must be the draw, to the last hundredth and in its order
TEST(Surrogate, ValidationPointsOffTheRuleRefused)
{
    expect_error([] { load_project(description_with("rule", "[1.67, 23.0]", "[1.68, 23.0]")); }, "CellDescription",
                 "drawing rule, which gives [1.67, 23]");
    expect_error([] { load_project(description_with("order", "[[1.67, 23.0], [1.54, 87.0]", "[[1.54, 87.0], [1.67, 23.0]")); },
                 "CellDescription", "drawing rule");
    expect_error([] { load_project(description_with("spent", "validation_from = [1, 7]", "validation_from = [2, 7]")); },
                 "CellDescription", "drawing rule");
    expect_error([] { load_project(description_with("from", "validation_from = [1, 7]", "validation_from = [0, 7]")); },
                 "CellDescription", "validation_from");
}

// max_capacitance from the top row of a table

TEST(Surrogate, LoadAtTransitionBetweenIndexPoints)
{
    const std::vector<double> loads{0.01, 0.1, 0.2};
    EXPECT_NEAR(load_at_transition(loads, {0.2, 1.0, 2.0}, 1.5, 0.001), 0.15, 1e-12);
    EXPECT_NEAR(load_at_transition(loads, {0.2, 1.0, 2.0}, 0.6, 0.001), 0.055, 1e-12);
}

TEST(Surrogate, LoadAtTransitionAtTopWithinTolerance)
{
    const std::vector<double> loads{0.01, 0.1, 0.2};
    EXPECT_DOUBLE_EQ(load_at_transition(loads, {0.2, 1.0, 1.4995}, 1.5, 0.001), 0.2);
    expect_error([&] { load_at_transition(loads, {0.2, 1.0, 1.4985}, 1.5, 0.001); }, "IndexTop", "last load");
}

TEST(Surrogate, LoadAtTransitionRefusesBadRows)
{
    const std::vector<double> loads{0.01, 0.1, 0.2};
    expect_error([&] { load_at_transition(loads, {1.6, 1.7, 1.8}, 1.5, 0.001); }, "MaxCapacitance", "first load");
    expect_error([&] { load_at_transition(loads, {0.2, std::nan(""), 1.8}, 1.5, 0.001); }, "MaxCapacitance");
    expect_error([&] { load_at_transition(loads, {0.2, 1.8}, 1.5, 0.001); }, "MaxCapacitance");
    expect_error([&] { load_at_transition(loads, {0.2, -0.1, 1.8}, 1.5, 0.001); }, "MaxCapacitance");
}

TEST(Surrogate, TableMaxCapacitanceAgainstSearch)
{
    check_table_max_capacitance("inside", 0.1019, 0.1, 0.02);
    check_table_max_capacitance("inside", 0.0981, 0.1, 0.02);
    expect_error([] { check_table_max_capacitance("above", 0.10201, 0.1, 0.02); }, "MaxCapacitance", "above");
    expect_error([] { check_table_max_capacitance("below", 0.09799, 0.1, 0.02); }, "MaxCapacitance", "below");
    expect_error([] { check_table_max_capacitance("none", 0.1, 0, 0.02); }, "MaxCapacitance");
}

// screening verdict

TEST(Surrogate, VerdictKeptFactorsOverBothVariants)
{
    const std::string folder = scratch_folder("verdict");
    const std::string header = "cell,variant,response,factor,column,effect,standard_error,rank,kept,one_at_a_time,check\n";
    write_text(folder + "/v.csv", header + "c,wide,A-Y cell_rise,vdd,1,-3,1,1,yes,-2,pass\n"
                                           "c,narrow,qcrit,load,4,3,1,1,yes,2,pass\n"
                                           "c,narrow,qcrit,pulse,6,0.1,1,2,no,0.1,pass\nend,3,,,,,,,,,\n");
    const Verdict verdict = read_verdict(folder + "/v.csv", "c");
    EXPECT_EQ(verdict.kept, (std::set<std::string>{"vdd", "load"}));

    CellModel model;
    carry_verdict(model, verdict);
    EXPECT_FALSE(model.per_process);
    EXPECT_EQ(model.qcrit_pulses, (std::vector<std::string>{"I2"}));
    EXPECT_EQ(model.qcrit_loads.size(), 5u);
}

TEST(Surrogate, VerdictMissingOrGarbledFails)
{
    const std::string folder = scratch_folder("verdict");
    const std::string header = "cell,variant,response,factor,column,effect,standard_error,rank,kept,one_at_a_time,check\n";
    expect_error([&] { read_verdict(folder + "/none.csv", "c"); }, "Verdict", "amtis screen");
    write_text(folder + "/open.csv", header + "c,wide,A-Y cell_rise,vdd,1,-3,1,1,yes,-2,pass\n");
    expect_error([&] { read_verdict(folder + "/open.csv", "c"); }, "Verdict", "closing");
    write_text(folder + "/failed.csv", header + "c,wide,A-Y cell_rise,vdd,1,-3,1,1,yes,2,fail\nend,1,,,,,,,,,\n");
    expect_error([&] { read_verdict(folder + "/failed.csv", "c"); }, "Verdict", "did not pass");
    write_text(folder + "/short.csv", header + "c,wide,A-Y cell_rise,vdd\nend,1,,,,,,,,,\n");
    expect_error([&] { read_verdict(folder + "/short.csv", "c"); }, "Verdict", "garbled");
    write_text(folder + "/other.csv", header + "d,wide,A-Y cell_rise,vdd,1,-3,1,1,yes,-2,pass\nend,1,,,,,,,,,\n");
    expect_error([&] { read_verdict(folder + "/other.csv", "c"); }, "Verdict", "not c");
}

// fitting a cell

TEST(Surrogate, FitProcessPredictsOffGrid)
{
    const ProcessModel model = fitted(training_rows(smooth_delay));
    EXPECT_EQ(model.slews.size(), 2u);
    EXPECT_EQ(model.entries.size(), 2u * 2 * 4 + 2);
    EXPECT_DOUBLE_EQ(model.ns_per_pf, 3.2);
    const EntryModel *entry = model.find("cell_rise", "Y", "A", 1.5, 0.4);
    ASSERT_NE(entry, nullptr);
    const double scale = 1 + 8 * 0.4 + 1.5;
    for (const auto &point : project().process("tt").validation)
        EXPECT_NEAR(entry->surface.predict(point.vdd, point.temp), smooth_delay(point.vdd, point.temp, scale),
                    0.001 * smooth_delay(point.vdd, point.temp, scale))
            << point.name;
    EXPECT_EQ(model.direct_count(), 0);
}

TEST(Surrogate, FitProcessMissingPointFails)
{
    auto rows = training_rows(smooth_delay);
    rows.erase(std::remove_if(rows.begin(), rows.end(), [](const ResultRow &row) { return row.point == "tt_045C_1v65"; }),
               rows.end());
    expect_error([&] { fitted(rows); }, "MissingPoint", "tt_045C_1v65");
}

TEST(Surrogate, FitProcessMissingEntryFails)
{
    auto rows = training_rows(smooth_delay);
    rows.erase(std::find_if(rows.begin(), rows.end(),
                            [](const ResultRow &row) { return row.point == "tt_045C_1v65" && row.figure == "cell_fall"; }));
    expect_error([&] { fitted(rows); }, "MissingPoint");
}

TEST(Surrogate, FitProcessPointOffGridFails)
{
    auto rows = training_rows(smooth_delay);
    for (auto &row : rows)
        if (row.point == "tt_045C_1v65")
            row.point = "tt_045C_2v30";
    expect_error([&] { fitted(rows); }, "TrainingPoint", "tt_045C_2v30");
}

TEST(Surrogate, FitProcessIndexMustAgree)
{
    auto rows = training_rows(smooth_delay);
    for (auto &row : rows)
        if (row.point == "tt_045C_1v65" && row.figure == "index_load" && row.value == 0.4)
            row.value = 0.41;
    expect_error([&] { fitted(rows); }, "Index", "tt_045C_1v65");
}

TEST(Surrogate, FitProcessNonPositiveTransitionNamesEntry)
{
    auto rows = training_rows(smooth_delay);
    for (auto &row : rows)
        if (row.point == "tt_045C_1v65" && row.figure == "fall_transition" && row.slew == 1.5 && row.load == 0.4)
            row.value = 0;
    expect_error([&] { fitted(rows); }, "NonPositive", inverter + " fall_transition A to Y at 1.5 ns, 0.4 pF");
}

TEST(Surrogate, DelayChangingSignFitted)
{
    // from about +0.35 ns to -0.07 ns over the grid
    auto crossing = [](double v, double t, double scale) {
        return scale > 2 ? 0.35 - 0.6 * (v - 1.35) - 0.0004 * (t + 45) * (v - 1.2) : smooth_delay(v, t, scale);
    };
    const ProcessModel model = fitted(training_rows(crossing));
    const EntryModel *entry = model.find("cell_rise", "Y", "A", 1.5, 0.4);
    ASSERT_NE(entry, nullptr);
    EXPECT_FALSE(entry->surface.direct);
    for (const auto &point : project().process("tt").validation)
        EXPECT_NEAR(entry->surface.predict(point.vdd, point.temp), crossing(point.vdd, point.temp, 5.7), 0.001) << point.name;
}

TEST(Surrogate, ModelJsonRoundTrip)
{
    CellModel model;
    model.cell = inverter;
    model.kept = {"corner", "vdd"};
    model.processes.push_back(fitted(training_rows(smooth_delay)));
    model.processes.back().training_run = "abc";
    model.processes.back().training_folder = "build/runs/" + inverter + "/abc";
    model.processes.back().training_digest = "def";
    model.processes.back().description_digest = "123";
    const CellModel read = model_from_json(nlohmann::json::parse(model_json(model).dump()));
    ASSERT_EQ(read.processes.size(), 1u);
    EXPECT_EQ(read.processes.front().training_folder, "build/runs/" + inverter + "/abc");
    EXPECT_EQ(read.processes.front().training_digest, "def");
    EXPECT_EQ(read.processes.front().description_digest, "123");
    const auto &a = model.processes.front().entries, &b = read.processes.front().entries;
    ASSERT_EQ(a.size(), b.size());
    for (size_t i = 0; i < a.size(); ++i)
        EXPECT_EQ(a[i].surface.predict(1.6, -40), b[i].surface.predict(1.6, -40)) << a[i].text();
    expect_error([] { model_from_json(nlohmann::json::parse("{\"cell\": \"x\"}")); }, "Model");
    expect_error([] { read_model("/nonexistent/model.json"); }, "Model");
}

// validation verdict: the surface's share, 3% or 1 ps

TEST(Surrogate, ValidationJustPast3PercentMisses)
{
    EXPECT_FALSE(judge_validation({row_with(0.5, 0.5151)}, 100).pass);
    EXPECT_TRUE(judge_validation({row_with(0.5, 0.5149)}, 100).pass);
    EXPECT_FALSE(judge_validation({row_with(0.5, 0.4849)}, 100).pass);
}

TEST(Surrogate, ValidationJustPastOnePicosecondMisses)
{
    // 3% of 20 ps is 0.6 ps, below the 1 ps floor
    EXPECT_FALSE(judge_validation({row_with(0.020, 0.02101)}, 100).pass);
    EXPECT_TRUE(judge_validation({row_with(0.020, 0.02099)}, 100).pass);
    EXPECT_FALSE(judge_validation({row_with(-0.020, -0.02101)}, 100).pass);
}

TEST(Surrogate, ValidationDirectEntriesAreNotJudged)
{
    auto missed = row_with(0.5, 0.6);
    missed.direct = true;
    const ValidationVerdict verdict = judge_validation({missed, row_with(0.5, 0.501)}, 100);
    EXPECT_TRUE(verdict.pass);
    EXPECT_EQ(verdict.direct, 1);
    EXPECT_EQ(verdict.predicted, 1);
}

TEST(Surrogate, ValidationWorstEntryInBothOrders)
{
    const auto small = row_with(0.5, 0.52), large = row_with(0.5, 0.53, "fall_transition");
    EXPECT_EQ(judge_validation({small, large}, 100).worst.figure, "fall_transition");
    EXPECT_EQ(judge_validation({large, small}, 100).worst.figure, "fall_transition");
}

TEST(Surrogate, MedianSignedErrorJustPastOnePercentMisses)
{
    const ValidationVerdict past = judge_validation(shifted_rows(1.01));
    EXPECT_FALSE(past.pass);
    EXPECT_NEAR(past.median_signed_pct, 1.01, 1e-9);
    EXPECT_NE(past.reason.find("median signed error 1.01%"), std::string::npos) << past.reason;
    EXPECT_TRUE(judge_validation(shifted_rows(0.99)).pass);
    EXPECT_FALSE(judge_validation(shifted_rows(-1.01)).pass);
    EXPECT_TRUE(judge_validation(shifted_rows(-0.99)).pass);
}

TEST(Surrogate, MedianOfEvenCount)
{
    EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
    EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2);
    expect_error([] { median({}); }, "Validation");
}

TEST(Surrogate, ValidationCsvRoundTrip)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    const auto rows = full_validation(model.processes.front());
    write_text(folder + "/v.csv", validation_csv(inverter, rows, "digest"));
    const auto read = read_validation(folder + "/v.csv", model, "digest", project());
    ASSERT_EQ(read.size(), rows.size());
    EXPECT_NEAR(read[1].predicted, rows[1].predicted, 1e-9);
    EXPECT_EQ(read[1].figure, rows[1].figure);
    write_text(folder + "/d.csv", validation_csv("d", rows, "digest"));
    expect_error([&] { read_validation(folder + "/d.csv", model, "digest", project()); }, "Validation", "not " + inverter);
}

TEST(Surrogate, ValidationCsvGarbledFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    const std::string text = validation_csv(inverter, full_validation(model.processes.front()), "digest");
    const std::string body = text.substr(0, text.find("end,"));
    const size_t rows = std::count(body.begin(), body.end(), '\n') - 1;
    write_text(folder + "/open.csv", body);
    expect_error([&] { read_validation(folder + "/open.csv", model, "digest", project()); }, "Validation", "closing");
    write_text(folder + "/count.csv", body + "end," + std::to_string(rows + 1) + ",digest\n");
    expect_error([&] { read_validation(folder + "/count.csv", model, "digest", project()); }, "Validation", "row count");
    std::string garbled = text;
    garbled.replace(garbled.find(",1.44,"), 6, ",x.44,");
    write_text(folder + "/number.csv", garbled);
    expect_error([&] { read_validation(folder + "/number.csv", model, "digest", project()); }, "Validation", "garbled number");
    expect_error([&] { read_validation(folder + "/none.csv", model, "digest", project()); }, "Validation", "no validation");
}

// a validation file covers its model

namespace {

std::string entry_at(const ProcessModel &model, const ValidationRow &row)
{
    return model.find(row.figure, row.pin, row.related_pin, row.slew, row.load)->text();
}

// the header and the first rows of a validation file, closed with their count and the given digest
std::string cut_after(const std::string &text, size_t rows, const std::string &digest)
{
    size_t end = 0;
    for (size_t line = 0; line <= rows; ++line)
        end = text.find('\n', end) + 1;
    return text.substr(0, end) + "end," + std::to_string(rows) + "," + digest + "\n";
}

}  // namespace

TEST(Surrogate, ValidationCutAtLineBoundaryFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    const ProcessModel &tt = model.processes.front();
    const auto rows = full_validation(tt);
    ASSERT_EQ(rows.size(), 9 * (tt.entries.size() + 1));
    const std::string text = validation_csv(inverter, rows, "digest");

    write_text(folder + "/cut.csv", cut_after(text, 24, "digest"));
    expect_error([&] { read_validation(folder + "/cut.csv", model, "digest", project()); }, "Validation",
                 "no row at " + rows[24].point + " for " + entry_at(tt, rows[24]));
    write_text(folder + "/whole.csv", cut_after(text, rows.size(), "digest"));
    EXPECT_EQ(read_validation(folder + "/whole.csv", model, "digest", project()).size(), rows.size());
}

TEST(Surrogate, ValidationMissingEntryFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    auto rows = full_validation(model.processes.front());
    const ValidationRow gone = rows[30];
    rows.erase(rows.begin() + 30);
    write_text(folder + "/v.csv", validation_csv(inverter, rows, "digest"));
    expect_error([&] { read_validation(folder + "/v.csv", model, "digest", project()); }, "Validation",
                 "no row at " + gone.point + " for " + entry_at(model.processes.front(), gone));
}

TEST(Surrogate, ValidationDoubledEntryFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    auto rows = full_validation(model.processes.front());
    ASSERT_EQ(rows[29].point, rows[30].point);
    rows[30] = rows[29];
    write_text(folder + "/v.csv", validation_csv(inverter, rows, "digest"));
    expect_error([&] { read_validation(folder + "/v.csv", model, "digest", project()); }, "Validation",
                 entry_at(model.processes.front(), rows[29]) + " at " + rows[29].point + " 2 times");
}

TEST(Surrogate, ValidationRowOffThePointsFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    auto rows = full_validation(model.processes.front());
    rows[3].point = "tt_030C_1v63";
    write_text(folder + "/point.csv", validation_csv(inverter, rows, "digest"));
    expect_error([&] { read_validation(folder + "/point.csv", model, "digest", project()); }, "Validation",
                 "tt_030C_1v63, which is not a validation point of tt");

    rows = full_validation(model.processes.front());
    rows[3].vdd += 0.01;
    write_text(folder + "/vdd.csv", validation_csv(inverter, rows, "digest"));
    expect_error([&] { read_validation(folder + "/vdd.csv", model, "digest", project()); }, "Validation", rows[3].point);

    rows = full_validation(model.processes.front());
    rows[3].process = "ss";
    write_text(folder + "/process.csv", validation_csv(inverter, rows, "digest"));
    expect_error([&] { read_validation(folder + "/process.csv", model, "digest", project()); }, "Validation", rows[3].point);
}

TEST(Surrogate, ValidationOfAnotherModelFails)
{
    const std::string folder = scratch_folder("validation");
    const CellModel model = inverter_model();
    write_text(folder + "/v.csv", validation_csv(inverter, full_validation(model.processes.front()), "digest"));
    expect_error([&] { read_validation(folder + "/v.csv", model, "other", project()); }, "Validation",
                 "run `amtis validate " + inverter + "`");
}

TEST(Surrogate, CompareValidationDoubledEntryFails)
{
    const ProcessModel model = inverter_model().processes.front();
    const auto points = project().process("tt").validated();
    std::vector<ResultRow> direct = predicted_runs(model, points);
    add_max_capacitance(model, points, direct);
    EXPECT_EQ(compare_validation(model, points, direct, 1.5, 0.001).size(), direct.size());

    direct[5] = direct[4];
    expect_error([&] { compare_validation(model, points, direct, 1.5, 0.001); }, "Validation", "2 times");
}

TEST(Surrogate, CompareValidationWantsMaxCapacitanceOnce)
{
    const ProcessModel model = inverter_model().processes.front();
    const auto points = project().process("tt").validated();
    std::vector<ResultRow> direct = predicted_runs(model, points);
    expect_error([&] { compare_validation(model, points, direct, 1.5, 0.001); }, "Validation", "max_capacitance of Y");
    add_max_capacitance(model, points, direct);
    direct.push_back(direct.back());
    expect_error([&] { compare_validation(model, points, direct, 1.5, 0.001); }, "Validation", "2 times, not once");
}

// max_capacitance at a validation point as a corner reads it, against the run's own reading
TEST(Surrogate, ValidationJudgesMaxCapacitanceFromPredictedRows)
{
    const ProcessModel model = inverter_model().processes.front();
    const auto points = project().process("tt").validated();
    std::vector<ResultRow> direct = predicted_runs(model, points);
    add_max_capacitance(model, points, direct);
    direct.back().value *= 1.05;
    const auto rows = compare_validation(model, points, direct, 1.5, 0.001);
    const auto &last = rows.back();
    EXPECT_EQ(last.figure, "max_capacitance");
    EXPECT_EQ(last.point, points.back().name);
    EXPECT_NEAR(last.signed_pct, 100 * (1 / 1.05 - 1), 1e-6);
    EXPECT_NEAR(last.ratio, (1 - 1 / 1.05) / 0.03, 1e-6);
    EXPECT_GT(last.ratio, 1);
}

// leaving out cells and corners

TEST(Surrogate, InverterAndTwoInputCell)
{
    EXPECT_TRUE(is_inverter(project().cell(inverter)));
    EXPECT_FALSE(is_inverter(project().cell(isolation)));
    EXPECT_FALSE(is_inverter(project().cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8")));
    EXPECT_TRUE(is_two_input(project().cell(isolation)));
    EXPECT_FALSE(is_two_input(project().cell(inverter)));
    EXPECT_FALSE(is_two_input(project().cell("sky130_fd_sc_hd__lpflow_inputisolatch_1")));
}

TEST(Surrogate, CornerWrittenWithInverterAndTwoInputCell)
{
    const std::vector<Cell> cells{project().cell(inverter), project().cell(isolation)};
    const CornerDecision decision = decide_corner(cells, {});
    EXPECT_TRUE(decision.written);
    EXPECT_EQ(decision.cells, (std::vector<std::string>{inverter, isolation}));
}

TEST(Surrogate, InverterMissDropsCorner)
{
    const std::vector<Cell> cells{project().cell(inverter), project().cell(isolation),
                                  project().cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8")};
    const CornerDecision decision = decide_corner(cells, {{inverter, miss_at(inverter, 1.42)}});
    EXPECT_FALSE(decision.written);
    EXPECT_NE(decision.reason.find("no inverter"), std::string::npos) << decision.reason;
    EXPECT_NE(decision.reason.find(inverter + " misses at 1.42 of the share"), std::string::npos) << decision.reason;
}

TEST(Surrogate, TwoInputMissDropsCorner)
{
    const std::vector<Cell> cells{project().cell(inverter), project().cell(isolation)};
    const CornerDecision decision = decide_corner(cells, {{isolation, validation_miss(isolation, judge_validation(shifted_rows(1.2)))}});
    EXPECT_FALSE(decision.written);
    EXPECT_NE(decision.reason.find("no two-input cell"), std::string::npos) << decision.reason;
    EXPECT_NE(decision.reason.find(isolation + " misses by a median signed error of 1.20%"), std::string::npos) << decision.reason;
}

TEST(Surrogate, BufferMissLeavesCellOutOnly)
{
    const std::vector<Cell> cells{project().cell(inverter), project().cell(isolation),
                                  project().cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8")};
    const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    const CornerDecision decision = decide_corner(cells, {{buffer, miss_at(buffer, 3.1)}});
    EXPECT_TRUE(decision.written);
    EXPECT_EQ(decision.cells.size(), 2u);
    ASSERT_EQ(decision.left_out.size(), 1u);
    EXPECT_EQ(decision.left_out.front().second.fragment, buffer + " misses at 3.10 of the share");
}

TEST(Surrogate, TwoMissesReportedAlikeInBothOrders)
{
    const std::map<std::string, CellMiss> misses{{inverter, miss_at(inverter, 1.1)}, {isolation, miss_at(isolation, 2.7)}};
    const CornerDecision forward = decide_corner({project().cell(inverter), project().cell(isolation)}, misses);
    const CornerDecision backward = decide_corner({project().cell(isolation), project().cell(inverter)}, misses);
    EXPECT_FALSE(forward.written);
    EXPECT_EQ(forward.reason, backward.reason);
    EXPECT_EQ(forward.left_out, backward.left_out);
}

// entries marked direct

TEST(Surrogate, DirectRequestsCoverMarkedEntries)
{
    ProcessModel model = fitted(training_rows(smooth_delay));
    bool capacitance = true;
    EXPECT_TRUE(direct_requests(model, capacitance).empty());
    EXPECT_FALSE(capacitance);

    for (auto &entry : model.entries)
        if ((entry.figure == "cell_fall" && entry.slew == 1.5 && entry.load == 0.0005) || entry.figure == "rise_capacitance")
            entry.surface.direct = true;
    const auto requests = direct_requests(model, capacitance);
    EXPECT_EQ(requests, (std::vector<DirectRow>{{"A", 1.5, {0.0005}}}));
    EXPECT_TRUE(capacitance);
    EXPECT_EQ(direct_entries(model).size(), 2u);
}

// a row runs the loads of its marked entries only, each load once over the four tables
TEST(Surrogate, DirectRequestsTakeOnlyMarkedLoads)
{
    ProcessModel model = fitted(training_rows(smooth_delay));
    for (auto &entry : model.entries)
        if ((entry.slew == 1.5 && entry.load == 0.4 && (entry.figure == "cell_rise" || entry.figure == "fall_transition")) ||
            (entry.slew == 0.01 && entry.load == 0.0005 && entry.figure == "rise_transition"))
            entry.surface.direct = true;
    bool capacitance = true;
    EXPECT_EQ(direct_requests(model, capacitance), (std::vector<DirectRow>{{"A", 0.01, {0.0005}}, {"A", 1.5, {0.4}}}));
    EXPECT_FALSE(capacitance);
}

TEST(Surrogate, PredictCornerTakesDirectRows)
{
    ProcessModel model = fitted(training_rows(smooth_delay));
    for (auto &entry : model.entries)
        if (entry.figure == "cell_fall" && entry.slew == 1.5 && entry.load == 0.0005)
            entry.surface.direct = true;
    const Corner corner = at("tt_060C_1v50", 1.50, 60);
    const Cell &cell = project().cell(inverter);
    expect_error([&] { predict_corner(cell, model, corner, {}, 1.5, 0.001); }, "Direct", "marked direct");

    const std::vector<ResultRow> direct{{corner.name, "cell_fall", "Y", "A", 1.5, 0.0005, -0.0123}};
    const CellResult result = predict_corner(cell, model, corner, direct, 1.5, 0.001);
    ASSERT_EQ(result.arcs.size(), 1u);
    EXPECT_DOUBLE_EQ(result.arcs[0].cell_fall.values[1][0], -0.0123);
    const double scale = 1 + 8 * 0.4 + 1.5;
    EXPECT_NEAR(result.arcs[0].cell_rise.values[1][1], smooth_delay(1.5, 60, scale), 0.001 * smooth_delay(1.5, 60, scale));
    EXPECT_GT(result.max_capacitance.at("Y"), 0);
}

// the pending list against what a corner leaves out

namespace {

CornerDecision dropped()
{
    return decide_corner({project().cell(inverter), project().cell(isolation)}, {{isolation, miss_at(isolation, 1.18)}});
}

std::vector<PendingRow> pending_rows(const std::vector<std::string> &keys, const std::string &reason = dropped().reason)
{
    std::vector<PendingRow> rows;
    for (const auto &key : keys)
        rows.push_back({key, reason, static_cast<int>(rows.size()) + 1});
    return rows;
}

}  // namespace

TEST(Surrogate, DroppedCornerNeedsItsRow)
{
    const auto mismatches = pending_mismatches(dropped(), {}, "sample", "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_NE(mismatches[0].find("add sample:liberty:tt_060C_1v50/present"), std::string::npos) << mismatches[0];
    EXPECT_NE(mismatches[0].find(isolation + " misses at 1.18 of the share"), std::string::npos) << mismatches[0];
}

TEST(Surrogate, DroppedCornerTakesEitherRow)
{
    EXPECT_TRUE(pending_mismatches(dropped(), pending_rows({"*:liberty:tt_060C_1v50/present"}), "sample", "tt_060C_1v50").empty());
    EXPECT_TRUE(pending_mismatches(dropped(), pending_rows({"sample:liberty:tt_060C_1v50/present"}), "sample", "tt_060C_1v50").empty());
    EXPECT_TRUE(pending_mismatches(dropped(), pending_rows({"amtis:surrogate:tt_060C_1v50/present"}), "sample", "tt_060C_1v50").empty());
    EXPECT_EQ(pending_mismatches(dropped(), pending_rows({"lpflow:liberty:tt_060C_1v50/present"}), "sample", "tt_060C_1v50").size(), 1u);
    EXPECT_EQ(pending_mismatches(dropped(), pending_rows({"*:liberty:tt_025C_1v80/present"}), "sample", "tt_060C_1v50").size(), 1u);
}

TEST(Surrogate, DroppedCornerHasNoCellRows)
{
    const auto rows = pending_rows({"*:liberty:tt_060C_1v50/present", "*:liberty:" + isolation + "/tt_060C_1v50/present"});
    const auto mismatches = pending_mismatches(dropped(), rows, "sample", "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_NE(mismatches[0].find("remove *:liberty:" + isolation), std::string::npos) << mismatches[0];
}

TEST(Surrogate, WrittenCornerNeedsCellRowsAndNoCornerRow)
{
    const std::vector<Cell> cells{project().cell(inverter), project().cell(isolation),
                                  project().cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8")};
    const CellMiss buffer = miss_at("sky130_fd_sc_hd__lpflow_clkbufkapwr_8", 3.1);
    const CornerDecision decision = decide_corner(cells, {{"sky130_fd_sc_hd__lpflow_clkbufkapwr_8", buffer}});
    ASSERT_TRUE(decision.written);

    const auto missing = pending_mismatches(decision, {}, "", "tt_060C_1v50");
    ASSERT_EQ(missing.size(), 1u);
    EXPECT_NE(missing[0].find("add *:liberty:sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_060C_1v50/present"), std::string::npos)
        << missing[0];
    EXPECT_TRUE(pending_mismatches(decision, pending_rows({"*:liberty:sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_060C_1v50/present"},
                                                          "left out, because " + buffer.text()),
                                   "", "tt_060C_1v50")
                    .empty());

    const auto stale = pending_mismatches(decision,
                                          pending_rows({"*:liberty:sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_060C_1v50/present",
                                                        "amtis:surrogate:tt_060C_1v50/present"},
                                                       "left out, because " + buffer.text()),
                                          "", "tt_060C_1v50");
    ASSERT_EQ(stale.size(), 1u);
    EXPECT_NE(stale[0].find("remove amtis:surrogate:tt_060C_1v50/present"), std::string::npos) << stale[0];
}

// a row that leaves a cell or a corner out names every miss as amtis liberty prints it

namespace {

const std::string corner_key = "*:liberty:tt_060C_1v50/present";

std::vector<PendingRow> corner_row(const std::string &reason, int line = 5) { return {{corner_key, reason, line}}; }

CornerDecision sample_decision(const std::map<std::string, CellMiss> &misses)
{
    return decide_corner({project().cell(inverter), project().cell(isolation)}, misses);
}

}  // namespace

TEST(Surrogate, MissFragmentAsPrinted)
{
    auto row = row_with(0.031968, 0.033151, "fall_transition");
    row.related_pin = "SLEEP";
    row.pin = "X";
    row.slew = 0.5458;
    row.load = 0.0005;
    row.point = "tt_n40C_1v58";
    const CellMiss miss = validation_miss(isolation, judge_validation({row}, 100));
    EXPECT_EQ(miss.fragment, isolation + " misses at 1.18 of the share");
    EXPECT_EQ(miss.text(), isolation + " misses at 1.18 of the share (fall_transition SLEEP to X at 0.546 ns and 0.5 fF, predicted "
                                       "0.033151 ns against 0.031968 ns simulated at tt_n40C_1v58)");
    EXPECT_FALSE(miss.listed);
    expect_error([] { validation_miss(isolation, judge_validation({row_with(0.5, 0.501)}, 100)); }, "Validation", "no miss");
}

TEST(Surrogate, CornerRowNamingTheMissPasses)
{
    const CornerDecision decision = sample_decision({{isolation, miss_at(isolation, 1.18)}});
    ASSERT_FALSE(decision.written);
    EXPECT_EQ(decision.reason.rfind("not written, because " + isolation + " misses at 1.18 of the share (", 0), 0u) << decision.reason;
    EXPECT_TRUE(pending_mismatches(decision, corner_row(decision.reason), "sample", "tt_060C_1v50").empty());
    EXPECT_TRUE(pending_mismatches(decision, corner_row("not written, because " + isolation + " misses at 1.18 of the share"), "sample",
                                   "tt_060C_1v50")
                    .empty());
}

TEST(Surrogate, CornerRowByKeyOnlyFails)
{
    const CornerDecision decision = sample_decision({{isolation, miss_at(isolation, 1.18)}});
    const auto mismatches = pending_mismatches(
        decision, corner_row("not written: no two-input cell left; " + isolation + " left out: worst 1.18 times the share"), "sample",
        "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_EQ(mismatches[0], "rewrite line 5 as " + corner_key + "  " + decision.reason);
}

TEST(Surrogate, SecondMissNeedsTheRowRewritten)
{
    const CornerDecision first = sample_decision({{isolation, miss_at(isolation, 1.18)}});
    ASSERT_TRUE(pending_mismatches(first, corner_row(first.reason), "sample", "tt_060C_1v50").empty());

    const CornerDecision both = sample_decision({{isolation, miss_at(isolation, 1.18)}, {inverter, miss_at(inverter, 2.7)}});
    ASSERT_FALSE(both.written);
    const auto mismatches = pending_mismatches(both, corner_row(first.reason), "sample", "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_EQ(mismatches[0], "rewrite line 5 as " + corner_key + "  " + both.reason);
    EXPECT_NE(mismatches[0].find(isolation + " misses at 1.18 of the share"), std::string::npos) << mismatches[0];
    EXPECT_NE(mismatches[0].find(inverter + " misses at 2.70 of the share"), std::string::npos) << mismatches[0];
    EXPECT_TRUE(pending_mismatches(both, corner_row(both.reason), "sample", "tt_060C_1v50").empty());

    // the same two cells with their ratios swapped
    const CornerDecision swapped = sample_decision({{isolation, miss_at(isolation, 2.7)}, {inverter, miss_at(inverter, 1.18)}});
    const auto again = pending_mismatches(swapped, corner_row(both.reason), "sample", "tt_060C_1v50");
    ASSERT_EQ(again.size(), 1u);
    EXPECT_NE(again[0].find(isolation + " misses at 2.70 of the share"), std::string::npos) << again[0];
    EXPECT_NE(again[0].find(inverter + " misses at 1.18 of the share"), std::string::npos) << again[0];
}

TEST(Surrogate, RowRatioMustMatchThePrintedRounding)
{
    const CornerDecision below = sample_decision({{isolation, miss_at(isolation, 1.184)}});
    const CornerDecision above = sample_decision({{isolation, miss_at(isolation, 1.186)}});
    EXPECT_TRUE(pending_mismatches(below, corner_row(below.reason), "sample", "tt_060C_1v50").empty());
    const auto mismatches = pending_mismatches(above, corner_row(below.reason), "sample", "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_NE(mismatches[0].find(isolation + " misses at 1.19 of the share"), std::string::npos) << mismatches[0];

    // on the edge the row must hold what printf prints, not a rounding done by hand
    char printed[16];
    std::snprintf(printed, sizeof printed, "%.2f", 1.185);
    const std::string other = std::string(printed) == "1.18" ? "1.19" : "1.18";
    const CornerDecision edge = sample_decision({{isolation, miss_at(isolation, 1.185)}});
    EXPECT_EQ(edge.left_out.front().second.fragment, isolation + " misses at " + printed + " of the share");
    EXPECT_TRUE(pending_mismatches(edge, corner_row("not written, because " + isolation + " misses at " + printed + " of the share"),
                                   "sample", "tt_060C_1v50")
                    .empty());
    EXPECT_EQ(pending_mismatches(edge, corner_row("not written, because " + isolation + " misses at " + other + " of the share"),
                                 "sample", "tt_060C_1v50")
                  .size(),
              1u);
}

TEST(Surrogate, CellRowMustNameItsMiss)
{
    const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    const std::string key = "*:liberty:" + buffer + "/tt_060C_1v50/present";
    const CornerDecision decision = decide_corner({project().cell(inverter), project().cell(isolation), project().cell(buffer)},
                                                  {{buffer, miss_at(buffer, 3.1)}});
    ASSERT_TRUE(decision.written);
    const auto mismatches =
        pending_mismatches(decision, {{key, "left out, because " + buffer + " misses at 2.90 of the share", 4}}, "", "tt_060C_1v50");
    ASSERT_EQ(mismatches.size(), 1u);
    EXPECT_EQ(mismatches[0], "rewrite line 4 as " + key + "  left out, because " + miss_at(buffer, 3.1).text());
    EXPECT_TRUE(pending_mismatches(decision, {{key, "left out, because " + buffer + " misses at 3.10 of the share", 4}}, "",
                                   "tt_060C_1v50")
                    .empty());
}

TEST(Surrogate, ListedCellStandsOnItsOwnRow)
{
    const std::string buffer = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    const PendingRow row{"*:liberty:" + buffer + "/tt_060C_1v50/present", "not characterised yet", 9};
    const CornerDecision decision = decide_corner({project().cell(inverter), project().cell(isolation), project().cell(buffer)},
                                                  {{buffer, listed_miss(buffer, row, "signoff/pending")}});
    ASSERT_TRUE(decision.written);
    EXPECT_TRUE(pending_mismatches(decision, {row}, "", "tt_060C_1v50").empty());
}

// max_capacitance at a corner is read from its 1.5 ns rows as written: the surfaces, and the direct
// rows where an entry is marked
TEST(Surrogate, MaxCapacitanceFromCornerRowsAsWritten)
{
    ProcessModel model = fitted(training_rows(smooth_delay));
    EXPECT_EQ(model.find("max_capacitance", "Y", "", 0, 0), nullptr);
    const Corner corner = at("tt_060C_1v50", 1.50, 60);
    const Cell &cell = project().cell(inverter);
    const auto predicted = [&](const char *figure, double load) {
        return model.find(figure, "Y", "A", 1.5, load)->surface.predict(corner.vdd, corner.temp);
    };

    const double light = std::max(predicted("rise_transition", 0.0005), predicted("fall_transition", 0.0005));
    const double heavy = std::max(predicted("rise_transition", 0.4), predicted("fall_transition", 0.4));
    ASSERT_LT(light, 1.5);
    ASSERT_GT(heavy, 1.5);
    EXPECT_NEAR(predict_corner(cell, model, corner, {}, 1.5, 0.001).max_capacitance.at("Y"),
                0.0005 + 0.3995 * (1.5 - light) / (heavy - light), 1e-12);

    for (auto &entry : model.entries)
        if ((entry.figure == "rise_transition" || entry.figure == "fall_transition") && entry.slew == 1.5 && entry.load == 0.4)
            entry.surface.direct = true;
    std::vector<ResultRow> direct{{corner.name, "rise_transition", "Y", "A", 1.5, 0.4, 1.2},
                                  {corner.name, "fall_transition", "Y", "A", 1.5, 0.4, 2.0}};
    EXPECT_NEAR(predict_corner(cell, model, corner, direct, 1.5, 0.001).max_capacitance.at("Y"),
                0.0005 + 0.3995 * (1.5 - light) / (2.0 - light), 1e-12);

    direct.pop_back();
    expect_error([&] { predict_corner(cell, model, corner, direct, 1.5, 0.001); }, "Direct", "marked direct");
}

// one training session holds every process, so each process takes only its own rows

namespace {

Process process_named(const std::string &name)
{
    Process process = project().process("tt");
    process.name = name;
    return process;
}

}  // namespace

TEST(OneSession, TrainingPointsProcessByProcess)
{
    for (const auto &[first, second] : {std::pair<std::string, std::string>{"ss", "tt"}, {"tt", "ss"}}) {
        const auto points = training_points({process_named(first), process_named(second)});
        ASSERT_EQ(points.size(), 70u);
        EXPECT_EQ(points.front().process, first);
        EXPECT_EQ(points[34].process, first);
        EXPECT_EQ(points[35].process, second);
        EXPECT_EQ(points.back().name, second + "_150C_2v00");
    }
}

TEST(OneSession, ProcessRowsKeepTheProcessAlone)
{
    const std::vector<ResultRow> rows{{"ss", "ns_per_pf", "", "", 0, 0, 9.9},          {"tt", "ns_per_pf", "", "", 0, 0, 3.2},
                                      {"ss_n45C_1v35", "cell_rise", "Y", "A", 0.01, 0.0005, 0.2},
                                      {"tt_n45C_1v35", "cell_rise", "Y", "A", 0.01, 0.0005, 0.1},
                                      {"ff_n45C_1v35", "cell_rise", "Y", "A", 0.01, 0.0005, 0.05}};
    const auto kept = process_rows(rows, project().process("tt"));
    ASSERT_EQ(kept.size(), 2u);
    EXPECT_EQ(kept[0].point, "tt");
    EXPECT_EQ(kept[1].point, "tt_n45C_1v35");
    EXPECT_EQ(process_rows(rows, process_named("ss")).size(), 2u);
    EXPECT_TRUE(process_rows(rows, process_named("nokit")).empty());
}

// the hold slope of the process itself, whichever process's row comes first
TEST(OneSession, FitTakesTheSlopeOfItsOwnProcess)
{
    for (bool ss_first : {true, false}) {
        auto rows = training_rows(smooth_delay);
        const ResultRow other{"ss", "ns_per_pf", "", "", 0, 0, 9.9};
        if (ss_first)
            rows.insert(rows.begin(), other);
        else
            rows.insert(rows.begin() + 1, other);
        EXPECT_DOUBLE_EQ(fitted(rows).ns_per_pf, 3.2);
    }
}

TEST(OneSession, FitWithoutItsOwnSlopeFails)
{
    auto rows = training_rows(smooth_delay);
    rows.front().point = "ss";
    expect_error([&] { fitted(rows); }, "Model", "no ns_per_pf");
}

// Qcrit surfaces of ln(Qcrit/VDD), held to 0.4 fC

namespace {

std::vector<ResultRow> qcrit_rows(const std::function<double(double, double)> &qcrit)
{
    std::vector<ResultRow> rows;
    for (const auto &point : project().process("tt").training())
        for (const char *pulse : {"I1", "I2"})
            rows.push_back({point.name, "qcrit", "Y", pulse, 0, 0.010, (pulse[1] == '1' ? 1.0 : 0.9) * qcrit(point.vdd, point.temp)});
    return rows;
}

ValidationRow qcrit_with(double simulated, double predicted)
{
    ValidationRow row = row_with(simulated, predicted, "qcrit");
    row.related_pin = "I1";
    row.load = 0.010;
    row.share = qcrit_share;
    row.ratio = std::fabs(predicted - simulated) / qcrit_share;
    return row;
}

}  // namespace

// Qcrit = VDD exp(quadratic) is an exact surface of ln(Qcrit/VDD): it predicts off the grid and scores
// nothing, and the surface holds Qcrit/VDD
TEST(QcritSurface, ExactFormPredictsOffGrid)
{
    const auto qcrit = [](double v, double t) { return v * std::exp(2.5 + 0.4 * v + 0.002 * t - 0.05 * v * v); };
    const auto entries = fit_qcrit(project().cell(inverter), project().process("tt"), qcrit_rows(qcrit), {"I1", "I2"}, {10});
    ASSERT_EQ(entries.size(), 2u);
    EXPECT_EQ(entries[0].related_pin, "I1");
    EXPECT_EQ(entries[1].related_pin, "I2");
    EXPECT_LT(entries[0].surface.score, 0.01);
    EXPECT_FALSE(entries[0].surface.direct);
    // off the grid in both axes and in the last interval of each
    for (const auto &[v, t] : {std::pair{1.61, 23.0}, std::pair{1.93, 131.0}}) {
        EXPECT_NEAR(predict_qcrit(entries[0], v, t), qcrit(v, t), 1e-6) << v << " V " << t << " C";
        EXPECT_NEAR(entries[0].surface.predict(v, t), qcrit(v, t) / v, 1e-6);
        EXPECT_NEAR(predict_qcrit(entries[1], v, t), 0.9 * qcrit(v, t), 1e-6);
    }
}

// the share is 0.4 fC on Qcrit, not on Qcrit/VDD: a spike of 0.6 fC at one inner point scores above 1
// wherever the surface cannot take it up, and a spike of 0.04 fC scores below 1
TEST(QcritSurface, ShareHoldsQcritNotQcritOverVdd)
{
    const auto smooth = [](double v, double t) { return v * std::exp(2.5 + 0.4 * v + 0.002 * t); };
    auto spiked = [&](double size) {
        return [=](double v, double t) { return smooth(v, t) + (v == 1.65 && t == 45.0 ? size : 0.0); };
    };
    const Cell &cell = project().cell(inverter);
    const auto big = fit_qcrit(cell, project().process("tt"), qcrit_rows(spiked(0.6)), {"I1"}, {10});
    const auto small = fit_qcrit(cell, project().process("tt"), qcrit_rows(spiked(0.04)), {"I1"}, {10});
    EXPECT_GT(big[0].surface.score, 1.0);
    EXPECT_LT(small[0].surface.score, 1.0);
}

TEST(QcritSurface, MissingPointFails)
{
    auto rows = qcrit_rows([](double v, double) { return 20 * v; });
    rows.erase(std::remove_if(rows.begin(), rows.end(), [](const ResultRow &row) { return row.related_pin == "I2" && row.point == "tt_045C_1v65"; }),
               rows.end());
    expect_error([&] { fit_qcrit(project().cell(inverter), project().process("tt"), rows, {"I1", "I2"}, {10}); }, "MissingPoint",
                 "tt_045C_1v65 has no qcrit I2 of Y at 10 fF");
}

TEST(QcritSurface, JudgedJustPastTheShare)
{
    EXPECT_TRUE(judge_qcrit({qcrit_with(20.0, 20.39)}).pass);
    const QcritVerdict past = judge_qcrit({qcrit_with(20.0, 20.41)});
    EXPECT_FALSE(past.pass);
    EXPECT_NE(past.reason.find("off by 0.410 fC"), std::string::npos) << past.reason;
}

// the worst is the greatest magnitude, a negative error as much as a positive one, in either order;
// direct values are counted and not judged, and timing rows are left to judge_validation
TEST(QcritSurface, WorstInBothOrders)
{
    const ValidationRow positive = qcrit_with(20.0, 20.2), negative = qcrit_with(30.0, 29.7);
    EXPECT_DOUBLE_EQ(judge_qcrit({positive, negative}).worst.simulated, 30.0);
    EXPECT_DOUBLE_EQ(judge_qcrit({negative, positive}).worst.simulated, 30.0);
    EXPECT_NEAR(judge_qcrit({negative, positive}).worst_fc, 0.3, 1e-12);

    ValidationRow direct = qcrit_with(20.0, 25.0);
    direct.direct = true;
    const QcritVerdict verdict = judge_qcrit({direct, positive, row_with(0.1, 0.2)});
    EXPECT_TRUE(verdict.pass);
    EXPECT_EQ(verdict.direct, 1);
    EXPECT_EQ(verdict.predicted, 1);
    const ValidationVerdict timing = judge_validation({qcrit_with(20.0, 25.0), row_with(0.1, 0.1)});
    EXPECT_TRUE(timing.pass);
    EXPECT_EQ(timing.predicted, 1);
}

TEST(QcritSurface, ModelJsonRoundTrip)
{
    CellModel model;
    model.cell = inverter;
    ProcessModel tt = fitted(training_rows(smooth_delay));
    tt.training_folder = "build/runs/x";
    tt.training_digest = "d";
    tt.description_digest = "e";
    tt.qcrit = fit_qcrit(project().cell(inverter), project().process("tt"), qcrit_rows([](double v, double t) { return 20 * v + 0.01 * t; }),
                         {"I2"}, {10});
    model.processes.push_back(tt);
    const CellModel back = model_from_json(model_json(model));
    ASSERT_EQ(back.processes[0].qcrit.size(), 1u);
    EXPECT_EQ(back.processes[0].qcrit[0].related_pin, "I2");
    EXPECT_DOUBLE_EQ(predict_qcrit(back.processes[0].qcrit[0], 1.7, 30), predict_qcrit(tt.qcrit[0], 1.7, 30));
}

// an entry marked direct keeps its best surface, and validation records that surface's error, which the
// inversion check reads
TEST(Surrogate, ValidationRecordsSurfaceOfMarkedEntry)
{
    CellModel model = inverter_model();
    ProcessModel &process = model.processes.front();
    process.entries.front().surface.direct = true;
    const EntryModel &marked = process.entries.front();
    const auto rows = full_validation(process);
    int seen = 0;
    for (const auto &row : rows)
        if (row.figure == marked.figure && row.related_pin == marked.related_pin && same_value(row.slew, marked.slew) &&
            same_value(row.load, marked.load)) {
            ++seen;
            EXPECT_TRUE(row.direct);
            EXPECT_DOUBLE_EQ(row.predicted, marked.surface.predict(row.vdd, row.temp));
            EXPECT_NEAR(row.simulated, 0.99 * row.predicted, 1e-12);
            EXPECT_GT(row.ratio, 0);
        }
    EXPECT_EQ(seen, static_cast<int>(project().process("tt").validated().size()));
}

TEST(Surrogate, NoPredictedTableEntryMisses)
{
    ValidationRow marked = row_with(0.5, 0.501);
    marked.direct = true;
    const ValidationVerdict verdict = judge_validation({marked, marked});
    EXPECT_FALSE(verdict.pass);
    EXPECT_EQ(verdict.direct, 2);
    EXPECT_NE(verdict.reason.find("every one is marked direct"), std::string::npos) << verdict.reason;
    EXPECT_FALSE(judge_validation({}).pass);
    EXPECT_TRUE(judge_validation({marked, row_with(0.5, 0.501)}).pass);
}
