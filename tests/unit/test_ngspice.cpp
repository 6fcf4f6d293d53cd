#include "common/config.h"
#include "measure/characterise.h"
#include "measure/characteriser.h"
#include "measure/table.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <functional>
#include <memory>
#include <sstream>
#include <string>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

using namespace amtis;

namespace {

const char *const clkbuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
const char *const inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

Project project() { return load_project(source_folder()); }

const Arc &first_arc(const Cell &cell)
{
    return cell.arcs.front();
}

void expect_settle_error(const std::function<void()> &action)
{
    try {
        action();
        ADD_FAILURE() << "no Settle error";
    } catch (const Error &error) {
        EXPECT_EQ(error.name(), "Settle") << error.what();
    }
}

// a session of the processes given, with a characteriser selected at one point
struct Opened {
    std::unique_ptr<Session> session;
    std::unique_ptr<Characteriser> characteriser;
};

Opened open_at(const Project &p, const Cell &cell, const std::vector<std::string> &processes, const Corner &point,
               const std::string &folder, const Settings &settings = Settings())
{
    Opened opened;
    opened.session = open_session(p, cell, "test", processes, settings, folder);
    opened.characteriser = std::make_unique<Characteriser>(p, cell, std::vector<Corner>{point}, kit_thresholds(p, {point}),
                                                           settings, *opened.session);
    opened.characteriser->select(point);
    return opened;
}

// rise delay of the first arc at one slew and load, in a session of the processes given
double delay_at(const Project &p, const Cell &cell, const std::vector<std::string> &processes, const Corner &point,
                const std::string &folder)
{
    Opened opened = open_at(p, cell, processes, point, folder);
    const double delay = opened.characteriser->row(first_arc(cell), 0.1, {0.02}, 3.0).front().cell_rise;
    opened.session->close();
    return delay;
}

}  // namespace

// R1: every process circuit of a session against a fresh session on the same .lib section
TEST(Ngspice, CornerCircuitsMatchFreshSessions)
{
    const Project p = project();
    const Cell &cell = p.cell(clkbuf);
    const std::vector<std::string> processes{"tt", "ss", "ff"};
    const std::string folder = scratch_folder("r1");

    auto session = open_session(p, cell, "test", processes, Settings(), folder + "/all");
    std::map<std::string, double> shared;
    std::vector<Corner> points;
    for (const auto &process : processes)
        points.push_back({process + "_100C_1v60", process, 1.60, 100});
    Characteriser characteriser(p, cell, points, kit_thresholds(p, points), Settings(), *session);
    for (const auto &point : points) {
        characteriser.select(point);
        shared[point.process] = characteriser.row(first_arc(cell), 0.1, {0.02}, 3.0).front().cell_rise;
    }
    session->close();

    for (const auto &point : points) {
        const double fresh = delay_at(p, cell, {point.process}, point, folder + "/" + point.process);
        EXPECT_NEAR(shared[point.process], fresh, 0.005 * fresh) << point.process;
    }
    // the circuits really differ: ss is slower and ff faster than tt
    EXPECT_GT(shared["ss"], 1.05 * shared["tt"]);
    EXPECT_LT(shared["ff"], 0.95 * shared["tt"]);
}

// R2: after a change of VDD and temperature the delay is the 125 C one, not the 27 C one
TEST(Ngspice, TemperatureSurvivesReset)
{
    const Project p = project();
    const Cell &cell = p.cell(clkbuf);
    const std::string folder = scratch_folder("r2");
    // at 1.40 V the delay moves with temperature by far more than the 0.5% bound
    const Corner cold{"tt_027C_1v40", "tt", 1.40, 27};
    const Corner hot{"tt_125C_1v40", "tt", 1.40, 125};

    const Corner between{"tt_027C_1v60", "tt", 1.60, 27};
    auto session = open_session(p, cell, "test", {"tt"}, Settings(), folder + "/session");
    Characteriser characteriser(p, cell, {cold, between, hot}, kit_thresholds(p, {cold}), Settings(), *session);
    characteriser.select(cold);
    const double at_cold = characteriser.row(first_arc(cell), 0.1, {0.02}, 3.0).front().cell_rise;

    // a change of VDD between them, so the hot row follows an alter of every supply at VDD
    characteriser.select(between);
    characteriser.select(hot);
    const double at_hot = characteriser.row(first_arc(cell), 0.1, {0.02}, 3.0).front().cell_rise;
    const std::string script = read_text(folder + "/session/session.sp");
    const std::size_t altered = script.rfind("alter v_kapwr dc = 1.4\nalter v_vpwr dc = 1.4\nalter v_vpb dc = 1.4\n");
    ASSERT_NE(altered, std::string::npos);
    EXPECT_NE(script.find("set temp=125", altered), std::string::npos);

    // a reset with no set temp after it runs at 27 C, which the log check refuses
    session->run("alterparam vsup=1.4\nreset");
    EXPECT_THROW(session->analyse("op", 125), Error);
    session->close();

    const double fresh_hot = delay_at(p, cell, {"tt"}, hot, folder + "/fresh");
    EXPECT_NEAR(at_hot, fresh_hot, 0.005 * fresh_hot);
    EXPECT_GT(std::fabs(at_hot - at_cold), 0.02 * at_cold);
}

