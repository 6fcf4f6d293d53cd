#include "common/model.h"
#include "signoff/pending.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const limits = R"([[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.80
temp = 25

[[corner]]
name = "ss_100C_1v60"
process = "ss"
vdd = 1.60
temp = 100

[[corner]]
name = "ff_n40C_1v95"
process = "ff"
vdd = 1.95
temp = -40
)";

const char *const tt_lib = R"(
[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.lib"]
)";

const char *const ss_lib = R"(
[[corner]]
name = "ss_100C_1v60"
lib = "build/lib/ss_100C_1v60/amtis_lpflow__ss_100C_1v60.lib"
)";

const char *const ff_lib = R"(
[[corner]]
name = "ff_n40C_1v95"
lib = ["build/lib/ff_n40C_1v95/amtis_lpflow__ff_n40C_1v95.lib"]
)";

bool names(const std::string &problem, const std::string &corner) { return problem.find(corner) != std::string::npos; }

class Pending : public ::testing::Test {
protected:
    void SetUp() override
    {
        root = scratch_folder("pending");
        write_text(root + "/limits.toml", limits);
        std::filesystem::create_directories(root + "/signoff");
        for (const std::string name : {"sample", "lpflow"})
            write_text(root + "/signoff/" + name + ".toml", "include = \"limits.toml\"\n");
        write_text(root + "/signoff/lpflow.limits.toml", limits);
        std::filesystem::create_directories(root + "/build/cmake");
        write_tests("add_test([=[Own.Stand]=] \"true\")\nadd_test([=[Fixture.Other]=] \"true\")\n");
    }

    // the tests that ctest lists in the build folder
    void write_tests(const std::string &text) { write_text(root + "/build/cmake/CTestTestfile.cmake", text); }

    void TearDown() override { std::filesystem::remove_all(root); }

    std::vector<std::string> check(const std::string &corners, const std::string &rows)
    {
        write_text(root + "/signoff/config.toml", "include = \"limits.toml\"\n" + corners);
        write_text(root + "/pending.txt", rows);
        return check_pending(root, "signoff/config.toml", "pending.txt");
    }

    std::string root;
};

}  // namespace

TEST_F(Pending, EveryCornerHasLib)
{
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib + ff_lib, "").empty());
}

TEST_F(Pending, CornerWithNeitherLibNorRow)
{
    const auto problems = check(std::string(tt_lib) + ss_lib, "");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, WiderFigureFails)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + ff_lib +
                                    "\n[models]\nwider = {slew = {factor = 2, reason = \"extrapolated\"}}\n",
                                "");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "wider")) << problems[0];
}

TEST_F(Pending, OtherModelsKeysPass)
{
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib + ff_lib + "\n[models]\nwaveform = [[0, 0], [1, 1]]\n", "").empty());
}

TEST_F(Pending, CornerWithRow)
{
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib, "config:liberty:ff_n40C_1v95/present no ff session yet\n").empty());
}

TEST_F(Pending, CornerWithLibAndRow)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + ff_lib, "config:liberty:ff_n40C_1v95/present no ff session yet\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, RowForUnlockedCorner)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + ff_lib, "config:liberty:tt_150C_1v80/present not characterised\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "tt_150C_1v80")) << problems[0];
}

TEST_F(Pending, CornerRowForEveryConfiguration)
{
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib, "*:liberty:ff_n40C_1v95/present no ff session yet\n").empty());
}

TEST_F(Pending, CornerRowOfAnotherConfiguration)
{
    const auto problems = check(std::string(tt_lib) + ss_lib, "lpflow:liberty:ff_n40C_1v95/present no ff session yet\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, CellRowIsNoCornerRow)
{
    const auto problems = check(std::string(tt_lib) + ss_lib, "config:liberty:inv_1/ff_n40C_1v95/present not built\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, CornerRowForMissCarriesError)
{
    EXPECT_EQ(check(std::string(tt_lib) + ss_lib, "*:liberty:ff_n40C_1v95/present left out: the inverter missed\n").size(), 1u);
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib, "*:liberty:ff_n40C_1v95/present left out: the inverter missed by 4.1%\n").empty());
}

TEST_F(Pending, EmptyLibListIsNoLib)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + "[[corner]]\nname = \"ff_n40C_1v95\"\nlib = []\n", "");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, OtherKeysIgnored)
{
    const std::string rows = "# open items\n\namtis:bench:qcrit not built yet\nsample:liberty:X/tt_025C_1v80/present not built\n";

    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib + ff_lib, rows).empty());
}

