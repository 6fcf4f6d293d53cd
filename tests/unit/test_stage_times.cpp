#include "command_outcome.h"
#include "project_paths.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace fs = std::filesystem;

namespace {

void write_text(const fs::path &path, const std::string &text)
{
    fs::create_directories(path.parent_path());
    std::ofstream stream(path);
    stream << text;
}

std::string read_text(const fs::path &path)
{
    std::ifstream stream(path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

class StageTimes : public ::testing::Test {
protected:
    void SetUp() override { root_ = scratch_folder("stages"); }
    void TearDown() override { fs::remove_all(root_); }

    Outcome stage(const std::string &arguments)
    {
        return run_command("cd '" + root_ + "' && '" + source_folder() + "/scripts/stage' " + arguments);
    }

    Outcome times(const std::string &arguments = "")
    {
        return run_command("cd '" + root_ + "' && '" + source_folder() + "/scripts/stage_times' " + arguments + " build/stages");
    }

    void write_stage(const std::string &name, const std::string &line) { write_text(root_ + "/build/stages/" + name, line); }

    void write_report(const std::string &checks) { write_text(root_ + "/report.json", "{\"verdict\": \"open\", \"checks\": {" + checks + "}}"); }

    std::string root_;
};

}  // namespace

// a second of sleep is timed as about a second
TEST_F(StageTimes, SleepOfOneSecondTakesOneSecond)
{
    const Outcome outcome = stage("screening cell sleep 1");
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    std::istringstream line(read_text(root_ + "/build/stages/screening.cell"));
    std::string kind, subject;
    double start = 0, end = 0;
    int status = -1;
    ASSERT_TRUE(line >> kind >> subject >> start >> end >> status);
    EXPECT_EQ(kind, "screening");
    EXPECT_EQ(subject, "cell");
    EXPECT_EQ(status, 0);
    EXPECT_GE(end - start, 0.95);
    EXPECT_LT(end - start, 1.9);
}

TEST_F(StageTimes, FailedCommandKeepsItsStatus)
{
    EXPECT_EQ(stage("training cell bash -c 'exit 3'").status, 3);
    EXPECT_NE(read_text(root_ + "/build/stages/training.cell").find(" 3\n"), std::string::npos);
    EXPECT_EQ(times().status, 0);
    EXPECT_NE(times().text.find("exit 3"), std::string::npos);
}

TEST_F(StageTimes, StageWithoutCommandOrWithSpaceInNameIsRefused)
{
    EXPECT_EQ(stage("training cell").status, 2);
    EXPECT_EQ(stage("'train ing' cell true").status, 2);
    EXPECT_EQ(stage("training a/b true").status, 2);
}

// the stages print in the order they started, whichever file is read first
TEST_F(StageTimes, StagesInOrderOfStart)
{
    for (const auto &[first, second] : {std::pair<std::string, std::string>{"a", "b"}, {"b", "a"}}) {
        fs::remove_all(root_ + "/build/stages");
        write_stage(first + ".x", first + " x 1000.0 1610.4 0\n");
        write_stage(second + ".x", second + " x 1100.0 1385.0 0\n");
        const Outcome outcome = times();
        ASSERT_EQ(outcome.status, 0) << outcome.text;
        const size_t early = outcome.text.find("stage " + first + " "), late = outcome.text.find("stage " + second + " ");
        ASSERT_NE(early, std::string::npos) << outcome.text;
        ASSERT_NE(late, std::string::npos) << outcome.text;
        EXPECT_LT(early, late) << outcome.text;
        EXPECT_NE(outcome.text.find("610 s  (0 s to 610 s)"), std::string::npos) << outcome.text;
        EXPECT_NE(outcome.text.find("285 s  (100 s to 385 s)"), std::string::npos) << outcome.text;
    }
}

TEST_F(StageTimes, GarbledOrMissingStagesFail)
{
    EXPECT_EQ(times().status, 1);
    fs::create_directories(root_ + "/build/stages");
    EXPECT_EQ(times().status, 1);
    for (const char *line : {"a x 1000.0 1010.0\n", "a x 1000.0 soon 0\n", "a x 1010.0 1000.0 0\n", "a x 1000.0 nan 0\n",
                             "a x 1000.0 1010.0 0\nb x 1000.0 1010.0 0\n", ""}) {
        write_stage("a.x", line);
        EXPECT_EQ(times().status, 1) << line;
    }
    write_stage("a.x", "a x 1000.0 1010.0 0\n");
    EXPECT_EQ(times().status, 0);
    EXPECT_EQ(times("extra").status, 2);
}

TEST_F(StageTimes, SignoffChecksFollowTheStages)
{
    write_stage("ctest.all", "ctest all 1000.0 1321.0 0\n");
    write_report("\"arcs\": {\"status\": \"pass\", \"seconds\": 130.4}, \"faults\": {\"status\": \"pass\", \"seconds\": 95.2}");
    const Outcome outcome = times("--signoff '" + root_ + "/report.json'");
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    EXPECT_NE(outcome.text.find("stage signoff    faults"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find("95 s  (pass)"), std::string::npos) << outcome.text;
}

TEST_F(StageTimes, ReportWithoutFaultsOrTimesFails)
{
    write_stage("ctest.all", "ctest all 1000.0 1321.0 0\n");
    const std::string report = "--signoff '" + root_ + "/report.json'";
    EXPECT_EQ(times(report).status, 1);
    write_report("\"arcs\": {\"status\": \"pass\", \"seconds\": 130.4}");
    EXPECT_EQ(times(report).status, 1);
    write_report("\"faults\": {\"status\": \"pass\"}");
    EXPECT_EQ(times(report).status, 1);
    write_report("\"faults\": {\"status\": \"pass\", \"seconds\": \"soon\"}");
    EXPECT_EQ(times(report).status, 1);
    write_text(root_ + "/report.json", "{\"checks\": ");
    EXPECT_EQ(times(report).status, 1);
}