// VDD moved back and forth on two circuits of one session gives the values of fresh sessions
TEST(Ngspice, SupplyChangesAcrossCircuits)
{
    const Project p = project();
    const Cell &cell = p.cell(clkbuf);
    const std::string folder = scratch_folder("vdd");
    const std::vector<Corner> points{{"tt_100C_1v40", "tt", 1.40, 100}, {"ss_100C_1v60", "ss", 1.60, 100},
                                     {"tt_100C_1v95", "tt", 1.95, 100}, {"ss_100C_1v40", "ss", 1.40, 100},
                                     {"tt_100C_1v40", "tt", 1.40, 100}};

    auto session = open_session(p, cell, "test", {"tt", "ss"}, Settings(), folder + "/shared");
    Characteriser characteriser(p, cell, points, kit_thresholds(p, points), Settings(), *session);
    std::vector<double> shared;
    for (const auto &point : points) {
        characteriser.select(point);
        shared.push_back(characteriser.row(first_arc(cell), 0.1, {0.02}, 3.0).front().cell_rise);
    }
    session->close();

    EXPECT_NEAR(shared[4], shared[0], 0.001 * shared[0]);
    EXPECT_GT(shared[0], 1.2 * shared[2]);
    const double fresh = delay_at(p, cell, {"ss"}, points[3], folder + "/fresh");
    EXPECT_NEAR(shared[3], fresh, 0.005 * fresh);
}

// the reason VDD is altered on the sources: ngspice 45 keeps the deck of the circuit loaded or
// reset last only, so an alterparam on an earlier circuit is refused and its reset reloads another
TEST(Ngspice, ResetOfEarlierCircuitIsRefused)
{
    const std::string folder = scratch_folder("reset");
    write_text(folder + "/first.cir", "* first circuit\n.param vsup=1.8\nv1 a 0 {vsup}\nr1 a 0 1k\n.end\n");
    write_text(folder + "/second.cir", "* second circuit\n.param vsup=1.8\nv1 a 0 {vsup}\nr1 a 0 1k\n.end\n");
    write_text(folder + "/run.sp", "* probe\n.control\nsource first.cir\nsource second.cir\nsetcirc 2\n"
                                   "alterparam vsup=1.4\nreset\nsetcirc 2\nalterparam vsup=1.3\nreset\n"
                                   "setcirc 2\nalterparam vsup=1.2\n.endc\n.end\n");
    // ngspice exits 1 on the refused command, so the status is not asked for
    const std::string command = "cd '" + folder + "' && ngspice -b run.sp > out.txt 2>&1";
    std::system(command.c_str());
    const std::string output = read_text(folder + "/out.txt");

    EXPECT_NE(output.find("Reset re-loads circuit"), std::string::npos) << output;
    EXPECT_NE(output.find("No internal deck available"), std::string::npos) << output;
}

TEST(Ngspice, TemperatureCheckRefusesWrongLine)
{
    const std::string log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n";
    try {
        check_temperature(log, 125);
        FAIL() << "a 27 C analysis passed as 125 C";
    } catch (const Error &error) {
        EXPECT_EQ(error.name(), "Temperature");
    }
    EXPECT_NO_THROW(check_temperature(log, 27));
    EXPECT_THROW(check_temperature("no analysis here\n", 27), Error);
}

// R3: the kit's SPICE netlist of lsbuf_lh_isowell_4 never reaches VGND; the other five cells do
TEST(Ngspice, RailCheckFailsKitLevelShifterNetlist)
{
    const Project p = project();
    const std::string runs = scratch_folder("r3");
    Cell kit_netlist = p.cell("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4");
    kit_netlist.netlist.clear();
    try {
        rail_stage(p, kit_netlist, kit_thresholds(p, {}), Settings(), runs);
        FAIL() << "the kit netlist of lsbuf passed the rail check";
    } catch (const Error &error) {
        EXPECT_EQ(error.name(), "RailCheck");
        EXPECT_NE(std::string(error.what()).find("output X"), std::string::npos);
    }
}

