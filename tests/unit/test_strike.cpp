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

#include <algorithm>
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

// search from a neighbour's value

namespace {

bool simulated(const QcritResult &result, double charge)
{
    for (const auto &step : result.log)
        if (std::fabs(step.charge - charge) < 1e-9)
            return true;
    return false;
}

}  // namespace

TEST(Strike, NeighbourBracketHoldsTheCrossing)
{
    int transients = 0;
    // Qcrit 18 fC and 117 fC, started from 18.5 fC and 115 fC
    const auto results = search_qcrit_from(linear({20, 130}, &transients), {18.5, 115}, QcritLimits());
    ASSERT_EQ(results.size(), 2u);
    EXPECT_NEAR(results[0].qcrit, 18, 0.05);
    EXPECT_NEAR(results[1].qcrit, 117, 0.05);
    // both ends first, each in one transient for both instances, and no widening
    EXPECT_DOUBLE_EQ(results[0].log[0].charge, 0.95 * 18.5);
    EXPECT_DOUBLE_EQ(results[0].log[1].charge, 1.05 * 18.5);
    EXPECT_DOUBLE_EQ(results[1].log[0].charge, 0.95 * 115);
    EXPECT_DOUBLE_EQ(results[1].log[1].charge, 1.05 * 115);
    EXPECT_EQ(static_cast<std::size_t>(transients), results[0].log.size());
    EXPECT_LT(transients, 10);
}

// the upper end 1.05 s is not upset: it becomes the lower end, and the upper end doubles its distance
// from s until the output is upset, every end simulated
TEST(Strike, NeighbourHighEndShortWidens)
{
    const double start = 10;
    const auto results = search_qcrit_from(linear({14.4}), {start}, QcritLimits());   // Qcrit 12.96 fC
    EXPECT_NEAR(results[0].qcrit, 12.96, 0.05);
    for (double end : {9.5, 10.5, 11.0, 12.0, 14.0})
        EXPECT_TRUE(simulated(results[0], end)) << end;
    EXPECT_FALSE(simulated(results[0], 18.0));
}

// the lower end 0.95 s is already upset: it becomes the upper end, and the lower end widens downwards
TEST(Strike, NeighbourLowEndUpsetWidens)
{
    const double start = 10;
    const auto results = search_qcrit_from(linear({7.7}), {start}, QcritLimits());   // Qcrit 6.93 fC
    EXPECT_NEAR(results[0].qcrit, 6.93, 0.05);
    for (double end : {9.5, 10.5, 9.0, 8.0, 6.0})
        EXPECT_TRUE(simulated(results[0], end)) << end;
    EXPECT_FALSE(simulated(results[0], 2.0));
}

// one instance widens and the other does not; each keeps its own bracket
TEST(Strike, NeighbourWidensOneInstanceOnly)
{
    const auto results = search_qcrit_from(linear({14.4, 20}), {10, 18}, QcritLimits());
    EXPECT_NEAR(results[0].qcrit, 12.96, 0.05);
    EXPECT_NEAR(results[1].qcrit, 18, 0.05);
}

// a lower end widened to zero charge that is still upset fails
TEST(Strike, NeighbourUpsetAtZeroFails)
{
    const StrikeMargins always = [](const std::vector<double> &charges) { return std::vector<double>(charges.size(), -0.1); };
    expect_error([&] { search_qcrit_from(always, {10}, QcritLimits()); }, "QcritBracket", "upset with no charge");
}

// an upper end that reaches the most charge with no upset fails
TEST(Strike, NeighbourNoUpsetAtTheMostChargeFails)
{
    const StrikeMargins never = [](const std::vector<double> &charges) { return std::vector<double>(charges.size(), 0.1); };
    expect_error([&] { search_qcrit_from(never, {1000}, QcritLimits()); }, "QcritBracket", "not upset at 6400 fC");
}

// ends that are upset below and not above are not a bracket
TEST(Strike, NeighbourBackwardEndsFail)
{
    const StrikeMargins backward = [](const std::vector<double> &charges) {
        std::vector<double> margins;
        for (double charge : charges)
            margins.push_back(charge - 10.0);
        return margins;
    };
    expect_error([&] { search_qcrit_from(backward, {10}, QcritLimits()); }, "QcritBracket", "is upset at 9.5 fC and not at 10.5 fC");
}

