#include "common/config.h"
#include "measure/characterise.h"
#include "measure/characteriser.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include "command_outcome.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <map>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <utility>

using namespace amtis;

namespace {

const std::string script = source_folder() + "/scripts/session_times";

Outcome session_times(const std::string &arguments) { return run_command("'" + script + "' " + arguments); }

Outcome on_log(const std::string &text, const std::string &options = "")
{
    const std::string path = scratch_folder("times") + "/session.log";
    write_text(path, text);
    return session_times(options + " '" + path + "'");
}

const std::string row = "amtis: row tt_n45C_1v35 A slew 0.01 loads 14 top 0.1772 hold 22.5 stop 45.1\n";
const std::string search = "amtis: row tt_n45C_1v35 A slew 1.5 loads 1 top 0.05 hold 3.5 stop 9.6\n";
const std::string qcrit_cold = "amtis: Qcrit at tt_n45C_1v35\n";
const std::string qcrit_fast = "amtis: Qcrit at ff_n45C_1v50\n";

std::string took(const std::string &seconds) { return "amtis: analysis took " + seconds + " s\n"; }

// transients and seconds of every kind in the totals table of the script's output
std::map<std::string, std::pair<int, double>> totals(const std::string &text)
{
    static const std::regex line(R"(^\| ([a-z ]+) \| (\d+) \| ([0-9.]+) \| (?:[0-9.]+ )?\|$)");
    std::map<std::string, std::pair<int, double>> found;
    std::istringstream lines(text);
    std::string each;
    std::smatch match;
    while (std::getline(lines, each))
        if (std::regex_match(each, match, line))
            found[match[1]] = {std::stoi(match[2]), std::stod(match[3])};
    return found;
}

}  // namespace

TEST(SessionTimes, TotalsByKind)
{
    const Outcome outcome = on_log("Circuit: bench\n" + row + "Doing analysis at TEMP = -45\namtis: analysis took 1.25 s\n" + search +
                                   "amtis: analysis took 0.5 s\namtis: analysis took 0.05 s\n");
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    EXPECT_NE(outcome.text.find("| table row | 1 | 1.25 | 1.250 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| search row | 1 | 0.50 | 0.500 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| all | 3 | 1.80 | |"), std::string::npos) << outcome.text;
}

TEST(SessionTimes, RefusesGarbledOrUnfinishedLogs)
{
    EXPECT_EQ(on_log("").status, 1);
    EXPECT_EQ(on_log(row).status, 1);
    EXPECT_EQ(on_log(row + search + "amtis: analysis took 1 s\n").status, 1);
    EXPECT_EQ(on_log(row + "amtis: analysis took soon s\n").status, 1);
    EXPECT_EQ(on_log(row + "amtis: analysis took -1 s\n").status, 1);
    EXPECT_EQ(on_log("amtis: something else\n").status, 1);
    EXPECT_EQ(on_log(row + "amtis: analysis took 1 s\n", "--point tt_000C_2v00").status, 1);
    EXPECT_EQ(session_times("/nonexistent/session.log").status, 1);
    EXPECT_EQ(session_times("").status, 2);
}

// the lines of a real session: each row and capacitance run, its announcement and its time, whether or
// not the batch before it ended on ngspice's prompt
TEST(SessionTimes, ReadsARealSession)
{
    const Project project = load_project(source_folder());
    const Cell &cell = project.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
    const Corner point{"tt_025C_1v80", "tt", 1.80, 25};
    const std::string folder = scratch_folder("times-session");
    auto session = open_session(project, cell, "test", {"tt"}, Settings(), folder);
    Characteriser characteriser(project, cell, {point}, kit_thresholds(project, {point}), Settings(), *session);
    characteriser.select(point);
    characteriser.row(cell.arcs.front(), 0.1, {0.0005, 0.01}, 2.0);
    for (double slew : {0.01, 0.03, 1.5})
        characteriser.row(cell.arcs.front(), slew, {0.0005}, 2.0);
    characteriser.capacitance("A");
    session->close();

    const Outcome outcome = session_times("--point tt_025C_1v80 '" + folder + "/session.log'");
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    EXPECT_NE(outcome.text.find("| tt_025C_1v80 | table row | A | 0.1000 | 2 | 0.0100 | 2.00 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| table row | 1 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| search row | 3 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| capacitance | 1 |"), std::string::npos) << outcome.text;
}

