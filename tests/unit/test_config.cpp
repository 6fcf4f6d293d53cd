#include "common/config.h"
#include "common/logic.h"
#include "common/model.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "project_copy.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

bool eval(const std::string &function, int a, int b)
{
    return evaluate_function(function, {{"A", a}, {"B", b}, {"SLEEP", b}});
}

std::string pdk_root()
{
    const char *root = std::getenv("PDK_ROOT");
    return root ? root : "";
}

std::string kit_netlist() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"; }
std::string kit_lef() { return pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"; }

// PDK_ROOT put back as it was when the test ends
class PdkRootGuard {
public:
    PdkRootGuard()
    {
        if (const char *value = std::getenv("PDK_ROOT"))
            saved_ = value;
    }
    ~PdkRootGuard()
    {
        if (saved_)
            setenv("PDK_ROOT", saved_->c_str(), 1);
        else
            unsetenv("PDK_ROOT");
    }

private:
    std::optional<std::string> saved_;
};

std::string copy_project(const std::string &kit) { return copy_project_with("kit = \"sky130A\"", "kit = \"" + kit + "\""); }

}  // namespace

// functions

TEST(Config, FunctionOr)
{
    EXPECT_FALSE(eval("(A) | (SLEEP)", 0, 0));
    EXPECT_TRUE(eval("(A) | (SLEEP)", 0, 1));
    EXPECT_TRUE(eval("(A) | (SLEEP)", 1, 0));
    EXPECT_TRUE(eval("(A) | (SLEEP)", 1, 1));
}

TEST(Config, FunctionAndNot)
{
    EXPECT_FALSE(eval("(A) & (!SLEEP)", 0, 0));
    EXPECT_FALSE(eval("(A) & (!SLEEP)", 0, 1));
    EXPECT_TRUE(eval("(A) & (!SLEEP)", 1, 0));
    EXPECT_FALSE(eval("(A) & (!SLEEP)", 1, 1));
}

TEST(Config, FunctionNot)
{
    EXPECT_TRUE(evaluate_function("(!A)", {{"A", 0}}));
    EXPECT_FALSE(evaluate_function("(!A)", {{"A", 1}}));
}

TEST(Config, FunctionPostfixNot)
{
    EXPECT_TRUE(evaluate_function("A'", {{"A", 0}}));
    EXPECT_FALSE(evaluate_function("A'", {{"A", 1}}));
}

TEST(Config, FunctionJuxtaposedAnd)
{
    EXPECT_FALSE(eval("A B", 0, 0));
    EXPECT_FALSE(eval("A B", 0, 1));
    EXPECT_FALSE(eval("A B", 1, 0));
    EXPECT_TRUE(eval("A B", 1, 1));
}

TEST(Config, FunctionXor)
{
    EXPECT_FALSE(eval("A ^ B", 0, 0));
    EXPECT_TRUE(eval("A ^ B", 0, 1));
    EXPECT_TRUE(eval("A ^ B", 1, 0));
    EXPECT_FALSE(eval("A ^ B", 1, 1));
}

// Liberty binds ^ tighter than &, so A ^ B & C is (A ^ B) & C
TEST(Config, FunctionXorBeforeAnd)
{
    const std::map<std::string, int> levels = {{"A", 1}, {"B", 1}, {"C", 0}};

    EXPECT_FALSE(evaluate_function("A ^ B & C", levels));
    EXPECT_FALSE(evaluate_function("C & A ^ B", levels));
}

TEST(Config, FunctionUnknownPin)
{
    expect_error([] { evaluate_function("(A) | (SLEEP_B)", {{"A", 0}, {"SLEEP", 0}}); }, "Function", "SLEEP_B");
}

TEST(Config, FunctionGarbled)
{
    expect_error([] { evaluate_function("(A | SLEEP", {{"A", 0}, {"SLEEP", 0}}); }, "Function");
    expect_error([] { evaluate_function("A |", {{"A", 0}}); }, "Function");
    expect_error([] { evaluate_function("A $ B", {{"A", 0}, {"B", 0}}); }, "Function");
}

// kit

TEST(Config, UnknownKit)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    expect_error([] { find_kit("nokit", "sky130_fd_sc_hd"); }, "Kit", "nokit");
}

