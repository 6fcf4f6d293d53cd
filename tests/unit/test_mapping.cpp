#include "command_outcome.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <sys/wait.h>
#include <utility>
#include <vector>

namespace {

const std::string script = source_folder() + "/scripts/check_mapping";
const std::string reference = source_folder() + "/liberty/sample/amtis_lpflow__tt_025C_1v80.lib";
const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

std::string quoted(const std::string &path) { return "'" + path + "'"; }

Outcome check_mapping(const std::string &arguments) { return run_command(quoted(script) + " " + arguments); }

std::string read_text(const std::string &path)
{
    std::ifstream stream(path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_text(const std::string &path, const std::string &text)
{
    std::ofstream stream(path);
    stream << text;
}

// the summary line the script gives for that library, empty when there is none
std::string summary_line(const std::string &output, const std::string &library)
{
    const std::string start = "mapping: " + library + ": ";
    std::istringstream stream(output);
    std::string line;
    while (std::getline(stream, line))
        if (line.rfind(start, 0) == 0)
            return line;
    return "";
}

struct CellGroup {
    std::string name;
    size_t start = 0;
    size_t end = 0;
};

// cell groups in file order, from the line that opens each to the line holding its closing brace
std::vector<CellGroup> cell_groups(const std::string &text)
{
    std::vector<CellGroup> groups;
    size_t line_start = 0;
    while (line_start < text.size()) {
        size_t line_end = text.find('\n', line_start);
        if (line_end == std::string::npos)
            line_end = text.size();
        const size_t first = text.find_first_not_of(" \t", line_start);
        if (first < line_end && text.compare(first, 4, "cell") == 0) {
            const size_t open = text.find('(', first);
            const size_t close = text.find(')', first);
            const size_t brace = text.find('{', first);
            if (open < close && close < line_end && brace < line_end &&
                text.find_first_not_of(" \t", first + 4) == open) {
                std::string name = text.substr(open + 1, close - open - 1);
                name.erase(std::remove_if(name.begin(), name.end(), [](char c) { return c == '"' || c == ' '; }),
                           name.end());
                int depth = 0;
                size_t position = brace;
                for (; position < text.size(); ++position) {
                    if (text[position] == '{')
                        ++depth;
                    else if (text[position] == '}' && --depth == 0)
                        break;
                }
                if (position == text.size())
                    break;
                const size_t after = text.find('\n', position);
                groups.push_back({name, line_start, after == std::string::npos ? text.size() : after + 1});
                line_start = groups.back().end;
                continue;
            }
        }
        line_start = line_end + 1;
    }
    return groups;
}

std::vector<std::string> cell_names(const std::string &text)
{
    std::vector<std::string> names;
    for (const CellGroup &group : cell_groups(text))
        names.push_back(group.name);
    return names;
}

std::string listed(const std::vector<std::string> &names)
{
    std::string text;
    for (const std::string &name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text.empty() ? "none" : text;
}

// the library text with the groups of the cells that keep rejects cut out
template <typename Keep> std::string cut_cells(const std::string &text, Keep keep)
{
    std::vector<CellGroup> groups = cell_groups(text);
    std::string result = text;
    for (auto group = groups.rbegin(); group != groups.rend(); ++group)
        if (!keep(group->name))
            result.erase(group->start, group->end - group->start);
    return result;
}

const char *const flip_flop_design = R"(module sleepy_flop (input clk, input sleep, input d, output reg q);
    always @(posedge clk)
        q <= ~(d | sleep);
endmodule
)";

const char *const blackbox_design = R"((* blackbox *)
module retention_flop (input CLK, input D, input SAVE, output Q);
endmodule

module kept_state (input clk, input sleep, input d, output q);
    wire held;

    retention_flop store (.CLK(clk), .D(~(d | sleep)), .SAVE(sleep), .Q(held));
    assign q = ~held;
endmodule
)";

}  // namespace

// the library under test is the committed library of the reference mode; each test works on a copy
class Mapping : public testing::Test {
protected:
    void SetUp() override
    {
        root = scratch_folder("mapping");
        source = reference;
        text = read_text(source);
        ASSERT_FALSE(text.empty()) << "cannot read the library " << source;
        cells = cell_names(text);
    }

    void TearDown() override { std::filesystem::remove_all(root); }

    std::string file(const std::string &name, const std::string &content)
    {
        const std::string path = root + "/" + name;
        write_text(path, content);
        return path;
    }

