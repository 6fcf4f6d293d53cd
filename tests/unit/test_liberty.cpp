#include "kit/kit_header.h"
#include "liberty/writer.h"

#include "expect_error.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <functional>
#include <string>

namespace {

std::string case_path(const std::string &name) {
    return source_folder() + "/tests/cases/liberty/" + name;
}

std::size_t count(const std::string &text, const std::string &part) {
    std::size_t found = 0;
    for (auto at = text.find(part); at != std::string::npos; at = text.find(part, at + part.size()))
        ++found;
    return found;
}

// text of the first group that starts with head, up to its closing line
std::string group(const std::string &text, const std::string &head) {
    const auto start = text.find(head);
    if (start == std::string::npos)
        return "";
    const auto indent = text.rfind('\n', start);
    const std::string close = "\n" + text.substr(indent + 1, start - indent - 1) + "}";
    return text.substr(start, text.find(close, start) - start);
}

amtis::Table table(double base) {
    amtis::Table result;
    result.slews = {0.01, 0.1, 1.5};
    result.loads = {0.0005, 0.05};
    for (int i = 0; i < 3; ++i)
        result.values.push_back({base + i * 0.1, base + i * 0.1 + 0.05});
    return result;
}

amtis::Arc arc(const std::string &from, const std::string &to, const std::string &sense, const std::string &side) {
    amtis::Arc result;
    result.from = from;
    result.to = to;
    result.sense = sense;
    result.side[side] = 1;
    return result;
}

amtis::CellResult isolation_cell() {
    amtis::CellResult result;
    amtis::Cell &cell = result.cell;
    cell.name = "sky130_fd_sc_hd__lpflow_inputiso0n_1";
    cell.area = 6.256;
    cell.attributes = {{"is_isolation_cell", "true"}, {"cell_footprint", "inputiso0n"}};
    cell.supplies = {{"VGND", "primary_ground", "VNB", false},
                     {"KAPWR", "primary_power", "VPB", true},
                     {"VNB", "pwell", "", false},
                     {"VPB", "nwell", "", true}};
    cell.pins = {{"A", "input", "", "KAPWR", "VGND", {{"isolation_cell_data_pin", "true"}}},
                 {"X", "output", "(A&SLEEP_B)", "KAPWR", "VGND", {}},
                 {"SLEEP_B", "input", "", "KAPWR", "VGND", {{"isolation_cell_enable_pin", "true"}}}};

    result.corner = {"tt_025C_1v80", "tt", 1.8, 25};
    result.slews = {0.01, 0.1, 1.5};
    result.loads = {0.0005, 0.05};
    result.capacitance = {{"A", {0.00149, 0.00143}}, {"SLEEP_B", {0.00156, 0.00143}}};
    result.max_capacitance = {{"X", 0.158}};

    amtis::ArcTables from_a;
    from_a.arc = arc("A", "X", "positive_unate", "SLEEP_B");
    from_a.cell_rise = table(0.1);
    from_a.cell_fall = table(0.2);
    from_a.rise_transition = table(0.03);
    from_a.fall_transition = table(0.02);

    amtis::ArcTables from_sleep;
    from_sleep.arc = arc("SLEEP_B", "X", "negative_unate", "A");
    from_sleep.cell_rise = table(0.3);
    from_sleep.cell_fall = table(0.4);
    from_sleep.rise_transition = table(0.05);
    from_sleep.fall_transition = table(0.04);

    result.arcs = {from_a, from_sleep};
    return result;
}

std::string write(const std::vector<amtis::CellResult> &cells) {
    const amtis::KitHeader header = amtis::read_kit_header(case_path("kit_header.lib"));
    const amtis::Corner corner{"amtis_ss_100C_1v60", "ss", 1.6, 100};
    const std::vector<amtis::Supply> voltage_map = {{"VGND", "primary_ground", "", false},
                                                    {"KAPWR", "primary_power", "", true}};
    std::vector<amtis::CellResult> measured = cells;
    for (auto &result : measured)
        result.corner = corner;
    return amtis::write_liberty("amtis_lpflow_ss_100C_1v60", header, corner, voltage_map, measured,
                                "measured by amtis");
}

}  // namespace