TEST(Config, KitWithoutPdkRoot)
{
    PdkRootGuard guard;
    unsetenv("PDK_ROOT");

    expect_error([] { find_kit("sky130A", "sky130_fd_sc_hd"); }, "Kit", "PDK_ROOT");
}

TEST(Config, PortsFromKitNetlist)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    EXPECT_EQ(read_ports(kit_netlist(), inputiso),
              (std::vector<std::string>{"A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

// the kit continues this subcircuit line with "+ X"
TEST(Config, PortsAcrossContinuationLine)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    EXPECT_EQ(read_ports(kit_netlist(), "sky130_fd_sc_hd__lpflow_isobufsrckapwr_16"),
              (std::vector<std::string>{"A", "SLEEP", "KAPWR", "VGND", "VNB", "VPB", "VPWR", "X"}));
}

TEST(Config, AreaFromKitLef)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    EXPECT_NEAR(read_area(kit_lef(), inputiso), 6.256, 1e-9);
}

TEST(Config, MissingCellInKit)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    expect_error([] { read_ports(kit_netlist(), "sky130_fd_sc_hd__lpflow_nocell_1"); }, "Kit", "lpflow_nocell_1");
    expect_error([] { read_area(kit_lef(), "sky130_fd_sc_hd__lpflow_nocell_1"); }, "Kit", "lpflow_nocell_1");
}

TEST(Config, PortsNotConfusedByPrefix)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    expect_error([] { read_ports(kit_netlist(), "sky130_fd_sc_hd__lpflow_inputiso1p"); }, "Kit");
}

// project

TEST(Config, LoadProject)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    const Project project = load_project(source_folder());

    EXPECT_EQ(project.cells.size(), 6u);
    const Cell &clkbuf = project.cell("sky130_fd_sc_hd__lpflow_clkbufkapwr_8");
    ASSERT_NE(clkbuf.pin("X"), nullptr);
    EXPECT_EQ(clkbuf.pin("X")->related_power, "KAPWR");
    ASSERT_NE(clkbuf.supply("KAPWR"), nullptr);
    EXPECT_EQ(clkbuf.supply("KAPWR")->pg_type, "backup_power");
    EXPECT_EQ(clkbuf.supply("VPWR")->pg_type, "primary_power");
}

TEST(Config, StrikeDescription)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    const Project project = load_project(source_folder());

    const Cell &iso = project.cell(inputiso);
    EXPECT_EQ(iso.strike_node, "X");
    EXPECT_EQ(iso.strike_state.at("A"), 1);
    EXPECT_EQ(iso.strike_state.at("SLEEP"), 0);
    EXPECT_EQ(project.cell("sky130_fd_sc_hd__lpflow_clkinvkapwr_2").strike_state.at("A"), 0);
    EXPECT_TRUE(project.cell("sky130_fd_sc_hd__lpflow_inputisolatch_1").strike_node.empty());
}

namespace {

// the description with one strike line of inputiso1p_1 replaced
void expect_strike_error(const std::string &strike, const std::string &part)
{
    const std::string root = copy_project("sky130A");
    std::string description = read_text(root + "/cells/lpflow.toml");
    const std::string line = "strike = { node = \"X\", state = { A = 1, SLEEP = 0 } }";
    description.replace(description.find(line), line.size(), strike);
    write_text(root + "/cells/lpflow.toml", description);

    expect_error([&] { load_project(root); }, "CellDescription", part);
    std::filesystem::remove_all(root);
}

}  // namespace

TEST(Config, StrikeStateThatLeavesOutputLowFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_strike_error("strike = { node = \"X\", state = { A = 0, SLEEP = 0 } }", "does not hold X high");
}

TEST(Config, StrikeOnInputFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_strike_error("strike = { node = \"A\", state = { A = 1, SLEEP = 0 } }", "not an output");
}

TEST(Config, StrikeStateMissingInputFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_strike_error("strike = { node = \"X\", state = { A = 1 } }", "SLEEP unset");
}

TEST(Config, StrikeStateBadLevelFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_strike_error("strike = { node = \"X\", state = { A = 2, SLEEP = 0 } }", "bad level");
}

