#include "common/config.h"
#include "common/model.h"
#include "measure/characterise.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "strike/pulse.h"
#include "strike/qcrit.h"

#include "expect_error.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

using namespace amtis;

namespace {

// an output that falls by charge / capacitance, the threshold at 0.9 V
StrikeMargins linear(const std::vector<double> &capacitances, int *transients = nullptr)
{
    return [=](const std::vector<double> &charges) {
        if (transients)
            ++*transients;
        std::vector<double> margins;
        for (std::size_t k = 0; k < charges.size(); ++k)
            margins.push_back(0.9 - charges[k] / capacitances[k]);
        return margins;
    };
}

}  // namespace

// search

TEST(Strike, ThresholdIsHalfTheSupply)
{
    EXPECT_DOUBLE_EQ(qcrit_threshold(1.8), 0.9);
    EXPECT_DOUBLE_EQ(qcrit_threshold(1.4), 0.7);
}

TEST(Strike, SearchesSideBySide)
{
    int transients = 0;
    const auto results = search_qcrit(linear({20, 130}, &transients), 2, QcritLimits());

    ASSERT_EQ(results.size(), 2u);
    EXPECT_NEAR(results[0].qcrit, 18, 0.05);
    EXPECT_NEAR(results[1].qcrit, 117, 0.05);
    // one transient serves both searches, so there are as many as the longer search needs
    EXPECT_EQ(static_cast<std::size_t>(transients), std::max(results[0].log.size(), results[1].log.size()));
    EXPECT_EQ(results[0].log.size(), results[1].log.size());
}

TEST(Strike, UpsetWithNoChargeFails)
{
    auto upset = [](const std::vector<double> &charges) { return std::vector<double>(charges.size(), -0.1); };

    expect_error([&] { search_qcrit(upset, 1, QcritLimits()); }, "QcritBracket", "no charge");
}

TEST(Strike, ZeroMarginWithNoChargeFails)
{
    auto level = [](const std::vector<double> &charges) { return std::vector<double>(charges.size(), 0.0); };

    expect_error([&] { search_qcrit(level, 1, QcritLimits()); }, "QcritBracket", "no charge");
}

TEST(Strike, UpsetJustInsideTheLastEnd)
{
    // 0.9 V on 7110 fF needs 6399 fC, just below the last upper end of 6.4 pC
    const auto results = search_qcrit(linear({6399.0 / 0.9}), 1, QcritLimits());

    EXPECT_NEAR(results[0].qcrit, 6399, 0.05);
}

TEST(Strike, NoUpsetAtTheLastEndFails)
{
    expect_error([&] { search_qcrit(linear({6401.0 / 0.9}), 1, QcritLimits()); }, "QcritBracket", "6400");
}

TEST(Strike, NoCaptureStepsAreCounted)
{
    const auto results = search_qcrit(linear({100}), 1, QcritLimits());

    int not_upset = 0;
    for (const auto &step : results[0].log)
        if (step.margin >= 0)
            ++not_upset;
    EXPECT_EQ(results[0].no_capture, not_upset);
    // the zero-charge end and at least one step below Qcrit
    EXPECT_GE(results[0].no_capture, 2);
    EXPECT_LT(results[0].no_capture, static_cast<int>(results[0].log.size()));
}

TEST(Strike, GarbledMarginsFail)
{
    auto short_list = [](const std::vector<double> &) { return std::vector<double>{0.5}; };
    auto not_a_number = [](const std::vector<double> &charges) { return std::vector<double>(charges.size(), std::nan("")); };

    expect_error([&] { search_qcrit(short_list, 2, QcritLimits()); }, "Measurement");
    expect_error([&] { search_qcrit(not_a_number, 1, QcritLimits()); }, "Measurement");
}

TEST(Strike, TooFewStepsFail)
{
    QcritLimits limits;
    limits.steps = 1;
    auto curved = [](const std::vector<double> &charges) {
        std::vector<double> margins;
        for (double charge : charges)
            margins.push_back(0.9 - std::pow(charge / 30, 3));
        return margins;
    };

    expect_error([&] { search_qcrit(curved, 1, limits); }, "SearchSteps");
}

// strike circuits in ngspice