TEST(Ngspice, RailCheckPassesEveryOtherCell)
{
    const Project p = project();
    const std::string runs = scratch_folder("r3pass");
    for (const auto &cell : p.cells) {
        if (cell.name != "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4") {
            EXPECT_NO_THROW(rail_stage(p, cell, kit_thresholds(p, {}), Settings(), runs)) << cell.name;
        }
    }
}

// pin capacitance by charge over swing against AC admittance integrated over the swing
TEST(Ngspice, PinCapacitanceMatchesAdmittance)
{
    const Project p = project();
    const Cell &cell = p.cell(clkbuf);
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    Opened opened = open_at(p, cell, {"tt"}, point, scratch_folder("pincap"));
    Session *session = opened.session.get();
    const PinCapacitance charge = opened.characteriser->capacitance("A");

    // small-signal capacitance at 37 bias points, integrated by the trapezoid rule
    const int steps = 36;
    double integral = 0, previous = 0;
    for (int k = 0; k <= steps; ++k) {
        const double level = point.vdd * k / steps;
        char commands[512];
        std::snprintf(commands, sizeof commands,
                      "alter @vcin_a[pulse] = [ %.6g %.6g 0 1e-12 1e-12 1e-9 2e-9 ]\nalter @vcin_a[acmag] = 1\n", level, level);
        session->run(commands);
        session->analyse("ac lin 1 1e6 1e6", point.temp);
        const auto values = Session::values(session->run("let cpin = -imag(i(vcin_a))/(2*pi*1e6)\nprint cpin\ndestroy all"));
        const double c = values.at("cpin") * 1e12;
        if (k > 0)
            integral += 0.5 * (c + previous) * point.vdd / steps;
        previous = c;
    }
    session->run("alter @vcin_a[acmag] = 0");
    session->close();
    const double admittance = integral / point.vdd;
    std::printf("clkbufkapwr_8 A at tt, 1.80 V, 25 C: charge %.5f pF rising, %.5f pF falling; admittance %.5f pF\n",
                charge.rise, charge.fall, admittance);
    EXPECT_NEAR(charge.rise, admittance, 0.05 * admittance);
    EXPECT_NEAR(charge.fall, admittance, 0.05 * admittance);
}

// the 20 ps maximum step against a 1 ps one at the ends of the slew index
TEST(Ngspice, MaximumStepAgainstOnePicosecond)
{
    const Project p = project();
    const Cell &cell = p.cell(clkbuf);
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const std::string folder = scratch_folder("step");
    Settings coarse, fine;
    fine.max_step = 0.001;
    auto session = open_session(p, cell, "test", {"tt"}, coarse, folder);
    const auto thresholds = kit_thresholds(p, {point});
    Characteriser with_coarse(p, cell, {point}, thresholds, coarse, *session);
    with_coarse.select(point);
    Characteriser with_fine(p, cell, {point}, thresholds, fine, *session);
    with_fine.select(point);
    for (double slew : {0.01, 1.5}) {
        const std::vector<double> loads{0.0005, 0.05, 0.5};
        const auto a = with_coarse.row(first_arc(cell), slew, loads, 4.0);
        const auto b = with_fine.row(first_arc(cell), slew, loads, 4.0);
        for (size_t k = 0; k < loads.size(); ++k) {
            EXPECT_NEAR(a[k].cell_rise, b[k].cell_rise, std::max(0.002 * std::fabs(b[k].cell_rise), 0.0002));
            EXPECT_NEAR(a[k].cell_fall, b[k].cell_fall, std::max(0.002 * std::fabs(b[k].cell_fall), 0.0002));
            EXPECT_NEAR(a[k].rise_transition, b[k].rise_transition, std::max(0.002 * b[k].rise_transition, 0.0002));
            EXPECT_NEAR(a[k].fall_transition, b[k].fall_transition, std::max(0.002 * b[k].fall_transition, 0.0002));
        }
    }
    session->close();
}

// max_capacitance by search against a second transient of three instances around it
// pin capacitance with its 20 ps maximum step against a 1 ps step
TEST(Ngspice, CapacitanceStepAgainstOnePicosecond)
{
    const Project p = project();
    const Cell &cell = p.cell(inputiso);
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    Settings fine;
    fine.capacitance_max_step = 0.001;
    Opened coarse_run = open_at(p, cell, {"tt"}, point, scratch_folder("cap-coarse"));
    Opened fine_run = open_at(p, cell, {"tt"}, point, scratch_folder("cap-fine"), fine);
    for (const auto &pin : cell.inputs()) {
        const PinCapacitance coarse = coarse_run.characteriser->capacitance(pin);
        const PinCapacitance reference = fine_run.characteriser->capacitance(pin);
        EXPECT_NEAR(coarse.rise, reference.rise, 0.002 * reference.rise) << pin;
        EXPECT_NEAR(coarse.fall, reference.fall, 0.002 * reference.fall) << pin;
    }
    coarse_run.session->close();
    fine_run.session->close();
}

