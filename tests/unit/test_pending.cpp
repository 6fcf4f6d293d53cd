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
    }

    void TearDown() override { std::filesystem::remove_all(root); }

    std::vector<std::string> check(const std::string &corners, const std::string &rows)
    {
        write_text(root + "/config.toml", "include = \"limits.toml\"\n" + corners);
        write_text(root + "/pending.txt", rows);
        return check_pending(root, "config.toml", "pending.txt");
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
        write_text(root + "/tests/unit/test_own.cpp", "TEST(Own, Stand)\n{\n}\nTEST_F(Fixture, Other) {}\n");
        write_text(root + "/Makefile", "AMTIS := build/amtis\ncheck-own: $(AMTIS)\n\ttrue\n");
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