TEST(Strike, NeighbourStartsAllOrNone)
{
    expect_error([&] { search_qcrit_from(linear({20, 20}), {18, 0}, QcritLimits()); }, "QcritBracket", "has no start");
    const auto none = search_qcrit_from(linear({20, 130}), {0, 0}, QcritLimits());
    const auto full = search_qcrit(linear({20, 130}), 2, QcritLimits());
    ASSERT_EQ(none.size(), 2u);
    EXPECT_EQ(none[0].log.size(), full[0].log.size());
    EXPECT_DOUBLE_EQ(none[1].qcrit, full[1].qcrit);
}

// the nearest point over the spans, the earlier of equals, and none of another process
TEST(Strike, NearestPointPicks)
{
    const Corner point{"p", "tt", 1.60, 50};
    const std::vector<Corner> a{{"a", "tt", 1.70, 50}, {"b", "tt", 1.60, 80}};
    // 0.1 V of a 0.5 V span is 0.2; 30 C of 190 C is 0.158
    EXPECT_EQ(nearest_point(point, a, 0.5, 190), 1u);
    const std::vector<Corner> b{a[1], a[0]};
    EXPECT_EQ(nearest_point(point, b, 0.5, 190), 0u);
    // equal distances: the earlier
    const Corner middle{"m", "tt", 1.5, 50};
    const std::vector<Corner> c{{"c", "tt", 1.75, 50}, {"d", "tt", 1.25, 50}};
    EXPECT_EQ(nearest_point(middle, c, 0.5, 190), 0u);
    const std::vector<Corner> d{{"e", "ss", 1.60, 50}};
    EXPECT_EQ(nearest_point(point, d, 0.5, 190), 1u);
    EXPECT_EQ(nearest_point(point, {}, 0.5, 190), 0u);
    expect_error([&] { nearest_point(point, a, 0, 190); }, "QcritBracket", "spans");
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

// Qcrit searched in a corner session from a start 8% off the value of a full search from [0, 100 fC]
// in a session of its own: both land on the same crossing, every load and pulse in one transient
TEST(Strike, CornerQcritFromStartMatchesFullSearch)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(inputiso);
    const Corner &corner = p.corner("tt_060C_1v50");
    const std::string folder = scratch_folder("corner_qcrit");
    const QcritInstances instances = qcrit_instances();

    StrikeSession full = open_strike(p, cell, folder + "/full", QcritLimits());
    std::vector<double> values;
    for (std::size_t k = 0; k < instances.loads.size(); k += 2) {
        const auto found = full.striker->qcrit(corner, {instances.loads[k], instances.loads[k + 1]},
                                               {instances.pulses[k], instances.pulses[k + 1]});
        values.push_back(found[0].qcrit);
        values.push_back(found[1].qcrit);
    }
    full.session->close();

    std::vector<double> starts;
    for (std::size_t k = 0; k < values.size(); ++k)
        starts.push_back(values[k] * (k % 2 ? 0.92 : 1.08));
    const auto outcome =
        corner_rows(p, cell, corner, {}, 3.0, false, kit_thresholds(p, {corner}), Settings(), folder + "/runs", starts);
    std::size_t compared = 0;
    for (const auto &row : outcome.rows) {
        if (row.figure != "qcrit")
            continue;
        ASSERT_LT(compared, values.size());
        EXPECT_EQ(row.related_pin, instances.shapes[compared]);
        EXPECT_DOUBLE_EQ(row.load, instances.loads[compared]);
        std::cout << row.related_pin << " " << row.load * 1e3 << " fF: " << row.value << " fC against " << values[compared] << " fC\n";
        EXPECT_NEAR(row.value, values[compared], 0.05) << row.related_pin << " " << row.load;
        ++compared;
    }
    EXPECT_EQ(compared, values.size());
}

namespace {

// each Qcrit group with its own step and stop against a 1 ps step to 1.02 ns, at the slowest and the
// fastest training point of each process as training ranks them. Both settings are run at the same two
// charges 0.05 fC either side of the group's own Qcrit, and each crossing is taken by linear
// interpolation between them, so the difference is the setting's and not the searches' stopping error.
void groups_against_one_picosecond(const std::string &cell_name, const std::vector<Corner> &points)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(cell_name);
    const std::string folder = scratch_folder("qcrit_groups");
    double worst = 0;
    std::vector<std::string> processes;
    for (const auto &point : points)
        if (std::find(processes.begin(), processes.end(), point.process) == processes.end())
            processes.push_back(point.process);