TEST(Config, UnknownPgTypeFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::string root = copy_project("sky130A");
    std::string description = read_text(root + "/cells/lpflow.toml");
    description.replace(description.find("\"backup_power\""), 14, "\"backup_pwr\"");
    write_text(root + "/cells/lpflow.toml", description);

    expect_error([&] { load_project(root); }, "CellDescription", "backup_pwr");
    std::filesystem::remove_all(root);
}

TEST(Config, CopiedProjectLoads)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::string root = copy_project("sky130A");

    EXPECT_EQ(load_project(root).cells.size(), 6u);
    std::filesystem::remove_all(root);
}

TEST(Config, ProjectWithUnknownKit)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::string root = copy_project("nokit");

    expect_error([&] { load_project(root); }, "Kit", "nokit");
    std::filesystem::remove_all(root);
}

// validation points and cells of the description

namespace {

// the copied description with every (from, to) edit made in turn
std::string edited_project(const std::vector<std::pair<std::string, std::string>> &edits)
{
    const std::string root = copy_project("sky130A");
    std::string description = read_text(root + "/cells/lpflow.toml");
    for (const auto &[from, to] : edits) {
        const size_t at = description.find(from);
        if (at == std::string::npos)
            throw std::runtime_error("cells/lpflow.toml holds no " + from);
        description.replace(at, from.size(), to);
    }
    write_text(root + "/cells/lpflow.toml", description);
    return root;
}

// the tt regression points replaced by the list; the validation points must be the draw, so the
// domain and name rules of a point are tried on the regression points
std::string with_validation(const std::string &points)
{
    const std::string description = read_text(source_folder() + "/cells/lpflow.toml");
    const size_t start = description.find("regression = [");
    const size_t end = description.find("]]\n", start);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("cells/lpflow.toml holds no tt regression points");
    return edited_project({{description.substr(start, end + 2 - start), "regression = [" + points + "]"}});
}

void expect_validation_error(const std::string &points, const std::string &part)
{
    const std::string root = with_validation(points);
    expect_error([&] { load_project(root); }, "CellDescription", part);
    std::filesystem::remove_all(root);
}

std::vector<Corner> loaded_validation(const std::string &points)
{
    const std::string root = with_validation(points);
    const auto regression = load_project(root).process("tt").regression;
    std::filesystem::remove_all(root);
    return regression;
}

// the inputiso1p_1 description once more at the end, under the name
std::string with_second_inputiso(const std::string &name)
{
    const std::string description = read_text(source_folder() + "/cells/lpflow.toml");
    const size_t start = description.find("[[cell]]\nname = \"" + std::string(inputiso) + "\"");
    const size_t end = description.find("[[cell]]", start + 1);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("cells/lpflow.toml holds no inputiso1p_1 followed by another cell");
    std::string copy = description.substr(start, end - start);
    copy.replace(copy.find(inputiso), std::string(inputiso).size(), name);
    const std::string last = "# lpflow_lsbuf_lh_isowell_4";
    return edited_project({{last, copy + "\n" + last}});
}

}  // namespace

TEST(Config, ValidationAtDomainEdgesLoads)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    const auto validation = loaded_validation("[1.40, 30.0], [1.95, 65.0], [1.58, -40.0], [1.70, 150.0]");

    ASSERT_EQ(validation.size(), 4u);
    EXPECT_EQ(validation[0].name, "tt_030C_1v40");
    EXPECT_EQ(validation[3].name, "tt_150C_1v70");
}

TEST(Config, ValidationBelowVoltageDomainFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.39999, 30.0], [1.95, 65.0]", "voltage domain");
}

TEST(Config, ValidationAboveVoltageDomainFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.40, 30.0], [1.95001, 65.0]", "voltage domain");
}

TEST(Config, ValidationBelowTemperatureDomainFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.58, -40.01], [1.70, 150.0]", "temperature domain");
}

TEST(Config, ValidationAboveTemperatureDomainFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.58, -40.0], [1.70, 150.01]", "temperature domain");
}

TEST(Config, ValidationFarOutsideBothDomainsFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.62, 30.0], [-1.0, 300.0]", "outside");
}