TEST(LibertyHeader, ReadsKitTypicalCorner) {
    const char *pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    const amtis::KitHeader header = amtis::read_kit_header(
        std::string(pdk_root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");

    EXPECT_EQ(header.value("time_unit"), "\"1ns\"");
    EXPECT_DOUBLE_EQ(header.time_unit_seconds(), 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitance_unit_farads(), 1e-12);
    EXPECT_DOUBLE_EQ(header.input_threshold_rise(), 0.5);
    EXPECT_DOUBLE_EQ(header.output_threshold_fall(), 0.5);
    EXPECT_DOUBLE_EQ(header.slew_lower_threshold_rise(), 0.2);
    EXPECT_DOUBLE_EQ(header.slew_upper_threshold_fall(), 0.8);
    EXPECT_DOUBLE_EQ(header.default_max_transition(), 1.5);
}

TEST(LibertyHeader, KeepsAttributeOrderAndOperatingConditions) {
    const amtis::KitHeader header = amtis::read_kit_header(case_path("kit_header.lib"));

    ASSERT_EQ(header.attributes.size(), amtis::kit_header_attribute_names().size());
    EXPECT_EQ(header.attributes.front().first, "time_unit");
    EXPECT_EQ(header.attributes.back().first, "nom_process");
    EXPECT_EQ(header.capacitive_load_unit, "1.0000000000, \"pf\"");
    ASSERT_EQ(header.operating_conditions.size(), 2u);
    EXPECT_EQ(header.operating_conditions[0].first, "process");
    EXPECT_EQ(header.operating_conditions[1].second, "\"balanced_tree\"");
}

TEST(LibertyHeader, BrokenBraceThrows) {
    expect_error([] { amtis::read_kit_header(case_path("broken_brace.lib")); }, "KitLiberty");
}

TEST(LibertyHeader, MissingSlewDerateThrows) {
    expect_error([] { amtis::read_kit_header(case_path("no_slew_derate.lib")); }, "KitLiberty");
}

TEST(LibertyHeader, MissingFileThrows) {
    expect_error([] { amtis::read_kit_header(case_path("absent.lib")); }, "KitLiberty");
}

TEST(LibertyHeader, NoCellGroupThrows) {
    expect_error([] { amtis::read_kit_header(case_path("no_cell.lib")); }, "KitLiberty");
}

TEST(LibertyWriter, WritesTemplateBeforeCell) {
    const std::string text = write({isolation_cell()});

    const auto templ = text.find("lu_table_template (\"amtis_sky130_fd_sc_hd__lpflow_inputiso0n_1\") {");
    ASSERT_NE(templ, std::string::npos);
    EXPECT_LT(templ, text.find("cell (\"sky130_fd_sc_hd__lpflow_inputiso0n_1\") {"));
    EXPECT_NE(text.find("index_1 (\"0.0100000, 0.1000000, 1.5000000\");"), std::string::npos);
    EXPECT_NE(text.find("index_2 (\"0.0005000, 0.0500000\");"), std::string::npos);
}

TEST(LibertyWriter, WritesFourTablesPerArc) {
    const std::string text = write({isolation_cell()});

    EXPECT_EQ(count(text, "timing () {"), 2u);
    for (const std::string kind : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}) {
        EXPECT_EQ(count(text, kind + " (\"amtis_sky130_fd_sc_hd__lpflow_inputiso0n_1\") {"), 2u) << kind;
        const std::string first = group(text, kind + " (");
        EXPECT_EQ(count(first, "values ("), 1u) << first;
        EXPECT_EQ(count(first, ", \\\n") + 1, 3u) << first;
    }
}

TEST(LibertyWriter, WritesNegativeUnateArc) {
    const std::string text = write({isolation_cell()});
    const std::string arc = group(text, "timing () {\n                related_pin : \"SLEEP_B\";");

    ASSERT_FALSE(arc.empty());
    EXPECT_NE(arc.find("timing_sense : \"negative_unate\";"), std::string::npos);
    EXPECT_NE(arc.find("timing_type : \"combinational\";"), std::string::npos);
}

TEST(LibertyWriter, WritesCornerAndVoltageMap) {
    const std::string text = write({isolation_cell()});
    const std::string conditions = group(text, "operating_conditions (\"amtis_ss_100C_1v60\") {");

    ASSERT_FALSE(conditions.empty());
    EXPECT_NE(conditions.find("voltage : 1.6000;"), std::string::npos);
    EXPECT_NE(conditions.find("temperature : 100.0000;"), std::string::npos);
    EXPECT_NE(conditions.find("tree_type : \"balanced_tree\";"), std::string::npos);
    EXPECT_NE(text.find("default_operating_conditions : \"amtis_ss_100C_1v60\";"), std::string::npos);
    EXPECT_NE(text.find("voltage_map (\"KAPWR\", 1.6000);"), std::string::npos);
    EXPECT_NE(text.find("voltage_map (\"VGND\", 0.0000);"), std::string::npos);
}

TEST(LibertyWriter, WritesPinsInputsFirst) {
    const std::string text = write({isolation_cell()});

    const auto sleep = text.find("pin (\"SLEEP_B\") {");
    const auto output = text.find("pin (\"X\") {");
    ASSERT_NE(sleep, std::string::npos);
    EXPECT_LT(sleep, output);
    EXPECT_NE(text.find("capacitance : 0.0014600;"), std::string::npos);
    EXPECT_NE(text.find("max_capacitance : 0.1580000;"), std::string::npos);
    EXPECT_NE(text.find("is_isolation_cell : true;"), std::string::npos);
    EXPECT_NE(text.find("cell_footprint : \"inputiso0n\";"), std::string::npos);
}

TEST(LibertyWriter, SameInputSameBytes) {
    EXPECT_EQ(write({isolation_cell()}), write({isolation_cell()}));
}

TEST(LibertyWriter, WrongTableSizeThrows) {
    amtis::CellResult result = isolation_cell();
    result.arcs[1].cell_fall.values.pop_back();
    expect_error([&] { write({result}); }, "Liberty");
}

TEST(LibertyWriter, MissingMaxCapacitanceThrows) {
    amtis::CellResult result = isolation_cell();
    result.max_capacitance.clear();
    expect_error([&] { write({result}); }, "Liberty");
}

// power pins and the header format

namespace {

amtis::CellResult kapwr_buffer() {
    amtis::CellResult result = isolation_cell();
    amtis::Cell &cell = result.cell;
    cell.name = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    cell.attributes = {{"always_on", "true"}};
    cell.supplies = {{"KAPWR", "backup_power", "VPB", true},
                     {"VPWR", "primary_power", "VPB", true},
                     {"VGND", "primary_ground", "VNB", false},
                     {"VPB", "nwell", "", true},
                     {"VNB", "pwell", "", false}};
    cell.pins = {{"A", "input", "", "KAPWR", "VGND", {}}, {"X", "output", "(A)", "KAPWR", "VGND", {}}};
    result.capacitance = {{"A", {0.0034, 0.0034}}};
    result.arcs.resize(1);
    result.arcs[0].arc = arc("A", "X", "positive_unate", "SLEEP_B");
    result.arcs[0].arc.side.clear();
    return result;
}

std::string attribute_of(const std::string &group_text, const std::string &name) {
    const auto start = group_text.find(name + " : ");
    if (start == std::string::npos)
        return "";
    const auto from = start + name.size() + 3;
    return group_text.substr(from, group_text.find(';', from) - from);
}

}  // namespace

TEST(LibertyWriter, BackupPowerFromDescription) {
    const std::string text = write({kapwr_buffer()});

    EXPECT_EQ(attribute_of(group(text, "pg_pin (\"KAPWR\")"), "pg_type"), "\"backup_power\"");
    EXPECT_EQ(attribute_of(group(text, "pg_pin (\"VPWR\")"), "pg_type"), "\"primary_power\"");
}

TEST(LibertyWriter, PowerDownFunctionOfKapwrOutput) {
    const std::string text = write({kapwr_buffer()});

    EXPECT_EQ(attribute_of(group(text, "pin (\"X\")"), "power_down_function"), "\"(!KAPWR+VGND)\"");
    EXPECT_EQ(attribute_of(group(text, "pin (\"A\")"), "power_down_function"), "");
}

TEST(LibertyWriter, PowerDownFunctionFollowsSupplies) {
    amtis::CellResult vpwr = kapwr_buffer();
    for (auto &pin : vpwr.cell.pins)
        pin.related_power = "VPWR";
    amtis::CellResult split = kapwr_buffer();
    split.cell.pins[0].related_power = "VPWR";

    EXPECT_EQ(attribute_of(group(write({vpwr}), "pin (\"X\")"), "power_down_function"), "\"(!VPWR+VGND)\"");
    EXPECT_EQ(attribute_of(group(write({split}), "pin (\"X\")"), "power_down_function"), "\"(!KAPWR+!VPWR+VGND)\"");
}

TEST(LibertyWriter, PowerDownFunctionOfTwoInputCell) {
    const std::string text = write({isolation_cell()});

    EXPECT_EQ(attribute_of(group(text, "pin (\"X\")"), "power_down_function"), "\"(!KAPWR+VGND)\"");
}

TEST(LibertyWriter, HeaderNumbersInOneFormat) {
    const std::string text = write({isolation_cell()});
    const std::string header = text.substr(0, text.find("lu_table_template"));

    for (const auto &name : {"default_max_transition", "input_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                             "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"}) {
        const std::string value = attribute_of(header, name);
        ASSERT_FALSE(value.empty()) << name;
        EXPECT_EQ(value.size() - value.find('.'), 5u) << name << " : " << value;
    }
    EXPECT_NE(header.find("slew_upper_threshold_pct_rise : 80.0000;"), std::string::npos);
    EXPECT_NE(header.find("input_threshold_pct_rise : 50.0000;"), std::string::npos);
    EXPECT_NE(header.find("capacitive_load_unit (1.0000, \"pf\");"), std::string::npos);
    EXPECT_NE(header.find("process : 1.0000;"), std::string::npos);
}

TEST(LibertyWriter, HeaderNumberBeyondFormatThrows) {
    amtis::KitHeader header = amtis::read_kit_header(case_path("kit_header.lib"));
    for (auto &[name, value] : header.attributes)
        if (name == "slew_derate_from_library")
            value = "0.123456";
    const amtis::Corner corner{"amtis_ss_100C_1v60", "ss", 1.6, 100};
    amtis::CellResult cell = isolation_cell();
    cell.corner = corner;

    expect_error([&] { amtis::write_liberty("lib", header, corner, {}, {cell}, ""); }, "Liberty");
}

// a level shifter's input and output ranges are complex attributes of two voltages
TEST(LibertyWriter, VoltageRangesOfLevelShifter) {
    amtis::CellResult shifter = kapwr_buffer();
    shifter.cell.attributes = {{"is_level_shifter", "true"}, {"input_voltage_range", "1.35, 2.00"}, {"output_voltage_range", "1.35,2"}};
    const std::string text = write({shifter});
    EXPECT_NE(text.find("\n        input_voltage_range (1.3500, 2.0000);\n"), std::string::npos) << text;
    EXPECT_NE(text.find("\n        output_voltage_range (1.3500, 2.0000);\n"), std::string::npos) << text;
    EXPECT_NE(text.find("is_level_shifter : true;"), std::string::npos);

    for (const char *garbled : {"1.35", "1.35, 2.0, 2.1", "2.00, 1.35", "1.35, 2.0x", "0, 1.8", ", 1.8"}) {
        amtis::CellResult bad = shifter;
        bad.cell.attributes = {{"input_voltage_range", garbled}};
        expect_error([&] { write({bad}); }, "Liberty", "not two rising voltages");
    }
}