    bool holds(const std::string &cell) const { return std::find(cells.begin(), cells.end(), cell) != cells.end(); }

    std::string lacks(const std::string &cell) const
    {
        return source + " holds no " + cell + " cell group (cells: " + listed(cells) +
               "); the mapping check needs a library with both the inverter and the isolation cell";
    }

    std::string root;
    std::string source;
    std::string text;
    std::vector<std::string> cells;
};

TEST_F(Mapping, InverterAndIsolationCellMap)
{
    ASSERT_TRUE(holds(inverter)) << lacks(inverter);
    ASSERT_TRUE(holds(isolation)) << lacks(isolation);
    const std::string library = file("both.lib", text);

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_EQ(outcome.status, 0) << outcome.text;
    const std::string line = summary_line(outcome.text, library);
    EXPECT_NE(line.find("cells, all from the library"), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find(inverter), std::string::npos) << outcome.text;
    EXPECT_NE(outcome.text.find(isolation), std::string::npos) << outcome.text;
}

TEST_F(Mapping, WithoutInverterFails)
{
    ASSERT_TRUE(holds(inverter)) << lacks(inverter);
    const std::string cut = cut_cells(text, [](const std::string &name) { return name != inverter; });
    ASSERT_EQ(std::count(cut.begin(), cut.end(), '{'), std::count(cut.begin(), cut.end(), '}'));
    ASSERT_EQ(cell_names(cut).size(), cells.size() - 1);
    const std::string library = file("no_inverter.lib", cut);

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, library).find("FAILED"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, OnlyIsolationCellFails)
{
    ASSERT_TRUE(holds(isolation)) << lacks(isolation);
    const std::string cut = cut_cells(text, [](const std::string &name) { return name == isolation; });
    ASSERT_EQ(cell_names(cut), std::vector<std::string>{isolation});
    const std::string library = file("isolation_only.lib", cut);

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, library).find("FAILED"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, TruncatedLibraryFails)
{
    const std::string library = file("truncated.lib", text.substr(0, text.size() / 2));

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, library).find("FAILED"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, UnbalancedBraceFails)
{
    std::string garbled = text;
    const size_t last = garbled.rfind('}');
    ASSERT_NE(last, std::string::npos);
    garbled.erase(last, 1);
    const std::string library = file("unbalanced.lib", garbled);

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    const std::string line = summary_line(outcome.text, library);
    EXPECT_NE(line.find("FAILED"), std::string::npos) << outcome.text;
    EXPECT_NE(line.find("brace"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, MissingFileFails)
{
    const std::string library = root + "/absent.lib";

    const Outcome outcome = check_mapping(quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, library).find("no such file"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, NoLibraryFails)
{
    const Outcome outcome = check_mapping("");

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(outcome.text.find("no library given"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, FlipFlopNamesItsCell)
{
    const std::string library = file("library.lib", text);
    const std::string design = file("sleepy_flop.v", flip_flop_design);

    const Outcome outcome = check_mapping("--design " + quoted(design) + " " + quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    const std::string line = summary_line(outcome.text, library);
    EXPECT_NE(line.find("FAILED"), std::string::npos) << outcome.text;
    EXPECT_NE(line.find("$_DFF_P_"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, BlackboxLeftInNetlistFails)
{
    ASSERT_TRUE(holds(inverter)) << lacks(inverter);
    ASSERT_TRUE(holds(isolation)) << lacks(isolation);
    const std::string library = file("library.lib", text);
    const std::string design = file("kept_state.v", blackbox_design);

    const Outcome outcome = check_mapping("--design " + quoted(design) + " " + quoted(library));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    const std::string line = summary_line(outcome.text, library);
    EXPECT_NE(line.find("not from the library: retention_flop"), std::string::npos) << outcome.text;
    EXPECT_EQ(line.find("yosys exited"), std::string::npos) << outcome.text;
}

TEST_F(Mapping, EachLibraryGetsItsLine)
{
    ASSERT_TRUE(holds(inverter)) << lacks(inverter);
    ASSERT_TRUE(holds(isolation)) << lacks(isolation);
    const std::string good = file("good.lib", text);
    const std::string absent = root + "/absent.lib";

    const Outcome outcome = check_mapping(quoted(good) + " " + quoted(absent));

    EXPECT_NE(outcome.status, 0) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, good).find("all from the library"), std::string::npos) << outcome.text;
    EXPECT_NE(summary_line(outcome.text, absent).find("FAILED"), std::string::npos) << outcome.text;
}