TEST_F(Pending, IncludeList)
{
    write_text(root + "/config.toml", "include = [\"limits.toml\"]\n" + std::string(tt_lib) + ss_lib);
    write_text(root + "/pending.txt", "");

    const auto problems = check_pending(root, "config.toml", "pending.txt");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, RowWithoutReason)
{
    expect_error([&] { check(std::string(tt_lib) + ss_lib, "config:liberty:ff_n40C_1v95/present   \n"); }, "Pending");
}

TEST_F(Pending, ReadRows)
{
    write_text(root + "/pending.txt", "# open items\n\n  amtis:corner:ff_n40C_1v95\t no ff session yet\n");

    const auto rows = read_pending(root + "/pending.txt");

    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].key, "amtis:corner:ff_n40C_1v95");
    EXPECT_EQ(rows[0].reason, "no ff session yet");
    EXPECT_EQ(rows[0].line, 3);
}

TEST_F(Pending, MissingConfig)
{
    write_text(root + "/pending.txt", "");

    expect_error([&] { check_pending(root, "absent.toml", "pending.txt"); }, "Pending");
}

TEST_F(Pending, MissingPendingFile)
{
    write_text(root + "/config.toml", "include = \"limits.toml\"\n" + std::string(tt_lib) + ss_lib + ff_lib);

    expect_error([&] { check_pending(root, "config.toml", "absent.txt"); }, "Pending");
}

TEST_F(Pending, GarbledConfig)
{
    write_text(root + "/config.toml", "include = \"limits.toml\n[[corner]\n");
    write_text(root + "/pending.txt", "");

    expect_error([&] { check_pending(root, "config.toml", "pending.txt"); }, "Pending");
}

TEST_F(Pending, ConfigWithoutInclude)
{
    write_text(root + "/config.toml", tt_lib);
    write_text(root + "/pending.txt", "");

    expect_error([&] { check_pending(root, "config.toml", "pending.txt"); }, "Pending");
}

// rows under accuracy checks

class PendingRows : public Pending {
protected:
    std::vector<std::string> rows(const std::string &text)
    {
        std::filesystem::create_directories(root + "/tests/unit");
        write_text(root + "/tests/unit/test_own.cpp", "TEST(Own, Stand)\n{\n}\nTEST_F(Fixture, Other) {}\nTEST(Own, Unbuilt) {}\n"
                                                       "TEST(Known, Miss) {}\n");
        write_text(root + "/Makefile", "AMTIS := build/amtis\n.PHONY: check check-own xcheck clean\ncheck-own: $(AMTIS)\n\ttrue\n"
                                       "check: check-own\nxcheck:\n\ttrue\nclean:\n\trm -rf build\n");
        return check(std::string(tt_lib) + ss_lib + ff_lib, text);
    }
};

TEST_F(PendingRows, CleanList)
{
    EXPECT_TRUE(rows("# nothing open\namtis:bench:paths timed-path bench not built; bound 10%\n").empty());
}