namespace {

struct StrikeSession {
    std::unique_ptr<Session> session;
    std::unique_ptr<Circuits> circuits;
    std::unique_ptr<Striker> striker;
};

StrikeSession open_strike(const Project &p, const Cell &cell, const std::string &folder, const QcritLimits &limits)
{
    make_dirs(folder);
    const Bench bench = make_strike_bench(p, cell, "strike", "tt", bench_vdd, {"I1", "I2"}, limits.strike_start);
    write_text(folder + "/strike_tt.cir", bench.text);
    const std::string path = p.path("decks/session.sp");
    const std::string header =
        render(read_text(path), {{"stage", "test"}, {"cell", cell.name}, {"sources", "source strike_tt.cir\n"}}, path);
    StrikeSession opened;
    opened.session = std::make_unique<Session>(folder, header.substr(0, header.find('\n')));
    opened.session->run(header.substr(header.find('\n') + 1));
    opened.circuits = std::make_unique<Circuits>(*opened.session, bench_vdd);
    opened.striker = std::make_unique<Striker>(cell, "strike", std::vector<std::string>{"I1", "I2"}, limits, *opened.session,
                                               *opened.circuits);
    return opened;
}

const char *const inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

}  // namespace

// a 1 ps pulse leaves the cell no time to restore its output, so Qcrit is the charge that takes
// the load and the output's own capacitance from VDD to VDD/2
TEST(Strike, QcritScale)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(inputiso);
    StrikeSession opened = open_strike(p, cell, scratch_folder("scale"), QcritLimits());
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const double load = 0.010;

    const double output = opened.striker->output_capacitance(point);
    const auto results = opened.striker->qcrit(point, {load, load}, {{"I1", 1.0, 0.1, 0}, {"I2", 0, 0, 0.6}});
    opened.session->close();

    const double hand = (load + output) * 1e3 * point.vdd / 2;
    std::cout << "C_out " << output * 1e3 << " fF, hand " << hand << " fC, Qcrit I1 " << results[0].qcrit << " fC, I2 "
              << results[1].qcrit << " fC\n";
    EXPECT_GT(output, 0.0005);
    EXPECT_LT(output, 0.010);
    EXPECT_NEAR(results[0].qcrit, hand, 0.2 * hand) << "C_out " << output * 1e3 << " fF";
    EXPECT_NEAR(results[1].qcrit, hand, 0.2 * hand) << "C_out " << output * 1e3 << " fF";
    // steps below Qcrit are no capture, and their failed upset-time measurement did not fail the session
    EXPECT_GT(results[0].no_capture, 1);
}

// charge of each pulse as ngspice integrates the injected current
TEST(Strike, InjectedChargeMatchesPulse)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(inputiso);
    StrikeSession opened = open_strike(p, cell, scratch_folder("charge"), QcritLimits());
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const double tau = tau_of(refit_tau().fit, 100, 5);

    const double i1 = opened.striker->injected_charge(point, 0, 0.010, {"I1", 100, 5, 0}, 50);
    const double i2 = opened.striker->injected_charge(point, 1, 0.010, {"I2", 0, 0, tau}, 50);
    opened.session->close();

    std::cout << "injected " << i1 << " fC (I1) and " << i2 << " fC (I2) of 50 fC\n";
    EXPECT_NEAR(i1, 50, 0.25);
    EXPECT_NEAR(i2, 50, 0.25);
}

// the time step of a strike transient against a 1 ps maximum step, at the nominal pulses
TEST(Strike, MaximumStepAgainstOnePicosecond)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(inputiso);
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const double tau = tau_of(refit_tau().fit, 100, 5);
    const std::vector<StrikePulse> pulses{{"I1", 100, 5, 0}, {"I2", 0, 0, tau}};
    QcritLimits fine;
    fine.max_step = 0.001;

    StrikeSession chosen = open_strike(p, cell, scratch_folder("step"), QcritLimits());
    const auto at_chosen = chosen.striker->qcrit(point, {0.002, 0.050}, pulses);
    chosen.session->close();
    StrikeSession one = open_strike(p, cell, scratch_folder("step1"), fine);
    const auto at_one = one.striker->qcrit(point, {0.002, 0.050}, pulses);
    one.session->close();

    for (std::size_t k = 0; k < 2; ++k) {
        std::cout << pulses[k].shape << ": " << at_chosen[k].qcrit << " fC against " << at_one[k].qcrit << " fC\n";
        EXPECT_NEAR(at_chosen[k].qcrit, at_one[k].qcrit, 0.1) << pulses[k].shape;
    }
}