// a row whose hold is too short to settle is run again with the hold doubled, up to settle_retries
// times, and is taken from a run with the hold that settled doubled once more; a 0.2 pF load at 1.80 V
// settles within 2% after 1.6 ns of hold, while its second edge moves by 1.3% until about 3.2 ns
TEST(Ngspice, UnsettledRowRerunsWithDoubledHold)
{
    const Project p = project();
    const Cell &cell = p.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const std::vector<double> loads{0.2};

    Settings one_retry;
    one_retry.settle_retries = 1;
    Opened short_of = open_at(p, cell, {"tt"}, point, scratch_folder("settle-one"), one_retry);
    expect_settle_error([&] { short_of.characteriser->row(first_arc(cell), 0.1, loads, 0.4); });
    short_of.session->close();

    Settings three_retries;
    three_retries.settle_retries = 3;
    const std::string folder = scratch_folder("settle-three");
    Opened opened = open_at(p, cell, {"tt"}, point, folder, three_retries);
    const auto rerun = opened.characteriser->row(first_arc(cell), 0.1, loads, 0.4);
    const auto settled = opened.characteriser->row(first_arc(cell), 0.1, loads, 6.4);
    opened.session->close();
    EXPECT_NEAR(rerun[0].cell_rise, settled[0].cell_rise, 0.002 * settled[0].cell_rise);
    EXPECT_NEAR(rerun[0].fall_transition, settled[0].fall_transition, 0.002 * settled[0].fall_transition);

    // the log holds the tries of the first row (0.4, 0.8 and 1.6 ns) and the run it is taken from (3.2 ns)
    const std::string log = read_text(folder + "/session.log");
    for (const char *hold : {"hold 0.4 ", "hold 0.8 ", "hold 1.6 ", "hold 3.2 "})
        EXPECT_NE(log.find(hold), std::string::npos) << hold;
    EXPECT_EQ(log.find("hold 12.8 "), std::string::npos);
}

// every session runs ngspice with the allocator CMake found, and says so in its log
TEST(Ngspice, SessionPreloadsTheAllocator)
{
    const std::string folder = scratch_folder("allocator");
    Session session(folder, "* allocator");
    const std::string output = session.run("shell echo preload=$LD_PRELOAD");
    session.close();
    EXPECT_NE(std::string(ngspice_allocator).find("libjemalloc.so.2"), std::string::npos) << ngspice_allocator;
    EXPECT_NE(output.find(std::string("preload=") + ngspice_allocator), std::string::npos) << output;
    EXPECT_NE(read_text(folder + "/session.log").find(std::string("amtis: ngspice runs with LD_PRELOAD=") + ngspice_allocator),
              std::string::npos);
}

// the readline of a session keeps no history, so the ten-thousandth command costs what the first did;
// with the history kept, a block of 10 000 commands took 1.4 s first and 10 s after 50 000 more
TEST(Ngspice, CommandsDoNotSlowDownOverASession)
{
    const std::string folder = scratch_folder("history");
    Session session(folder, "* history");
    EXPECT_NE(session.run("shell echo inputrc=$INPUTRC").find("inputrc=inputrc"), std::string::npos);
    EXPECT_NE(read_text(folder + "/inputrc").find("set history-size 0"), std::string::npos);
    std::string block;
    for (int k = 0; k < 5000; ++k)
        block += "let x" + std::to_string(k % 100) + " = " + std::to_string(k) + "\n";
    const auto timed = [&] {
        const auto start = std::chrono::steady_clock::now();
        session.run(block);
        return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    };
    const double first = std::min(timed(), timed());
    for (int k = 0; k < 6; ++k)
        timed();
    const double last = std::min(timed(), timed());
    session.close();
    std::printf("5000 commands: %.3f s at the start of a session, %.3f s after 40 000 more\n", first, last);
    EXPECT_LT(last, 2 * first + 0.1);
}

