#include "common/config.h"
#include "common/model.h"
#include "signoff/pending.h"
#include "signoff/qcrit_bench.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "strike/qcrit.h"

#include "expect_error.h"
#include "signoff_environment.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

using namespace amtis;

namespace {

const char *const inputiso = "sky130_fd_sc_hd__lpflow_inputiso1p_1";
const char *const clkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const char *const header = "cell,pin,pulse,load_ff,qcrit_fc,source,extrapolated\n";

const std::vector<std::string> good_rows = {
    "sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,2,12.2287,surface,no",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I2,50,61.5,direct,yes",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2,Y,I1,10,20.75,surface,no",
};

std::string table_text(const std::vector<std::string> &rows)
{
    std::string text = header;
    for (const auto &row : rows)
        text += row + "\n";
    return text + "end," + std::to_string(rows.size()) + "\n";
}

std::string write_table(const std::string &text)
{
    const std::string path = scratch_folder("qcrit_table") + "/table.csv";
    write_text(path, text);
    return path;
}

std::vector<QcritTableRow> read_text_table(const Project &p, const std::string &text)
{
    return read_qcrit_table(p, write_table(text), {inputiso, clkinv});
}

}  // namespace

// worst pick

TEST(QcritBench, WorstPickEitherOrder)
{
    EXPECT_EQ(worst_difference({0.01, 0.02}), 1u);
    EXPECT_EQ(worst_difference({0.02, 0.01}), 0u);
    EXPECT_EQ(worst_difference({-0.01, -0.02}), 1u);
    EXPECT_EQ(worst_difference({-0.02, -0.01}), 0u);
    EXPECT_EQ(worst_difference({}), 0u);
}

TEST(QcritBench, NegativeLargerInMagnitudeWins)
{
    EXPECT_EQ(worst_difference({0.03, -0.04}), 1u);
    EXPECT_EQ(worst_difference({-0.04, 0.03}), 0u);
    EXPECT_EQ(worst_difference({0.01, -0.04, 0.035}), 1u);
}

// table

TEST(QcritBench, ReadsGoodTable)
{
    const Project p = load_project(source_folder());
    const auto rows = read_text_table(p, table_text(good_rows));

    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0].cell, inputiso);
    EXPECT_EQ(rows[0].pin, "X");
    EXPECT_EQ(rows[0].pulse, "I1");
    EXPECT_DOUBLE_EQ(rows[0].load, 0.002);
    EXPECT_DOUBLE_EQ(rows[0].qcrit, 12.2287);
    EXPECT_EQ(rows[0].source, "surface");
    EXPECT_FALSE(rows[0].extrapolated);
    EXPECT_EQ(rows[0].line, 2);
    EXPECT_DOUBLE_EQ(rows[1].load, 0.050);
    EXPECT_EQ(rows[1].source, "direct");
    EXPECT_TRUE(rows[1].extrapolated);
    EXPECT_EQ(rows[2].pin, "Y");
}

TEST(QcritBench, TablePathOfCorner)
{
    const Project p = load_project(source_folder());
    EXPECT_EQ(qcrit_table_path(p, "/lib", "tt_025C_1v80"), "/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.qcrit.csv");
}

TEST(QcritBench, MissingTableFails)
{
    const Project p = load_project(source_folder());
    const std::string path = scratch_folder("qcrit_missing") + "/none.csv";
    expect_error([&] { read_qcrit_table(p, path, {inputiso}); }, "QcritTable", "missing");
}

TEST(QcritBench, GarbledRowsFail)
{
    const Project p = load_project(source_folder());
    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,12.2", "5 fields"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,12.2,surface,no,extra", "8 fields"},
        {"", "0 fields"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,twelve,surface,no", "'twelve' is not a number"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5fF,12.2,surface,no", "'5fF' is not a number"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,nan,surface,no", "'nan' is not a number"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,-1,surface,no", "not positive"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I3,5,12.2,surface,no", "pulse 'I3'"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,7,12.2,surface,no", "not on the Qcrit load axis"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,A,I1,5,12.2,surface,no", "not the strike node"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,12.2,model,no", "source 'model'"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,5,12.2,surface,maybe", "extrapolated 'maybe'"},
        {"sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,2,12.3,direct,no", "a second row of"},
        {"sky130_fd_sc_hd__lpflow_clkbufkapwr_8,X,I1,5,12.2,surface,no", "not one of the cells"},
    };
    for (const auto &[row, part] : garbled) {
        std::vector<std::string> rows = good_rows;
        rows.push_back(row);
        expect_error([&] { read_text_table(p, table_text(rows)); }, "QcritTable", part);
    }
    expect_error([&] { read_text_table(p, "cell,pin,pulse,load,qcrit,source,extrapolated\nend,0\n"); }, "QcritTable", "header");
}

TEST(QcritBench, EndLineFails)
{
    const Project p = load_project(source_folder());
    std::string text = header;
    for (const auto &row : good_rows)
        text += row + "\n";

    expect_error([&] { read_text_table(p, text); }, "QcritTable", "no end line");
    expect_error([&] { read_text_table(p, text + "end,2\n"); }, "QcritTable", "end,3");
    expect_error([&] { read_text_table(p, text + "end\n"); }, "QcritTable", "end,3");
    expect_error([&] { read_text_table(p, text + "end,3\n" + good_rows[0] + "\n"); }, "QcritTable", "after the end line");
}

// pending rows