    // one session for each process, with a circuit for each group
    for (const auto &process : processes) {
        const std::string where = folder + "/" + process;
        make_dirs(where);
        std::string sources;
        for (const auto &group : qcrit_groups()) {
            const Bench bench = make_strike_bench(p, cell, group.kind, process, bench_vdd, group_instances(group).shapes,
                                                  group.limits.strike_start);
            write_text(where + "/" + group.kind + ".cir", bench.text);
            sources += "source " + group.kind + ".cir\n";
        }
        const std::string path = p.path("decks/session.sp");
        const std::string header = render(read_text(path), {{"stage", "test"}, {"cell", cell.name}, {"sources", sources}}, path);
        Session session(where, header.substr(0, header.find('\n')));
        session.run(header.substr(header.find('\n') + 1));
        Circuits circuits(session, bench_vdd);

        for (const auto &point : points) {
            if (point.process != process)
                continue;
            for (const auto &group : qcrit_groups()) {
                const QcritInstances instances = group_instances(group);
                QcritLimits fine = group.limits;
                fine.max_step = 0.001;
                fine.stop = 0;
                Striker at_chosen(cell, group.kind, instances.shapes, group.limits, session, circuits);
                Striker at_fine(cell, group.kind, instances.shapes, fine, session, circuits);
                const auto found = at_chosen.qcrit(point, instances.loads, instances.pulses);
                std::vector<double> below, above;
                for (const auto &result : found) {
                    below.push_back(result.qcrit - 0.05);
                    above.push_back(result.qcrit + 0.05);
                }
                const auto crossing = [&](Striker &striker) {
                    const auto low = striker.margins(point, instances.loads, instances.pulses, below);
                    const auto high = striker.margins(point, instances.loads, instances.pulses, above);
                    std::vector<double> charges;
                    for (std::size_t k = 0; k < low.size(); ++k) {
                        EXPECT_TRUE(low[k] >= 0 && high[k] < 0) << point.name << " " << instances.shapes[k] << " " << instances.loads[k]
                                                                << ": no crossing within 0.05 fC of " << found[k].qcrit << " fC";
                        charges.push_back(below[k] + (above[k] - below[k]) * low[k] / (low[k] - high[k]));
                    }
                    return charges;
                };
                const auto chosen = crossing(at_chosen);
                const auto reference = crossing(at_fine);
                for (std::size_t k = 0; k < chosen.size(); ++k) {
                    const double difference = chosen[k] - reference[k];
                    worst = std::max(worst, std::fabs(difference));
                    std::printf("%s %s %s %g fF: %.4f fC against %.4f fC at 1 ps (%+.4f)\n", cell_name.c_str(), point.name.c_str(),
                                instances.shapes[k].c_str(), instances.loads[k] * 1e3, chosen[k], reference[k], difference);
                    EXPECT_LE(std::fabs(difference), 0.025) << point.name << " " << instances.shapes[k] << " " << instances.loads[k];
                }
            }
        }
        session.close();
    }
    std::printf("%s: worst %.4f fC of 0.025 fC\n", cell_name.c_str(), worst);
}

}  // namespace

TEST(Strike, IsolationQcritGroupsAgainstOnePicosecond)
{
    groups_against_one_picosecond("sky130_fd_sc_hd__lpflow_inputiso1p_1",
                                  {{"tt_n45C_1v35", "tt", 1.35, -45}, {"tt_150C_2v00", "tt", 2.00, 150},
                                   {"ss_n45C_1v30", "ss", 1.30, -45}, {"ss_150C_1v85", "ss", 1.85, 150},
                                   {"ff_n45C_1v50", "ff", 1.50, -45}, {"ff_045C_2v05", "ff", 2.05, 45}});
}

TEST(Strike, InverterQcritGroupsAgainstOnePicosecond)
{
    groups_against_one_picosecond("sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
                                  {{"tt_n45C_1v35", "tt", 1.35, -45}, {"tt_000C_2v00", "tt", 2.00, 0},
                                   {"ss_n45C_1v30", "ss", 1.30, -45}, {"ss_000C_1v85", "ss", 1.85, 0},
                                   {"ff_n45C_1v50", "ff", 1.50, -45}, {"ff_045C_2v05", "ff", 2.05, 45}});
}