// a source held at a level has no corner within the run, so a flat 31 ns transient runs at the 100 ps
// maximum step; with the 2 ns period of the first release it took 749 time points
TEST(Ngspice, FlatRunIsNotCutByHeldSources)
{
    const Project p = project();
    const Cell &cell = p.cell(inputiso);
    const Corner point{"tt_045C_1v76", "tt", 1.76, 45};
    Opened opened = open_at(p, cell, {"tt"}, point, scratch_folder("flat"));
    Session &session = *opened.session;
    const auto points = [&](const std::string &alters) {
        session.run(alters);
        session.analyse("tran 1e-12 31e-9 0 1e-10", point.temp);
        const auto values = Session::values(session.run("print length(time)\ndestroy all"));
        return values.at("length(time)");
    };
    // as the bench is written, then with every source altered to a held level
    const double as_written = points("");
    std::string alters;
    for (const auto &pin : cell.inputs())
        alters += "alter @" + input_source(pin) + "[pulse] = " + dc_pulse(0) + "\nalter @" + capacitance_source(pin) +
                  "[pulse] = " + dc_pulse(0) + "\n";
    const double held = points(alters);
    opened.session->close();
    std::printf("flat 31 ns run of inputiso1p_1: %.0f time points as written, %.0f held\n", as_written, held);
    EXPECT_LE(as_written, 400);
    EXPECT_LE(held, 400);
    EXPECT_GE(held, 310);
}

// the tt circuit of clkinvkapwr_2 holds the 18 instances of its named load axis; a row of 19 loads, as
// after refinement grows the axis by one point, runs as two transients that each span the row, with the
// hold of the heaviest load, is counted as split, and gives the values of one 19-instance transient
TEST(Ngspice, RowOverTwoTransientsMatchesOneTransient)
{
    const Project p = project();
    const Cell &cell = p.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const Settings split;
    ASSERT_EQ(row_instances(cell, "tt", split), 18);
    std::vector<double> loads;
    for (int k = 0; k < 19; ++k)
        loads.push_back(round_index(0.0005 * std::pow(400.0, k / 18.0)));
    const DirectRow request{first_arc(cell).from, 0.1, loads};
    int splits = 0;
    const auto entries = [&](const Settings &settings, const std::string &folder) {
        auto session = open_session(p, cell, "test", {"tt"}, settings, folder);
        Characteriser characteriser(p, cell, {point}, kit_thresholds(p, {point}), settings, *session);
        const auto rows = characteriser.rows_at({request}, 2.0, false);
        splits = characteriser.split_rows();
        session->close();
        return rows;
    };
    Settings whole;
    whole.instances = 19;
    const std::string split_folder = scratch_folder("split-row");
    const auto a = entries(split, split_folder);
    EXPECT_EQ(splits, 1);
    const auto b = entries(whole, scratch_folder("whole-row"));
    EXPECT_EQ(splits, 0);
    ASSERT_EQ(a.size(), 4 * loads.size());
    ASSERT_EQ(a.size(), b.size());
    for (size_t k = 0; k < a.size(); ++k) {
        ASSERT_EQ(a[k].figure, b[k].figure);
        ASSERT_DOUBLE_EQ(a[k].load, b[k].load);
        EXPECT_NEAR(a[k].value, b[k].value, std::max(0.002 * std::fabs(b[k].value), 0.0001)) << a[k].figure << " " << a[k].load;
    }
    const std::string bench = read_text(split_folder + "/bench_tt.cir");
    EXPECT_NE(bench.find("\nx17 "), std::string::npos);
    EXPECT_EQ(bench.find("\nx18 "), std::string::npos);

    // both transients hold as long as the 0.2 pF load needs
    const std::string log = read_text(split_folder + "/session.log");
    const auto hold_of = [&](const std::string &start) {
        const size_t at = log.find(start);
        if (at == std::string::npos)
            return std::string("no line with '" + start + "'");
        const size_t from = log.find(" hold ", at) + 6;
        return log.substr(from, log.find(' ', from) - from);
    };
    std::ostringstream second;
    second << "loads 9 top " << loads[17] << " ";
    EXPECT_EQ(hold_of("loads 10 top 0.2 "), hold_of(second.str()));
    EXPECT_EQ(hold_of(second.str()).find("no line"), std::string::npos);
}

TEST(Ngspice, MaxCapacitanceMeetsTransitionLimit)
{
    const Project p = project();
    const Cell &cell = p.cell(inputiso);
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    Opened opened = open_at(p, cell, {"tt"}, point, scratch_folder("maxcap"));
    double per_pf = 0;
    const double load = opened.characteriser->max_capacitance(first_arc(cell), per_pf);

    const double limit = kit_thresholds(p, {point}).at("tt").max_transition;
    const auto edges = opened.characteriser->row(first_arc(cell), limit, {0.95 * load, load, 1.05 * load}, 8.0);
    opened.session->close();
    EXPECT_LT(worse_transition(edges[0]), limit);
    EXPECT_NEAR(worse_transition(edges[1]), limit, 0.002);
    EXPECT_GT(worse_transition(edges[2]), limit);
}