// 1.650001 V lies off the grid by more than its 1e-9 V tolerance but takes the name tt_045C_1v65
TEST(Config, ValidationTakingTrainingNameFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.62, 30.0], [1.650001, 45.0]", "tt_045C_1v65");
    expect_validation_error("[1.62, 30.0], [1.654, 45.0]", "name");
    expect_validation_error("[1.62, 30.0], [1.65, 45.4]", "name");
}

TEST(Config, ValidationNameJustPastTrainingNameLoads)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";

    EXPECT_EQ(loaded_validation("[1.62, 30.0], [1.656, 45.0]")[1].name, "tt_045C_1v66");
    EXPECT_EQ(loaded_validation("[1.62, 30.0], [1.65, 45.6]")[1].name, "tt_046C_1v65");
}

TEST(Config, ValidationPointsSharingNameFail)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.44, -20.0], [1.441, -20.2]", "tt_n20C_1v44");
    EXPECT_EQ(loaded_validation("[1.44, -20.0], [1.446, -20.2]").size(), 2u);
    expect_validation_error("[1.671, 23.2]", "tt_023C_1v67");
}

// NaN fails every comparison, so it must be refused where it is read, in either column
TEST(Config, NotANumberInEitherColumnFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[1.58, nan]", "process.tt.regression holds nan, which is not a finite number");
    expect_validation_error("[nan, -40.0]", "process.tt.regression holds nan, which is not a finite number");
    expect_validation_error("[1.58, -nan]", "which is not a finite number");
}

TEST(Config, InfinityInEitherColumnFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    expect_validation_error("[inf, 20.0]", "process.tt.regression holds inf, which is not a finite number");
    expect_validation_error("[1.58, inf]", "process.tt.regression holds inf, which is not a finite number");
    expect_validation_error("[-inf, 20.0]", "holds -inf, which is not a finite number");
    expect_validation_error("[1.58, -inf]", "holds -inf, which is not a finite number");
}

TEST(Config, NonFiniteGridDomainOrLimitFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::vector<std::pair<std::string, std::string>> cases = {
        {"training_vdd = [1.35,", "training_vdd = [nan,"},
        {"training_temp = [-45.0,", "training_temp = [-inf,"},
        {"vdd_domain = [1.40, 1.95]", "vdd_domain = [1.40, inf]"},
        {"temperature_domain = [-40.0, 150.0]", "temperature_domain = [nan, 150.0]"},
        {"extrapolated_above = 125.0", "extrapolated_above = nan"},
    };
    for (const auto &edit : cases) {
        const std::string root = edited_project({edit});
        expect_error([&] { load_project(root); }, "CellDescription", "which is not a finite number");
        std::filesystem::remove_all(root);
    }
}

TEST(Config, NonFiniteCornerOfTheLimitsFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    for (const auto &edit : std::vector<std::pair<std::string, std::string>>{{"vdd = 1.80\ntemp = 25", "vdd = nan\ntemp = 25"},
                                                                             {"vdd = 1.80\ntemp = 25", "vdd = 1.80\ntemp = inf"}}) {
        const std::string root = edited_project({});
        const std::string limits = root + "/signoff/lpflow.limits.toml";
        std::string text = read_text(limits);
        const size_t at = text.find(edit.first);
        ASSERT_NE(at, std::string::npos);
        text.replace(at, edit.first.size(), edit.second);
        write_text(limits, text);
        expect_error([&] { load_project(root); }, "Limits", "tt_025C_1v80");
        std::filesystem::remove_all(root);
    }
}

TEST(Config, CellDescribedTwiceFails)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::string root = with_second_inputiso(inputiso);

    expect_error([&] { load_project(root); }, "CellDescription", "described twice");
    std::filesystem::remove_all(root);
}

TEST(Config, CellNamedOneCharacterOffLoads)
{
    ASSERT_FALSE(pdk_root().empty()) << "PDK_ROOT is not set";
    const std::string root = with_second_inputiso("sky130_fd_sc_hd__lpflow_inputiso0p_1");

    EXPECT_EQ(load_project(root).cells.size(), 7u);
    std::filesystem::remove_all(root);
}