TEST(QcritBench, CellWithoutRowsNeedsPendingRow)
{
    const Project p = load_project(source_folder());
    const Corner &corner = p.corner("tt_025C_1v80");
    const std::string folder = scratch_folder("qcrit_pending");
    const std::vector<QcritTableRow> rows = read_text_table(p, table_text({good_rows[0]}));
    auto pending = [&](const std::string &text) {
        write_text(folder + "/pending", "# rows of the test\n" + text);
        return read_pending(folder + "/pending");
    };

    expect_error([&] { check_qcrit_cells(rows, pending(""), "lpflow", {inputiso, clkinv}, corner); }, "QcritBench",
                 std::string(clkinv) + " has no Qcrit row at tt_025C_1v80");
    expect_error([&] { check_qcrit_cells(rows, pending("lpflow:liberty:" + std::string(clkinv) + "/ss_*/present  left out\n"),
                                         "lpflow", {inputiso, clkinv}, corner); },
                 "QcritBench", clkinv);
    expect_error([&] { check_qcrit_cells(rows, pending("amtis:qcrit:" + std::string(clkinv) + "/ff  missed\n"), "lpflow",
                                         {inputiso, clkinv}, corner); },
                 "QcritBench", clkinv);
    expect_error([&] { check_qcrit_cells(rows, pending("sample:liberty:" + std::string(clkinv) + "/*/present  left out\n"),
                                         "lpflow", {inputiso, clkinv}, corner); },
                 "QcritBench", clkinv);

    EXPECT_NO_THROW(check_qcrit_cells(rows, pending("lpflow:liberty:" + std::string(clkinv) + "/*/present  not characterised\n"),
                                      "lpflow", {inputiso, clkinv}, corner));
    EXPECT_NO_THROW(check_qcrit_cells(rows, pending("*:liberty:" + std::string(clkinv) + "/tt_025C_1v80/present  left out\n"),
                                      "", {inputiso, clkinv}, corner));
    EXPECT_NO_THROW(check_qcrit_cells(rows, pending("amtis:qcrit:" + std::string(clkinv) + "/tt  missed its share\n"), "lpflow",
                                      {inputiso, clkinv}, corner));
    // a cell with rows may have a row as well
    EXPECT_NO_THROW(check_qcrit_cells(rows, pending("amtis:qcrit:" + std::string(inputiso) + "/tt  missed its share\n"), "lpflow",
                                      {inputiso}, corner));
}

// playback in ngspice

namespace {

// every instance of qcrit_instances() searched from [0, 100 fC] on the kit's own .lib section and netlist
std::vector<QcritResult> full_search(const Project &p, const Cell &cell, const Corner &corner, const std::string &folder)
{
    make_dirs(folder);
    const QcritInstances instances = qcrit_instances();
    const Bench bench = make_strike_bench(p, cell, "qcrit", corner.process, corner.vdd, instances.shapes, QcritLimits().strike_start);
    write_text(folder + "/qcrit.cir", bench.text);
    const std::string path = p.path("decks/session.sp");
    const std::string text = render(read_text(path), {{"stage", "test"}, {"cell", cell.name}, {"sources", "source qcrit.cir\n"}}, path);

    Session session(folder, text.substr(0, text.find('\n')));
    session.run(text.substr(text.find('\n') + 1));
    Circuits circuits(session, corner.vdd);
    Striker striker(cell, "qcrit", instances.shapes, QcritLimits(), session, circuits);
    const auto found = striker.qcrit(corner, instances.loads, instances.pulses);
    session.close();
    return found;
}

}  // namespace

// the table written from a search in the project's own session, played back on a header and netlist
// in signoff's form: every row lands on the same crossing
TEST(QcritBench, PlaybackMatchesSearch)
{
    const Project p = load_project(source_folder());
    const Cell &cell = p.cell(inputiso);
    const Corner &corner = p.corner("tt_025C_1v80");
    const std::string folder = scratch_folder("qcrit_playback");
    const QcritInstances instances = qcrit_instances();
    const auto found = full_search(p, cell, corner, folder + "/full");

    // table, header and pending list
    std::vector<std::string> rows;
    for (std::size_t k = 0; k < found.size(); ++k) {
        char value[32];
        std::snprintf(value, sizeof value, "%.6f", found[k].qcrit);
        rows.push_back(cell.name + ",X," + instances.shapes[k] + "," + spice_number(instances.loads[k] * 1e3) + "," + value +
                       ",direct,no");
    }
    make_dirs(folder + "/lib/tt_025C_1v80");
    write_text(qcrit_table_path(p, folder + "/lib", corner.name), table_text(rows));
    write_text(folder + "/pending", "# no rows\n");

    QcritBenchOutcome outcome;
    {
        const SignoffEnvironment environment(p, folder);
        outcome = qcrit_bench(p, folder + "/lib", "", folder + "/pending", {inputiso});
    }

    ASSERT_EQ(outcome.rows.size(), found.size());
    for (const auto &row : outcome.rows) {
        std::cout << row.row.pulse << " " << row.row.load * 1e3 << " fF: " << row.row.qcrit << " fC against " << row.simulated
                  << " fC\n";
        EXPECT_NEAR(row.simulated, row.row.qcrit, 0.05) << row.row.pulse << " " << row.row.load;
    }
    std::cout << "bench " << outcome.seconds << " s\n";
    EXPECT_LT(outcome.worst, 0.05);
}
