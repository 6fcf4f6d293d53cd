#include "common/model.h"
#include "scratch.h"
#include "screen/paper.h"

#include "expect_error.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace amtis;

namespace {

std::string fixture(const std::string &name) { return source_folder() + "/tests/fixtures/" + name; }

std::vector<std::string> lines_of(const std::string &path)
{
    std::ifstream stream(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

size_t line_starting(const std::vector<std::string> &lines, const std::string &start)
{
    for (size_t k = 0; k < lines.size(); ++k)
        if (lines[k].rfind(start, 0) == 0)
            return k;
    ADD_FAILURE() << "no line starts with " << start;
    return 0;
}

const std::vector<std::string> factors = {"L", "W/L", "P/N", "Vdd", "t_a", "t_b", "C_p", "C_l", "V_th", "M", "T"};

}  // namespace

class Paper : public testing::Test {
protected:
    void SetUp() override { root = scratch_folder("paper"); }
    void TearDown() override { std::filesystem::remove_all(root); }

    // a copy of Table II with its lines changed by edit
    std::string garbled(const std::string &name, const std::function<void(std::vector<std::string> &)> &edit)
    {
        std::vector<std::string> lines = lines_of(fixture("paper_table2.tsv"));
        edit(lines);
        const std::string path = root + "/" + name;
        std::ofstream stream(path);
        for (const std::string &line : lines)
            stream << line << "\n";
        return path;
    }

    std::string root;
};

TEST_F(Paper, LargeVariationTable)
{
    const PaperRanks ranks = read_paper_ranks(fixture("paper_table2.tsv"));

    EXPECT_EQ(ranks.factors, factors);
    ASSERT_EQ(ranks.cells.size(), 15u);
    EXPECT_EQ(ranks.cells.front(), "inv");
    EXPECT_EQ(ranks.cells.back(), "or 4");
    EXPECT_DOUBLE_EQ(ranks.average.at("Vdd"), 2.73);
    EXPECT_DOUBLE_EQ(ranks.average.at("P/N"), 1.13);
    EXPECT_DOUBLE_EQ(ranks.average.at("t_b"), 10.73);
    EXPECT_EQ(ranks.average.size(), factors.size());
}

TEST_F(Paper, SmallVariationTable)
{
    const PaperRanks ranks = read_paper_ranks(fixture("paper_table4.tsv"));

    EXPECT_EQ(ranks.factors, factors);
    ASSERT_EQ(ranks.cells.size(), 9u);
    EXPECT_EQ(ranks.cells.back(), "xnor2");
    EXPECT_DOUBLE_EQ(ranks.average.at("Vdd"), 1.00);
    EXPECT_DOUBLE_EQ(ranks.average.at("W/L"), 2.44);
    EXPECT_DOUBLE_EQ(ranks.average.at("t_b"), 11.00);
}

TEST_F(Paper, MissingFile)
{
    expect_error([] { read_paper_ranks(fixture("no_such_table.tsv")); }, "PaperTable");
}

TEST_F(Paper, RowWithAFieldDropped)
{
    const std::string path = garbled("dropped.tsv", [](std::vector<std::string> &lines) {
        std::string &row = lines[line_starting(lines, "nor3\t")];
        row.erase(row.rfind('\t'));
    });

    expect_error([&] { read_paper_ranks(path); }, "PaperTable");
}

TEST_F(Paper, NotANumber)
{
    const std::string path = garbled("word.tsv", [](std::vector<std::string> &lines) {
        std::string &row = lines[line_starting(lines, "avg\t")];
        row.replace(row.find("2.73"), 4, "2.7x");
    });

    expect_error([&] { read_paper_ranks(path); }, "PaperTable");
}

TEST_F(Paper, MissingAverage)
{
    const std::string path = garbled("no_avg.tsv", [](std::vector<std::string> &lines) {
        lines.erase(lines.begin() + static_cast<long>(line_starting(lines, "avg\t")));
    });

    expect_error([&] { read_paper_ranks(path); }, "PaperTable");
}

TEST_F(Paper, FactorMapping)
{
    EXPECT_EQ(paper_factor("vdd"), "Vdd");
    EXPECT_EQ(paper_factor("temperature"), "T");
    EXPECT_EQ(paper_factor("load"), "C_l");
    EXPECT_EQ(paper_factor("corner"), "V_th");
    EXPECT_EQ(paper_factor("pulse"), "M");
    EXPECT_EQ(paper_factor("slew"), "");
    expect_error([] { paper_factor("humidity"); }, "PaperTable");

    const PaperRanks ranks = read_paper_ranks(fixture("paper_table2.tsv"));
    for (const std::string factor : {"vdd", "temperature", "load", "corner", "pulse"})
        EXPECT_EQ(ranks.average.count(paper_factor(factor)), 1u) << factor;
}
