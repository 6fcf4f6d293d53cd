#include "common/model.h"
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

std::vector<ResultRow> sample_rows()
{
    return {{"tt_025C_1v80", "cell_rise", "X", "A", 0.0123457, 0.0015, 1.234567891e-10},
            {"tt_025C_1v80", "rise_capacitance", "A", "", 0, 0, 0.00149}};
}

class Results : public ::testing::Test {
protected:
    void SetUp() override
    {
        folder = scratch_folder("results");
        file = folder + "/results.csv";
    }

    void TearDown() override { std::filesystem::remove_all(folder); }

    void expect_results_error(const std::string &text)
    {
        write_text(file, text);
        expect_error([&] { read_results(file); }, "Results", file);
    }

    std::string folder;
    std::string file;
    const std::string good = format_rows(sample_rows());
};

}  // namespace

// results.csv

TEST_F(Results, RoundTrip)
{
    write_results(file, sample_rows());

    const auto rows = read_results(file);

    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[0].point, "tt_025C_1v80");
    EXPECT_EQ(rows[0].figure, "cell_rise");
    EXPECT_EQ(rows[0].pin, "X");
    EXPECT_EQ(rows[0].related_pin, "A");
    EXPECT_DOUBLE_EQ(rows[0].slew, 0.0123457);
    EXPECT_DOUBLE_EQ(rows[0].load, 0.0015);
    EXPECT_DOUBLE_EQ(rows[0].value, 1.234567891e-10);
    EXPECT_EQ(rows[1].figure, "rise_capacitance");
    EXPECT_EQ(rows[1].related_pin, "");
    EXPECT_DOUBLE_EQ(rows[1].value, 0.00149);
}

TEST_F(Results, EmptyRoundTrip)
{
    write_results(file, {});

    EXPECT_TRUE(read_results(file).empty());
}

TEST_F(Results, TruncatedMidLine)
{
    const size_t second = good.find('\n') + 1;

    expect_results_error(good.substr(0, second + 20));
}

TEST_F(Results, NoClosingRow)
{
    expect_results_error(good.substr(0, good.find("end,")));
}

TEST_F(Results, WrongClosingCount)
{
    std::string text = good;
    text.replace(text.find("end,2"), 5, "end,3");

    expect_results_error(text);
}

TEST_F(Results, LineAfterClosingRow)
{
    const size_t second = good.find('\n') + 1;
    const std::string row = good.substr(second, good.find('\n', second) + 1 - second);

    expect_results_error(good + row);
}

TEST_F(Results, GarbledNumber)
{
    std::string text = good;
    text.replace(text.find("0.0015000"), 9, "0.00x5000");

    expect_results_error(text);
}

TEST_F(Results, MissingFile)
{
    expect_error([&] { read_results(file); }, "Results", file);
}

TEST_F(Results, MissingHeader)
{
    expect_results_error(good.substr(good.find('\n') + 1));
}

// run folders

TEST_F(Results, SameInputsSameHash)
{
    const RunFolder first = run_folder(folder, "cell", "deck", "ngspice-42", "stamps", "code");
    const RunFolder second = run_folder(folder, "cell", "deck", "ngspice-42", "stamps", "code");

    EXPECT_EQ(first.hash, second.hash);
    EXPECT_EQ(first.path, second.path);
}

TEST_F(Results, InputsChangeHash)
{
    const std::string base = run_folder(folder, "cell", "deck", "ngspice-42", "stamps", "code").hash;

    EXPECT_NE(run_folder(folder, "cell", "deck 2", "ngspice-42", "stamps", "code").hash, base);
    EXPECT_NE(run_folder(folder, "cell", "deck", "ngspice-43", "stamps", "code").hash, base);
    EXPECT_NE(run_folder(folder, "cell", "deck", "ngspice-42", "stamps 2", "code").hash, base);
    EXPECT_NE(run_folder(folder, "cell", "deck", "ngspice-42", "stamps", "code 2").hash, base);
}

TEST_F(Results, FolderWithoutCodeDigest)
{
    EXPECT_THROW(run_folder(folder, "cell", "deck", "ngspice-42", "stamps", ""), Error);
}

TEST_F(Results, FolderPath)
{
    const RunFolder run = run_folder(folder + "/runs", "sky130_fd_sc_hd__lpflow_inputiso1p_1", "deck", "ngspice-42", "", "code");

    EXPECT_EQ(run.hash.size(), 64u);
    EXPECT_EQ(run.hash.find_first_not_of("0123456789abcdef"), std::string::npos);
    EXPECT_EQ(run.path, folder + "/runs/sky130_fd_sc_hd__lpflow_inputiso1p_1/" + run.hash);
}

TEST_F(Results, CompleteFolder)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-42", "", "code");
    make_dirs(run.path);
    write_results(run.path + "/results.csv", sample_rows());

    EXPECT_TRUE(run.complete());
}

TEST_F(Results, TruncatedFolderIncomplete)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-42", "", "code");
    make_dirs(run.path);
    write_text(run.path + "/results.csv", good.substr(0, good.size() - 8));

    EXPECT_FALSE(run.complete());
}

TEST_F(Results, EmptyFolderIncomplete)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-42", "", "code");
    make_dirs(run.path);

    EXPECT_FALSE(run.complete());
}

TEST_F(Results, FailRenamesFolder)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-42", "", "code");
    make_dirs(run.path);
    write_text(run.path + "/session.log", "aborted\n");

    const std::string failed = run.fail();

    EXPECT_EQ(failed, folder + "/cell/" + run.hash + ".failed");
    EXPECT_FALSE(std::filesystem::exists(run.path));
    EXPECT_EQ(read_text(failed + "/session.log"), "aborted\n");
}

TEST_F(Results, PrepareEmptiesStaleFolder)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-42", "", "code");
    make_dirs(run.path);
    write_results(run.path + "/results.csv", sample_rows());
    make_dirs(run.path + ".failed");

    run.prepare();

    EXPECT_TRUE(std::filesystem::is_directory(run.path));
    EXPECT_TRUE(std::filesystem::is_empty(run.path));
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));
}

TEST_F(Results, StampsOfMissingFile)
{
    expect_error([&] { file_stamps({folder + "/absent.spice"}); }, "Kit", folder + "/absent.spice");
}

TEST_F(Results, StampsFollowSize)
{
    const std::string kit_file = folder + "/models.spice";
    write_text(kit_file, "* one\n");
    const std::string before = file_stamps({kit_file});
    write_text(kit_file, "* one\n* two\n");

    EXPECT_NE(file_stamps({kit_file}), before);
}
