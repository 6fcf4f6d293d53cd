#include "common/model.h"
#include "spice/runfolder.h"
#include "spice/runlock.h"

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

TEST_F(Results, SecondValueForKey)
{
    auto rows = sample_rows();
    rows.push_back(rows[0]);
    rows.back().value = 2.5e-10;
    write_text(file, format_rows(rows));

    expect_error([&] { read_results(file); }, "Results",
                 "point tt_025C_1v80, figure cell_rise, pin X, related pin A, slew 0.0123457, load 0.0015000");
    expect_error([&] { read_results(file); }, "Results", "first on line 2) in " + folder);
}

TEST_F(Results, SecondEqualValueForKey)
{
    auto rows = sample_rows();
    rows.push_back(rows[1]);
    write_text(file, format_rows(rows));

    expect_error([&] { read_results(file); }, "Results", "figure rise_capacitance, pin A, related pin (none)");
}

// a slew or load one unit apart in the last printed digit is another key; one that prints alike is the same
TEST_F(Results, KeysCompareAsPrinted)
{
    auto rows = sample_rows();
    rows.push_back(rows[0]);
    rows.back().slew = 0.0123458;
    rows.push_back(rows[0]);
    rows.back().load = 0.0015001;
    write_results(file, rows);
    EXPECT_EQ(read_results(file).size(), 4u);

    rows.push_back(rows[0]);
    rows.back().slew = 0.01234571;
    expect_error([&] { write_results(file, rows); }, "Results", "slew 0.0123457, load 0.0015000");
}

TEST_F(Results, KeysDifferingInOneField)
{
    const ResultRow base{"tt_025C_1v80", "cell_rise", "X", "A", 0.01, 0.0015, 1e-10};
    std::vector<ResultRow> rows{base};
    for (int field = 0; field < 6; ++field) {
        ResultRow row = base;
        if (field == 0)
            row.point = "tt_100C_1v80";
        else if (field == 1)
            row.figure = "cell_fall";
        else if (field == 2)
            row.pin = "Y";
        else if (field == 3)
            row.related_pin = "";
        else if (field == 4)
            row.slew = 0.02;
        else
            row.load = 0.003;
        rows.push_back(row);
    }
    write_results(file, rows);

    EXPECT_EQ(read_results(file).size(), 7u);
}

TEST_F(Results, WriteRefusesSecondValueForKey)
{
    auto rows = sample_rows();
    rows.push_back(rows[1]);

    expect_error([&] { write_results(file, rows); }, "Results", "row 3 gives a second value for point tt_025C_1v80");
    EXPECT_FALSE(std::filesystem::exists(file));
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

// the path closes the quotes of a shell command around it, which once removed the folder beside it
TEST_F(Results, PrepareAndFailUnderQuotedPath)
{
    const std::string victim = folder + "/victim";
    make_dirs(victim);
    write_text(victim + "/keep", "kept\n");
    const RunFolder run = run_folder(folder + "/a b' '" + folder + "/victim' 'c", "cell", "deck", "ngspice-45", "", "code");
    make_dirs(run.path);
    write_text(run.path + "/session.log", "stale\n");
    make_dirs(run.path + ".failed");

    run.prepare();
    EXPECT_TRUE(std::filesystem::is_empty(run.path));
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));
    write_text(run.path + "/session.log", "aborted\n");
    EXPECT_EQ(read_text(run.fail() + "/session.log"), "aborted\n");
    run.prepare();

    EXPECT_TRUE(std::filesystem::is_directory(run.path));
    EXPECT_FALSE(std::filesystem::exists(run.path + ".failed"));
    EXPECT_EQ(read_text(victim + "/keep"), "kept\n");
}

// run folder locks

TEST_F(Results, LockRefusesSecondHolder)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-45", "", "code");
    {
        const RunLock first(run);

        expect_error([&] { RunLock second(run); }, "RunFolderLocked", run.path + " is held by another run");
    }
    EXPECT_NO_THROW(RunLock again(run));
}

TEST_F(Results, LockFileBesideFolder)
{
    const RunFolder run = run_folder(folder, "cell", "deck", "ngspice-45", "", "code");
    {
        const RunLock lock(run);
        run.prepare();
        write_text(run.path + "/session.log", "aborted\n");
        run.fail();
        run.prepare();
    }

    EXPECT_TRUE(std::filesystem::is_regular_file(run.path + ".lock"));
    int folders = 0;
    for (const auto &entry : std::filesystem::directory_iterator(folder + "/cell"))
        folders += entry.is_directory() ? 1 : 0;
    EXPECT_EQ(folders, 1);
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