// the slowest point of the ss grid (1.30 V, -45 C): at review the search of inputiso1p_1 failed there with
// Settle at its first upper end, 0.1 pF, with the output at 1.138 V of 1.30 V at the second edge. That
// row does not settle with the 8.5 ns hold of the search, is run again with 17 ns and taken from a run
// with 34 ns, and the load found meets the limit on both arcs
TEST(Ngspice, SlowestSsPointSearchSettles)
{
    const Project p = project();
    const Cell &cell = p.cell(inputiso);
    const Corner point{"ss_n45C_1v30", "ss", 1.30, -45};
    const std::string folder = scratch_folder("maxcap-ss");
    Opened opened = open_at(p, cell, {"ss"}, point, folder);
    const double limit = kit_thresholds(p, {point}).at("ss").max_transition;
    for (const auto &arc : cell.arcs) {
        double per_pf = 0;
        const double load = opened.characteriser->max_capacitance(arc, per_pf);
        const auto edges = opened.characteriser->row(arc, limit, {0.95 * load, load, 1.05 * load}, 0.5 + 4 * 1.1 * limit);
        std::printf("inputiso1p_1 %s to %s at ss, 1.30 V, -45 C: max_capacitance %.4f pF, %.4f ns there\n", arc.from.c_str(),
                    arc.to.c_str(), load, worse_transition(edges[1]));
        EXPECT_LT(worse_transition(edges[0]), limit) << arc.from;
        EXPECT_NEAR(worse_transition(edges[1]), limit, 0.002) << arc.from;
        EXPECT_GT(worse_transition(edges[2]), limit) << arc.from;
    }
    opened.session->close();
    const std::string log = read_text(folder + "/session.log");
    for (const auto &arc : cell.arcs)
        for (const char *hold : {" hold 8.5 ", " hold 17 ", " hold 34 "})
            EXPECT_NE(log.find("row ss_n45C_1v30 " + arc.from + " slew 1.5 loads 1 top 0.1" + hold), std::string::npos)
                << arc.from << hold;
}

// an entry marked direct is taken from the corner stage's session, which runs every marked row of the
// cell; the same row alone in a fresh session at the corner gives the same values
TEST(Ngspice, DirectRowMatchesFreshSession)
{
    const Project p = project();
    const Cell &cell = p.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    const Corner &corner = p.corner("tt_060C_1v50");
    const std::vector<double> loads{0.0005, 0.02};
    const std::string folder = scratch_folder("direct");
    const auto outcome = corner_rows(p, cell, corner, {{"A", 0.01, loads}, {"A", 1.5, loads}}, 3.0, true,
                                     kit_thresholds(p, {corner}), Settings(), folder + "/runs");

    Opened opened = open_at(p, cell, {"tt"}, corner, folder + "/fresh");
    const auto fresh = opened.characteriser->row(first_arc(cell), 1.5, loads, opened.characteriser->hold_for(loads.back()));
    opened.session->close();

    int compared = 0;
    for (const auto &row : outcome.rows) {
        if (row.slew != 1.5 || row.related_pin != "A")
            continue;
        const size_t k = row.load == loads[0] ? 0 : 1;
        const double value = row.figure == "cell_rise"         ? fresh[k].cell_rise
                             : row.figure == "cell_fall"       ? fresh[k].cell_fall
                             : row.figure == "rise_transition" ? fresh[k].rise_transition
                                                               : fresh[k].fall_transition;
        EXPECT_NEAR(row.value, value, 0.005 * std::fabs(value)) << row.figure << " at " << row.load << " pF";
        ++compared;
    }
    EXPECT_EQ(compared, 8);
}

// a direct session whose index may not grow: every missed entry is a row of its own that reads back
TEST(Ngspice, InterpolationMissRowsReadBack)
{
    const Project p = project();
    const Cell &cell = p.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    const Corner &corner = p.corner("tt_025C_1v80");
    Settings settings;
    settings.start_points = 3;
    settings.max_points = 3;
    const auto outcome = characterise(p, cell, {corner}, kit_thresholds(p, {corner}), settings, scratch_folder("misses"));

    const auto rows = read_results(outcome.folder + "/results.csv");
    int misses = 0;
    for (const auto &row : rows)
        if (row.figure == "interpolation_miss") {
            ++misses;
            EXPECT_EQ(row.point, corner.name);
            EXPECT_EQ(row.pin, "Y");
            EXPECT_EQ(row.related_pin.substr(0, 2), "A ");
            EXPECT_GT(std::fabs(row.value), 0.001);
        }
    EXPECT_GT(misses, 4);
}

