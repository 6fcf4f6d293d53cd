#include "common/config.h"
#include "measure/characterise.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include "command_outcome.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <string>
#include <sys/wait.h>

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
