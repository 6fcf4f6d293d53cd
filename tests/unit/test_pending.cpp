#include "common/model.h"
#include "signoff/pending.h"
#include "spice/runfolder.h"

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

    static void expect_error(const std::function<void()> &action, const std::string &name)
    {
        try {
            action();
            FAIL() << "no amtis::Error thrown";
        } catch (const Error &error) {
            EXPECT_EQ(error.name(), name) << error.what();
        }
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

TEST_F(Pending, CornerWithRow)
{
    EXPECT_TRUE(check(std::string(tt_lib) + ss_lib, "amtis:corner:ff_n40C_1v95 no ff session yet\n").empty());
}

TEST_F(Pending, CornerWithLibAndRow)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + ff_lib, "amtis:corner:ff_n40C_1v95 no ff session yet\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, RowForUnlockedCorner)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + ff_lib, "amtis:corner:tt_150C_1v80 not characterised\n");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "tt_150C_1v80")) << problems[0];
}

TEST_F(Pending, EmptyLibListIsNoLib)
{
    const auto problems = check(std::string(tt_lib) + ss_lib + "[[corner]]\nname = \"ff_n40C_1v95\"\nlib = []\n", "");

    ASSERT_EQ(problems.size(), 1u);
    EXPECT_TRUE(names(problems[0], "ff_n40C_1v95")) << problems[0];
}

TEST_F(Pending, OtherKeysIgnored)
{
    const std::string rows = "# open items\n\nsample:spec:qcrit_error bisection not run\n";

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
    expect_error([&] { check(std::string(tt_lib) + ss_lib, "amtis:corner:ff_n40C_1v95   \n"); }, "Pending");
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