// the rail stage under a project root whose path closes the quotes of a shell command around it
TEST(Ngspice, RailStageUnderQuotedRoot)
{
    namespace fs = std::filesystem;
    const std::string base = scratch_folder("quoted");
    const std::string victim = base + "/victim";
    make_dirs(victim);
    write_text(victim + "/keep", "kept\n");
    const std::string root = base + "/a b' '" + base + "/victim' 'c";
    make_dirs(root + "/signoff");
    fs::copy(source_folder() + "/cells", root + "/cells", fs::copy_options::recursive);
    fs::copy(source_folder() + "/decks", root + "/decks", fs::copy_options::recursive);
    fs::copy(source_folder() + "/signoff/lpflow.limits.toml", root + "/signoff/lpflow.limits.toml");

    const Project p = load_project(root);
    const Cell &cell = p.cell(clkbuf);
    rail_stage(p, cell, kit_thresholds(p, {}), Settings(), p.path("build/runs"));

    int complete = 0;
    for (const auto &entry : fs::directory_iterator(root + "/build/runs/" + cell.name))
        complete += entry.is_directory() && read_results(entry.path().string() + "/results.csv").size() > 0 ? 1 : 0;
    EXPECT_EQ(complete, 1);
    EXPECT_EQ(read_text(victim + "/keep"), "kept\n");
    fs::remove_all(base);
}

namespace {

// ngspice on PATH replaced by a script in a scratch folder
class NgspiceStandIn : public ::testing::Test {
protected:
    void SetUp() override
    {
        folder = scratch_folder("standin");
        path_ = std::getenv("PATH");
        setenv("PATH", (folder + "/bin:" + path_).c_str(), 1);
        make_dirs(folder + "/bin");
    }

    void TearDown() override
    {
        setenv("PATH", path_.c_str(), 1);
        std::filesystem::remove_all(folder);
    }

    void stand_in(const std::string &script)
    {
        const std::string file = folder + "/bin/ngspice";
        write_text(file, "#!/bin/sh\n" + script);
        std::filesystem::permissions(file, std::filesystem::perms::owner_all);
    }

    void prints_version(const std::string &line) { stand_in("echo '******'\necho '" + line + "'\n"); }

    // a session through the run folder driver, with a body that runs one command batch
    void session(const RunFolder &run)
    {
        double seconds = 0;
        run_in_folder(run, "* stand-in\necho start", "deck", {}, [](Session &session) {
            session.run("echo body");
            return std::vector<ResultRow>{};
        }, seconds);
    }

    std::string folder;

private:
    std::string path_;
};

// answers every echo, as ngspice -p does
const char *const echoing = "while read -r line; do\n"
                            "  case \"$line\" in\n"
                            "    quit) exit 0 ;;\n"
                            "    'echo '*) printf '%s\\n' \"${line#echo }\" ;;\n"
                            "  esac\n"
                            "done\n";

}  // namespace

TEST_F(NgspiceStandIn, Version45)
{
    prints_version("** ngspice-45 : Circuit level simulation program");
    EXPECT_EQ(ngspice_version(), "ngspice-45");

    prints_version("** ngspice-45.2 : Circuit level simulation program");
    EXPECT_EQ(ngspice_version(), "ngspice-45.2");
}

TEST_F(NgspiceStandIn, Version44Refused)
{
    prints_version("** ngspice-44 : Circuit level simulation program");

    expect_error([] { ngspice_version(); }, "NgspiceVersion", "found ngspice-44, but the engine needs ngspice 45");
}

TEST_F(NgspiceStandIn, Version46Refused)
{
    prints_version("** ngspice-46 : Circuit level simulation program");

    expect_error([] { ngspice_version(); }, "NgspiceVersion", "found ngspice-46, but the engine needs ngspice 45");
}

TEST_F(NgspiceStandIn, Version450Refused)
{
    prints_version("** ngspice-450 : Circuit level simulation program");

    expect_error([] { ngspice_version(); }, "NgspiceVersion", "found ngspice-450");
}

TEST_F(NgspiceStandIn, GarbledVersionRefused)
{
    for (const char *line : {"** ngspice-4x5 : Circuit level simulation program", "** ngspice-45abc", "** ngspice-.45",
                             "** ngspice- : Circuit level simulation program"}) {
        prints_version(line);
        expect_error([] { ngspice_version(); }, "NgspiceVersion", "garbled");
    }

    prints_version("** spice : Circuit level simulation program");
    expect_error([] { ngspice_version(); }, "Ngspice", "printed no version");
    stand_in("echo '** ngspice-45 : Circuit level simulation program'\nexit 1\n");
    expect_error([] { ngspice_version(); }, "Ngspice", "printed no version");
}

TEST_F(NgspiceStandIn, KilledWhileRunning)
{
    stand_in("read -r line\nkill -KILL $$\n");
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");

    expect_error([&] { session(run); }, "Ngspice", "ngspice was killed by signal 9 (SIGKILL) in " + run.path);

    EXPECT_FALSE(std::filesystem::exists(run.path));
    EXPECT_TRUE(std::filesystem::exists(run.path + ".failed/session.log"));
}