TEST(SessionTimes, QcritSearchIsAKindOfItsOwn)
{
    const std::string log = took("0.05") + row + took("1.25") + qcrit_cold + "Doing analysis at TEMP = -45\n" + took("0.5") + took("0.25") +
                            took("0.25") + search + took("0.5") + qcrit_fast + took("0.125") + took("0.125");
    const Outcome outcome = on_log(log);
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    EXPECT_NE(outcome.text.find("| tt_n45C_1v35 | qcrit | 3 transients | | | | | | 1.000 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| ff_n45C_1v50 | qcrit | 2 transients | | | | | | 0.250 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| search row | 1 | 0.50 | 0.500 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| table row | 1 | 1.25 | 1.250 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| qcrit | 5 | 1.25 | 0.250 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| other analysis | 1 | 0.05 | 0.050 |"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("| all | 8 | 3.05 | |"), std::string::npos) << outcome.text;
}

TEST(SessionTimes, PointPicksItsQcritTransients)
{
    const std::string log = qcrit_cold + took("0.5") + took("0.25") + qcrit_fast + took("0.125") + took("0.125") + took("0.25") + row + took("1.25");

    const Outcome fast = on_log(log, "--point ff_n45C_1v50");
    ASSERT_EQ(fast.status, 0) << fast.text;
    EXPECT_NE(fast.text.find("| ff_n45C_1v50 | qcrit | 3 transients | | | | | | 0.500 |"), std::string::npos) << fast.text;
    EXPECT_EQ(fast.text.find("tt_n45C_1v35"), std::string::npos) << fast.text;
    EXPECT_EQ(totals(fast.text), (std::map<std::string, std::pair<int, double>>{{"qcrit", {3, 0.5}}, {"all", {3, 0.5}}})) << fast.text;

    const Outcome cold = on_log(log, "--point tt_n45C_1v35");
    ASSERT_EQ(cold.status, 0) << cold.text;
    EXPECT_EQ(totals(cold.text),
              (std::map<std::string, std::pair<int, double>>{{"qcrit", {2, 0.75}}, {"table row", {1, 1.25}}, {"all", {3, 2.0}}}))
        << cold.text;
}

TEST(SessionTimes, RefusesGarbledQcritLines)
{
    for (const char *line : {"amtis: Qcrit at\n", "amtis: Qcrit at \n", "amtis: Qcrit at tt_n45C_1v35 ff_n45C_1v50\n",
                                    "amtis: Qcrit tt_n45C_1v35\n", "amtis: Qcrit at  tt_n45C_1v35\n"}) {
        const Outcome outcome = on_log(std::string(line) + took("0.5"));
        EXPECT_EQ(outcome.status, 1) << line << outcome.text;
        EXPECT_NE(outcome.text.find("Qcrit"), std::string::npos) << line << outcome.text;
    }

    EXPECT_EQ(on_log(qcrit_cold + took("soon")).status, 1);
    EXPECT_EQ(on_log(qcrit_cold + took("-0.5")).status, 1);
    EXPECT_EQ(on_log(qcrit_cold).status, 1);
    EXPECT_EQ(on_log(qcrit_cold + qcrit_fast + took("0.5")).status, 1);
    EXPECT_EQ(on_log(qcrit_cold + row + took("1.25")).status, 1);
    EXPECT_EQ(on_log(row + qcrit_cold + took("0.5") + took("0.5")).status, 1);
    EXPECT_EQ(on_log(qcrit_cold + took("0.5") + row).status, 1);
    EXPECT_EQ(on_log(qcrit_cold + took("0.5") + "amtis: something else\n").status, 1);
    EXPECT_EQ(on_log(qcrit_cold + took("0.5"), "--point tt_000C_2v00").status, 1);
}

// a real corner session with a Qcrit search, made by tests/cases/corner_qcrit_session; the kinds,
// counts and times are summed here from its amtis lines and held to what the script prints
TEST(SessionTimes, ReadsACommittedQcritSession)
{
    const std::string path = source_folder() + "/tests/cases/corner_qcrit_session.log";
    const std::string log = read_text(path);

    static const std::regex row_line(R"(^amtis: row \S+ \S+ slew \S+ loads (\d+) .*$)");
    static const std::regex qcrit_line(R"(^amtis: Qcrit at (\S+)$)");
    static const std::regex took_line(R"(^amtis: analysis took (\S+) s$)");
    std::map<std::string, std::pair<int, double>> kinds, searches;
    std::string kind, searched;
    std::istringstream lines(log);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line)) {
        if (std::regex_match(line, match, row_line)) {
            kind = match[1] == "1" ? "search row" : "table row";
            searched.clear();
        } else if (line.rfind("amtis: capacitance ", 0) == 0) {
            kind = "capacitance";
            searched.clear();
        } else if (std::regex_match(line, match, qcrit_line)) {
            searched = match[1];
        } else if (std::regex_match(line, match, took_line)) {
            const double seconds = std::stod(match[1]);
            const std::string of = !kind.empty() ? kind : !searched.empty() ? "qcrit" : "other analysis";
            kinds[of].first += 1;
            kinds[of].second += seconds;
            kinds["all"].first += 1;
            kinds["all"].second += seconds;
            if (of == "qcrit") {
                searches[searched].first += 1;
                searches[searched].second += seconds;
            }
            kind.clear();
        }
    }
    ASSERT_EQ(searches.size(), 1u) << path;
    ASSERT_GT(kinds["qcrit"].first, 1) << path;
    const auto &[point, search] = *searches.begin();

    for (const std::string &options : {std::string(), "--point " + point}) {
        const Outcome outcome = session_times(options + " '" + path + "'");
        ASSERT_EQ(outcome.status, 0) << options << outcome.text;
        const auto printed = totals(outcome.text);
        ASSERT_EQ(printed.size(), kinds.size()) << options << outcome.text;
        for (const auto &[name, expected] : kinds) {
            ASSERT_TRUE(printed.count(name)) << name << " " << options << outcome.text;
            EXPECT_EQ(printed.at(name).first, expected.first) << name << " " << options;
            EXPECT_NEAR(printed.at(name).second, expected.second, 0.0051) << name << " " << options;
        }
        char point_line[160];
        std::snprintf(point_line, sizeof point_line, "| %s | qcrit | %d transients | | | | | | %.3f |", point.c_str(), search.first,
                      search.second);
        EXPECT_NE(outcome.text.find(point_line), std::string::npos) << point_line << "\n" << outcome.text;
    }
}
