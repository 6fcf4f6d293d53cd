#include "common/config.h"
#include "common/logic.h"
#include "common/model.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "scratch.h"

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

// the cell description, locked limits and decks under a fresh root
std::string copy_project(const std::string &kit)
{
    namespace fs = std::filesystem;
    const fs::path source = AMTIS_SOURCE_DIR, root = scratch_folder("config");

    fs::create_directories(root / "cells");
    fs::create_directories(root / "signoff");
    fs::copy(source / "signoff/lpflow.limits.toml", root / "signoff/lpflow.limits.toml");
    fs::copy(source / "decks", root / "decks", fs::copy_options::recursive);

    std::string description = read_text((source / "cells/lpflow.toml").string());
    const std::string line = "kit = \"sky130A\"";
    const size_t at = description.find(line);
    if (at == std::string::npos)
        throw std::runtime_error("cells/lpflow.toml names no sky130A kit");
    description.replace(at, line.size(), "kit = \"" + kit + "\"");
    write_text((root / "cells/lpflow.toml").string(), description);
    return root.string();
}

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

    const Project project = load_project(AMTIS_SOURCE_DIR);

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

    const Project project = load_project(AMTIS_SOURCE_DIR);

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