TEST_F(NgspiceStandIn, KilledAtQuit)
{
    std::string script = echoing;
    script.replace(script.find("exit 0"), 6, "kill -TERM $$");
    stand_in(script);
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");

    expect_error([&] { session(run); }, "Ngspice", "ngspice was killed by signal 15 (SIGTERM) in " + run.path);

    EXPECT_FALSE(std::filesystem::exists(run.path));
    EXPECT_TRUE(std::filesystem::exists(run.path + ".failed/session.log"));
}

TEST_F(NgspiceStandIn, ExitStatusReported)
{
    stand_in("read -r line\nexit 3\n");
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");

    expect_error([&] { session(run); }, "Ngspice", "ngspice exited with status 3 in " + run.path);
}

// the folder removed under a live session: the session's error comes first, the rename failure after it
TEST_F(NgspiceStandIn, FolderRemovedUnderSessionKeepsSessionError)
{
    stand_in(echoing);
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");
    double seconds = 0;

    try {
        run_in_folder(run, "* removed\necho start", "deck", {}, [&](Session &session) -> std::vector<ResultRow> {
            session.run("echo body");
            std::filesystem::remove_all(run.path);
            throw Error("Settle", "output at 1.138 V of 1.30 V");
        }, seconds);
        FAIL() << "no amtis::Error thrown";
    } catch (const Error &error) {
        const std::string text = error.what();
        EXPECT_EQ(error.name(), "Settle") << text;
        EXPECT_EQ(text.rfind("Settle: output at 1.138 V of 1.30 V (RunFolder: cannot rename " + run.path + " to " + run.path + ".failed)", 0),
                  0u) << text;
    }
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));
}

// two runs of one folder at once: the second fails at once and leaves the first alone
TEST_F(NgspiceStandIn, SecondRunOfHeldFolderFails)
{
    stand_in(echoing);
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");
    double seconds = 0;
    bool refused = false;

    const auto rows = run_in_folder(run, "* first\necho start", "deck", {}, [&](Session &session) {
        session.run("echo body");
        try {
            double other = 0;
            run_in_folder(run, "* second\necho start", "deck", {}, [](Session &) { return std::vector<ResultRow>{}; }, other);
        } catch (const Error &error) {
            refused = error.name() == "RunFolderLocked" &&
                      std::string(error.what()).find(run.path + " is held by another run") != std::string::npos;
        }
        EXPECT_EQ(read_text(run.path + "/deck.sp"), "deck");
        return std::vector<ResultRow>{{"tt_025C_1v80", "rail", "X", "A=0", 0, 0, 0}};
    }, seconds);

    EXPECT_TRUE(refused);
    EXPECT_TRUE(run.complete());
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));
    const int descriptor = open((run.path + ".lock").c_str(), O_RDWR);
    ASSERT_GE(descriptor, 0);
    EXPECT_EQ(flock(descriptor, LOCK_EX | LOCK_NB), 0);
    close(descriptor);
}

// a lock held by another process refuses the run, and a failed run frees the lock
TEST_F(NgspiceStandIn, LockHeldByOtherProcess)
{
    stand_in(echoing);
    const RunFolder run = run_folder(folder + "/runs", "cell", "deck", "ngspice-45", "", "code");
    make_dirs(folder + "/runs/cell");
    int ready[2], release[2];
    ASSERT_EQ(pipe(ready), 0);
    ASSERT_EQ(pipe(release), 0);
    const pid_t holder = fork();
    ASSERT_GE(holder, 0);
    if (holder == 0) {
        const int descriptor = open((run.path + ".lock").c_str(), O_RDWR | O_CREAT, 0644);
        const char taken = flock(descriptor, LOCK_EX) == 0 ? 'y' : 'n';
        if (write(ready[1], &taken, 1) != 1)
            _exit(1);
        char done;
        _exit(read(release[0], &done, 1) == 1 ? 0 : 1);
    }
    char taken = 0;
    ASSERT_EQ(read(ready[0], &taken, 1), 1);
    ASSERT_EQ(taken, 'y');

    expect_error([&] { session(run); }, "RunFolderLocked", run.path);
    EXPECT_FALSE(std::filesystem::exists(run.path));
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));

    ASSERT_EQ(write(release[1], "x", 1), 1);
    int status = 0;
    waitpid(holder, &status, 0);
    stand_in("read -r line\nexit 3\n");
    expect_error([&] { session(run); }, "Ngspice", "status 3");
    stand_in(echoing);
    EXPECT_NO_THROW(session(run));
    EXPECT_TRUE(run.complete());
}