TEST_F(PendingRows, SpecRowFails)
{
    const auto problems = rows("sample:spec:qcrit_error the qcrit bench is not built yet\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "sample:spec:qcrit_error")) << problems[0];
}

TEST_F(PendingRows, ReferenceRowFails)
{
    EXPECT_EQ(rows("lpflow:reference 26% at ss_n40C_1v44\n").size(), 1u);
    EXPECT_EQ(rows("lpflow:reference:ss_n40C_1v44 26% against the kit\n").size(), 1u);
}

TEST_F(PendingRows, ArcsItemFails)
{
    EXPECT_EQ(rows("sample:arcs:sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay 6% off\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs the arcs check is not met\n").size(), 1u);
    EXPECT_EQ(rows("*:arcs:* every arc\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowNamingOwnTestPasses)
{
    EXPECT_TRUE(rows("sample:arcs:x/tt/delay tool: signoff reads the wrong edge; Own.Stand stands in\n").empty());
    EXPECT_TRUE(rows("sample:reference tool: the kit table is garbled; make check-own stands in\n").empty());
}

TEST_F(PendingRows, ToolRowNamingNoCheckFails)
{
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: signoff reads the wrong edge\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: Own.Missing stands in\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: make check-absent stands in\n").size(), 1u);
    EXPECT_EQ(rows("sample:spec:qcrit_error tool: make AMTIS stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolPrefixOnlyAtStart)
{
    EXPECT_EQ(rows("sample:arcs:x/tt/delay waits, tool: Own.Stand stands in\n").size(), 1u);
}

TEST_F(PendingRows, PresentRowPasses)
{
    EXPECT_TRUE(rows("lpflow:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/tt_025C_1v80/present not characterised yet\n").empty());
}

TEST_F(PendingRows, PresentRowForMissCarriesError)
{
    const std::string key = "sample:liberty:sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/present ";

    EXPECT_EQ(rows(key + "left out: cell_fall missed the surface share at 1.70 V 150 C\n").size(), 1u);
    EXPECT_TRUE(rows(key + "left out: cell_fall missed the surface share by 4.2% at 1.70 V 150 C\n").empty());
    EXPECT_TRUE(rows(key + "left out: cell_fall misses by 2.9 times the share\n").empty());
}

// 'tool:' rows name a test that ctest lists or a check target of the Makefile

TEST_F(PendingRows, ToolRowNamingCleanFails)
{
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: make clean stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowTargetStartsWithCheck)
{
    EXPECT_TRUE(rows("sample:arcs:x/tt/delay tool: make check stands in\n").empty());
    EXPECT_TRUE(rows("sample:arcs:x/tt/delay tool: make check-own stands in.\n").empty());
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: make xcheck stands in\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: make checkx stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowTestOneCharacterOffFails)
{
    EXPECT_TRUE(rows("sample:arcs:x/tt/delay tool: Own.Stand stands in.\n").empty());
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: Own.Stan stands in\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: Own.Standx stands in\n").size(), 1u);
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: own.Stand stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowTestThatCtestDoesNotListFails)
{
    EXPECT_EQ(rows("sample:arcs:x/tt/delay tool: Own.Unbuilt stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowNamingExpectedFailureFails)
{
    write_tests("add_test([=[Own.Stand]=] \"true\")\nadd_test([=[Known.Miss]=] \"false\")\n"
                "set_tests_properties([=[Known.Miss]=] PROPERTIES WILL_FAIL TRUE)\n");
    const std::string miss = "amtis:miss:Known.Miss scores 0.83 times the share\n";

    EXPECT_TRUE(rows(miss + "sample:arcs:x/tt/delay tool: Own.Stand stands in\n").empty());
    EXPECT_EQ(rows(miss + "sample:arcs:x/tt/delay tool: Known.Miss stands in\n").size(), 1u);
}

TEST_F(PendingRows, ToolRowUnderOwnCheckNamesStandIn)
{
    EXPECT_TRUE(rows("amtis:bench:paths tool: OpenSTA reads no SPEF here; Own.Stand stands in\n").empty());
    EXPECT_EQ(rows("amtis:bench:paths tool: make clean stands in\n").size(), 1u);
}

TEST_F(PendingRows, MissingBuildFolderFails)
{
    std::filesystem::remove_all(root + "/build");

    expect_error([&] { rows("amtis:bench:paths not built\n"); }, "Pending", "build");
}

TEST_F(PendingRows, UnreadableTestListFails)
{
    write_tests("add_test(Own.Stand \"true\"\n");
    expect_error([&] { rows("amtis:bench:paths not built\n"); }, "Pending", "ctest");

    write_tests("");
    expect_error([&] { rows("amtis:bench:paths not built\n"); }, "Pending", "no tests");
}

TEST_F(PendingRows, MissingMakefileFailsMakeRow)
{
    rows("");
    std::filesystem::remove(root + "/Makefile");

    expect_error([&] { check(std::string(tt_lib) + ss_lib + ff_lib, "sample:arcs:x tool: make check-own stands in\n"); },
                 "Pending", "Makefile");
}

// keys

TEST_F(PendingRows, EveryKnownCheckPasses)
{
    for (const std::string check : {"lock", "logic", "liberty", "spec", "rebuilt", "goals", "faults", "surrogate", "bench",
                                    "fault", "latch", "qcrit"})
        EXPECT_TRUE(rows("amtis:" + check + " not built\n").empty()) << check;
    for (const std::string check : {"arcs", "reference"})
        EXPECT_TRUE(rows("sample:" + check + " tool: Own.Stand stands in\n").empty()) << check;
}

TEST_F(PendingRows, UnknownCheckFails)
{
    EXPECT_EQ(rows("amtis:benches:paths not built\n").size(), 1u);
    EXPECT_EQ(rows("amtis:corner:tt_n40C_1v60 no session\n").size(), 1u);
    EXPECT_EQ(rows("amtis:mapping not built\n").size(), 1u);
}

TEST_F(PendingRows, UpperCaseInKeyFails)
{
    EXPECT_TRUE(rows("amtis:bench:paths not built\n").empty());
    EXPECT_EQ(rows("Amtis:bench:paths not built\n").size(), 1u);
    EXPECT_EQ(rows("amtis:Bench:paths not built\n").size(), 1u);
    EXPECT_EQ(rows("AMTIS:LIBERTY:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present not built\n").size(), 1u);
    EXPECT_EQ(rows("amtis:Liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present not built\n").size(), 1u);
    EXPECT_EQ(rows("Sample:liberty:sky130_fd_sc_hd__lpflow_isobufsrc_4/*/present not built\n").size(), 1u);
}

TEST_F(PendingRows, NameIsConfigurationStarOrProject)
{
    EXPECT_TRUE(rows("sample:liberty:X/*/present not built\nlpflow:liberty:X/*/present not built\n"
                     "*:liberty:X/*/present not built\namtis:bench:paths not built\n")
                    .empty());
    EXPECT_EQ(rows("samples:liberty:X/*/present not built\n").size(), 1u);
    EXPECT_EQ(rows("lpflow.limits:liberty:X/*/present not built\n").size(), 1u);
    EXPECT_EQ(rows("amtiss:bench:paths not built\n").size(), 1u);
    EXPECT_EQ(rows("nokit:bench:paths not built\n").size(), 1u);
}

TEST_F(PendingRows, GarbledKeyFails)
{
    EXPECT_EQ(rows("amtis not built\n").size(), 1u);
    EXPECT_EQ(rows("amtis::paths not built\n").size(), 1u);
    EXPECT_EQ(rows("amtis:bench: not built\n").size(), 1u);
    EXPECT_EQ(rows(":bench:paths not built\n").size(), 1u);
}

TEST_F(PendingRows, CarriageReturnFails)
{
    EXPECT_TRUE(rows("# benches\namtis:bench:paths not built\n").empty());
    expect_error([&] { rows("# benches\namtis:bench:paths not built\r\n"); }, "Pending", "line 2 holds a carriage return");
}

// expected failures of ctest stand as NAME:miss:TEST

namespace {

const char *const known_misses = "add_test([=[Own.Stand]=] \"true\")\n"
                                 "add_test([=[Known.Miss]=] \"false\")\n"
                                 "add_test([=[Known.Other]=] \"false\")\n"
                                 "add_test([=[Known.Cleared]=] \"true\")\n"
                                 "set_tests_properties([=[Known.Miss]=] [=[Known.Other]=] PROPERTIES WILL_FAIL TRUE)\n"
                                 "set_tests_properties([=[Known.Cleared]=] PROPERTIES WILL_FAIL FALSE)\n";

const char *const other_row = "amtis:miss:Known.Other scores 0.81 times the share\n";

}  // namespace

TEST_F(PendingRows, ExpectedFailureWithMissRowPasses)
{
    write_tests(known_misses);

    EXPECT_TRUE(rows(std::string("amtis:miss:Known.Miss scores 0.83 times the share\n") + other_row).empty());
}

TEST_F(PendingRows, ExpectedFailureWithoutMissRowFails)
{
    write_tests(known_misses);

    const auto problems = rows(other_row);

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "Known.Miss")) << problems[0];
    ASSERT_EQ(rows("amtis:miss:Known.Miss scores 0.83 times the share\n").size(), 1u);
}

TEST_F(PendingRows, MissRowForUnlistedTestFails)
{
    write_tests(known_misses);

    const auto problems = rows(std::string("amtis:miss:Known.Mis scores 0.83 times the share\n") + other_row);

    ASSERT_EQ(problems.size(), 2u);
    EXPECT_TRUE(names(problems[0], "amtis:miss:Known.Mis:")) << problems[0];
    EXPECT_TRUE(names(problems[1], "Known.Miss")) << problems[1];
}

TEST_F(PendingRows, MissRowForTestExpectedToPassFails)
{
    write_tests(known_misses);
    const std::string both = std::string("amtis:miss:Known.Miss scores 0.83 times the share\n") + other_row;

    EXPECT_EQ(rows(both + "amtis:miss:Known.Cleared scores 1.02 times the share\n").size(), 1u);
    EXPECT_EQ(rows(both + "amtis:miss:Own.Stand scores 1.02 times the share\n").size(), 1u);
}

TEST_F(PendingRows, MissRowCarriesFigure)
{
    write_tests(known_misses);

    EXPECT_EQ(rows(std::string("amtis:miss:Known.Miss another form absorbs the spike\n") + other_row).size(), 1u);
    EXPECT_EQ(rows(std::string("amtis:miss the spike test\n") + other_row).size(), 2u);
}

TEST(PendingKeys, AccuracyKeys)
{
    EXPECT_TRUE(accuracy_key("lpflow:spec:path_error"));
    EXPECT_TRUE(accuracy_key("lpflow:reference"));
    EXPECT_TRUE(accuracy_key("lpflow:reference:tt_025C_1v80"));
    EXPECT_TRUE(accuracy_key("lpflow:arcs"));
    EXPECT_TRUE(accuracy_key("sample-base:arcs:a/b/c"));
    EXPECT_FALSE(accuracy_key("lpflow:spec"));
    EXPECT_FALSE(accuracy_key("lpflow:liberty:X/tt/present"));
    EXPECT_FALSE(accuracy_key("amtis:bench:qcrit"));
    EXPECT_FALSE(accuracy_key("amtis:corner:tt_n40C_1v60"));
    EXPECT_FALSE(accuracy_key("amtis:mapping"));
    EXPECT_FALSE(accuracy_key("reference"));
}

// amtis liberty, the benches and signoff read a present row alike: its key is a pattern
TEST(PendingRowMatch, PresentRowKeyIsAPattern)
{
    const std::string cell = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    const std::vector<PendingRow> rows{{"lpflow:liberty:" + cell + "/ss_*/present", "left out, 1.11 times the window", 1},
                                       {"*:liberty:tt_150C_1v40/present", "not written, 1.2 times the share", 2}};
    ASSERT_NE(present_row(rows, "lpflow", cell + "/ss_100C_1v60"), nullptr);
    EXPECT_EQ(present_row(rows, "lpflow", cell + "/ss_100C_1v60")->line, 1);
    EXPECT_EQ(left_out_row(rows, "lpflow", cell, "ss_n40C_1v44"), &rows[0]);
    EXPECT_EQ(present_row(rows, "lpflow", cell + "/tt_025C_1v80"), nullptr);
    EXPECT_EQ(present_row(rows, "sample", cell + "/ss_100C_1v60"), nullptr);
    EXPECT_EQ(present_row(rows, "", cell + "/ss_100C_1v60"), nullptr);
    EXPECT_EQ(present_row(rows, "sample", "tt_150C_1v40"), &rows[1]);
    EXPECT_EQ(present_row(rows, "sample", "tt_150C_1v80"), nullptr);
}
