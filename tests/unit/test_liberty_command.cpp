#include "common/config.h"
#include "common/sha256.h"
#include "liberty/corner_library.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"
#include "surrogate/corner.h"
#include "surrogate/model.h"
#include "surrogate/provenance.h"
#include "surrogate/stages.h"
#include "surrogate/validation.h"
#include "liberty/qcrit_table.h"
#include "strike/qcrit.h"

#include "max_capacitance_rows.h"
#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <string>
#include <sys/stat.h>
#include <sys/wait.h>

using namespace amtis;

namespace {

const char *const cell_name = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

bool exists(const std::string &path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0;
}

int shell(const std::string &command)
{
    const int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

// a project root and a kit root of links to the real kit, whose Liberty header a test may replace
class LibertyCommand : public ::testing::Test {
protected:
    void SetUp() override
    {
        const char *pdk = std::getenv("PDK_ROOT");
        ASSERT_NE(pdk, nullptr) << "PDK_ROOT must name the process kits";
        real_pdk_ = pdk;
        root_ = scratch_folder("libcmd");
        pdk_ = root_ + "/pdk";
        const std::string kit = real_pdk_ + "/sky130A";
        const std::string lib = pdk_ + "/sky130A/libs.ref/sky130_fd_sc_hd";
        ASSERT_EQ(shell("mkdir -p " + root_ + "/project/signoff " + pdk_ + "/sky130A/libs.tech " + lib + "/lib && "
                        "cp -r " + source_folder() + "/cells " + source_folder() + "/decks " + root_ + "/project/ && "
                        "cp " + source_folder() + "/signoff/lpflow.limits.toml " + root_ + "/project/signoff/ && "
                        "ln -s " + kit + "/libs.tech/combined " + pdk_ + "/sky130A/libs.tech/combined && "
                        "ln -s " + kit + "/libs.ref/sky130_fd_sc_hd/spice " + lib + "/spice && "
                        "ln -s " + kit + "/libs.ref/sky130_fd_sc_hd/lef " + lib + "/lef && "
                        "for f in " + kit + "/libs.ref/sky130_fd_sc_hd/lib/*tt_025C_1v80.lib " + kit +
                        "/libs.ref/sky130_fd_sc_hd/lib/*ss_100C_1v60.lib " + kit + "/libs.ref/sky130_fd_sc_hd/lib/*ff_n40C_1v95.lib; do "
                        "ln -s $f " + lib + "/lib/; done"),
                  0);

        setenv("PDK_ROOT", pdk_.c_str(), 1);
        const Project project = load_project(root_ + "/project");
        const Cell &cell = project.cell(cell_name);
        std::vector<Corner> points;
        for (const auto &name : project.direct_corners)
            points.push_back(project.corner(name));
        const RunFolder folder = characterise_folder(project, cell, points, kit_thresholds(project, points), Settings(),
                                                     project.path("build/runs"));
        results_ = folder.path + "/results.csv";
        make_dirs(folder.path);
        write_results(results_, rows(points));
        output_ = root_ + "/project/build/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.lib";
    }

    void TearDown() override
    {
        setenv("PDK_ROOT", real_pdk_.c_str(), 1);
        shell("rm -rf " + root_);
    }

    // a 2 x 2 result at every point, every entry different
    static std::vector<ResultRow> rows(const std::vector<Corner> &points)
    {
        std::vector<ResultRow> rows;
        for (const auto &point : points) {
            for (double slew : {0.01, 1.5})
                rows.push_back({point.name, "index_slew", "", "", slew, 0, slew});
            for (double load : {0.0005, 0.15})
                rows.push_back({point.name, "index_load", "", "", 0, load, load});
            rows.push_back({point.name, "max_capacitance", "X", "", 1.5, 0.15, 0.15});
            double value = 0.01;
            for (const char *from : {"A", "SLEEP"})
                for (const char *figure : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
                    for (double slew : {0.01, 1.5})
                        for (double load : {0.0005, 0.15})
                            rows.push_back({point.name, figure, "X", from, slew, load, value += 0.01});
            for (const char *pin : {"A", "SLEEP"}) {
                rows.push_back({point.name, "rise_capacitance", pin, "", 0.1, 0.005, 0.0011});
                rows.push_back({point.name, "fall_capacitance", pin, "", 0.1, 0.005, 0.0012});
            }
        }
        return rows;
    }

    int amtis(const std::string &args, std::string *message = nullptr)
    {
        const std::string log = root_ + "/amtis.log";
        const int status = shell("PDK_ROOT=" + pdk_ + " " + amtis_binary() + " --root " + root_ + "/project " + args + " >" + log + " 2>&1");
        if (message)
            *message = read_text(log);
        return status;
    }

    // the rows of a direct session at the corners, in the folder that characterise --corners keys for them
    std::string direct_run(const std::vector<std::string> &corners)
    {
        const Project project = load_project(root_ + "/project");
        const auto points = direct_session(project, corners);
        const RunFolder folder = characterise_folder(project, project.cell(cell_name), points, kit_thresholds(project, points),
                                                     Settings(), project.path("build/runs"));
        make_dirs(folder.path);
        write_results(folder.path + "/results.csv", rows(points));
        return folder.path;
    }

    int liberty(std::string *message = nullptr)
    {
        const std::string log = root_ + "/liberty.log";
        const int status = shell("PDK_ROOT=" + pdk_ + " " + amtis_binary() + " --root " + root_ + "/project liberty --direct tt_025C_1v80 " +
                                 cell_name + " >" + log + " 2>&1");
        if (message)
            *message = read_text(log);
        return status;
    }

    std::string real_pdk_, root_, pdk_, results_, output_;
};

}  // namespace

TEST_F(LibertyCommand, WritesLibertyFromCompleteResults)
{
    EXPECT_EQ(liberty(), 0);
    ASSERT_TRUE(exists(output_));
    const std::string first = read_text(output_);
    EXPECT_EQ(liberty(), 0);
    EXPECT_EQ(read_text(output_), first);
    EXPECT_NE(first.find("default_max_transition : 1.5"), std::string::npos);
    EXPECT_NE(first.find("max_capacitance : 0.1500000"), std::string::npos);
}

TEST_F(LibertyCommand, TruncatedResultsWriteNoLiberty)
{
    std::string text = read_text(results_);
    write_text(results_, text.substr(0, text.size() / 2));
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("Results"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

TEST_F(LibertyCommand, ResultsWithoutClosingRowWriteNoLiberty)
{
    ASSERT_EQ(liberty(), 0);
    std::string text = read_text(results_);
    text = text.substr(0, text.rfind("end,"));
    write_text(results_, text);
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("no closing row"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

TEST_F(LibertyCommand, MissingResultsWriteNoLiberty)
{
    std::remove(results_.c_str());
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

TEST_F(LibertyCommand, BrokenKitHeaderWritesNoLiberty)
{
    const std::string header = pdk_ + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
    std::remove(header.c_str());
    write_text(header, "library (\"broken\") {\n    time_unit : \"1ns\";\n    cell (\"x\") {\n");
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("KitLiberty"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

TEST_F(LibertyCommand, MissingKitFileWritesNoLiberty)
{
    std::remove((pdk_ + "/sky130A/libs.ref/sky130_fd_sc_hd/lef").c_str());
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("Kit: kit sky130A lacks"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

TEST_F(LibertyCommand, UnknownKitWritesNoLiberty)
{
    const std::string description = root_ + "/project/cells/lpflow.toml";
    std::string text = read_text(description);
    text.replace(text.find("kit = \"sky130A\""), 15, "kit = \"nokit\"");
    write_text(description, text);
    std::string message;
    EXPECT_NE(liberty(&message), 0);
    EXPECT_NE(message.find("kit nokit is not installed"), std::string::npos) << message;
    EXPECT_FALSE(exists(output_));
}

// a mistyped cell name fails before any library is removed

TEST_F(LibertyCommand, MistypedCellKeepsDirectLibrary)
{
    ASSERT_EQ(liberty(), 0);
    const std::string before = read_text(output_);
    std::string message;
    EXPECT_NE(amtis(std::string("liberty --direct tt_025C_1v80 ") + cell_name + " sky130_fd_sc_hd__lpflow_nocell", &message), 0);
    EXPECT_NE(message.find("no cell sky130_fd_sc_hd__lpflow_nocell"), std::string::npos) << message;
    ASSERT_TRUE(exists(output_));
    EXPECT_EQ(read_text(output_), before);
}

// a corner on request: characterise --corners reuses the folder written here instead of running ngspice,
// and liberty --direct reads the same folder
TEST_F(LibertyCommand, RequestedCornerSharesItsRunFolder)
{
    const std::string folder = direct_run({"tt_085C_1v65"});
    std::string message;
    ASSERT_EQ(amtis(std::string("characterise ") + cell_name + " --corners tt_085C_1v65", &message), 0) << message;
    EXPECT_NE(message.find(std::string(cell_name) + ": reused " + folder + "\n"), std::string::npos) << message;
    EXPECT_NE(message.find("tt_085C_1v65: index 2 slews x 2 loads"), std::string::npos) << message;

    ASSERT_EQ(amtis(std::string("liberty --direct tt_085C_1v65 ") + cell_name, &message), 0) << message;
    const std::string output = root_ + "/project/build/lib/tt_085C_1v65/amtis_lpflow__tt_085C_1v65.lib";
    ASSERT_TRUE(exists(output)) << message;
    const std::string text = read_text(output);
    EXPECT_NE(text.find("nom_voltage : 1.6500;"), std::string::npos);
    EXPECT_NE(text.find("nom_temperature : 85.0000;"), std::string::npos);
    EXPECT_NE(text.find(std::string(cell_name) + " " + folder.substr(folder.rfind('/') + 1, 16)), std::string::npos);
}

// a session of two corners is keyed by both, because their index is searched over both
TEST_F(LibertyCommand, SessionOfTwoRequestedCorners)
{
    const std::string folder = direct_run({"tt_085C_1v65", "tt_n20C_1v50"});
    std::string message;
    ASSERT_EQ(amtis(std::string("characterise ") + cell_name + " --corners tt_085C_1v65,tt_n20C_1v50", &message), 0) << message;
    EXPECT_NE(message.find("reused " + folder + "\n"), std::string::npos) << message;

    ASSERT_EQ(amtis(std::string("liberty --direct tt_n20C_1v50 --corners tt_085C_1v65,tt_n20C_1v50 ") + cell_name, &message), 0)
        << message;
    EXPECT_NE(read_text(root_ + "/project/build/lib/tt_n20C_1v50/amtis_lpflow__tt_n20C_1v50.lib").find("nom_temperature : -20.0000;"),
              std::string::npos);

    EXPECT_NE(amtis(std::string("liberty --direct tt_n20C_1v50 ") + cell_name, &message), 0);
    EXPECT_NE(message.find("run amtis characterise " + std::string(cell_name) + " --corners tt_n20C_1v50\n"), std::string::npos)
        << message;
    EXPECT_NE(amtis(std::string("liberty --direct tt_n20C_1v50 --corners tt_085C_1v65 ") + cell_name, &message), 0);
    EXPECT_NE(message.find("Corner: tt_n20C_1v50 is not a corner of the session tt_085C_1v65"), std::string::npos) << message;
}

// characterise --corners and liberty --direct refuse a corner with the error of amtis liberty, before any run
// or removal
TEST_F(LibertyCommand, CornerRefusedAsLibertyRefusesIt)
{
    const std::vector<std::pair<std::string, std::string>> refused = {
        {"tt_025C_1v96", "amtis: Domain: tt_025C_1v96 (1.96 V, 25 C) lies outside the voltage domain of tt"},
        {"tt_151C_1v80", "amtis: Domain: tt_151C_1v80 (1.8 V, 151 C) lies outside the temperature range"},
        {"tt_85C_1v65", "amtis: CornerName: 'tt_85C_1v65' is not a corner name"}};
    for (const auto &[corner, error] : refused) {
        const std::string earlier = root_ + "/project/build/lib/" + corner + "/amtis_lpflow__" + corner + ".lib";
        make_dirs(root_ + "/project/build/lib/" + corner);
        write_text(earlier, "library (kept) { }\n");
        std::string predicted, direct, characterised;
        EXPECT_NE(amtis("liberty " + corner + " " + cell_name, &predicted), 0);
        EXPECT_NE(amtis("liberty --direct " + corner + " " + cell_name, &direct), 0);
        EXPECT_NE(amtis(std::string("characterise ") + cell_name + " --corners tt_025C_1v80," + corner, &characterised), 0);
        EXPECT_EQ(predicted.rfind(error, 0), 0u) << predicted;
        EXPECT_EQ(direct, predicted);
        EXPECT_EQ(characterised, predicted);
        EXPECT_EQ(read_text(earlier), "library (kept) { }\n");
    }

    // only the fixture's own session stands under the cell's runs
    EXPECT_EQ(shell("test $(ls " + root_ + "/project/build/runs/" + cell_name + " | wc -l) = 1"), 0);
}

TEST_F(LibertyCommand, MistypedCellKeepsPredictedLibrary)
{
    ASSERT_EQ(liberty(), 0);
    const std::string before = read_text(output_);
    std::string message;
    EXPECT_NE(amtis(std::string("liberty tt_025C_1v80 ") + cell_name + " lpflow_nocell", &message), 0);
    EXPECT_NE(message.find("no cell lpflow_nocell"), std::string::npos) << message;
    ASSERT_TRUE(exists(output_));
    EXPECT_EQ(read_text(output_), before);
}

TEST_F(LibertyCommand, CellNamedTwiceKeepsLibrary)
{
    ASSERT_EQ(liberty(), 0);
    std::string message;
    EXPECT_NE(amtis(std::string("liberty --direct tt_025C_1v80 ") + cell_name + " lpflow_inputiso1p_1", &message), 0);
    EXPECT_NE(message.find(std::string(cell_name) + " is named twice"), std::string::npos) << message;
    EXPECT_TRUE(exists(output_));
}

// a model and a validation file made for an older description or training run

namespace {

// training rows of every arc of the cell at every training point of every process on a 2 by 2 index,
// smooth in VDD and T
std::vector<ResultRow> training_rows(const Cell &cell, const Project &project)
{
    std::vector<ResultRow> rows;
    for (const auto &[name, process] : project.processes)
        rows.push_back({name, "ns_per_pf", "", "", 0, 0, 3.2});
    for (const auto &point : training_points(described_processes(project))) {
        const double v = point.vdd, t = point.temp / 100;
        for (double slew : {0.01, 1.5})
            rows.push_back({point.name, "index_slew", "", "", slew, 0, slew});
        for (double load : {0.0005, 0.15})
            rows.push_back({point.name, "index_load", "", "", 0, load, load});
        for (const auto &arc : cell.arcs)
            for (double slew : {0.01, 1.5})
                for (double load : {0.0005, 0.15}) {
                    const double scale = 1 + 8 * load + slew;
                    const double delay = (0.05 + 0.04 / (v - 0.6) + 0.02 * t) * scale;
                    rows.push_back({point.name, "cell_rise", arc.to, arc.from, slew, load, delay});
                    rows.push_back({point.name, "cell_fall", arc.to, arc.from, slew, load, 0.8 * delay});
                    // past 1.5 ns at the last load and the top slew everywhere, so max_capacitance reads from the table
                    const double reach = (0.04 + 20 * load) * (1 + 0.3 * slew);
                    rows.push_back({point.name, "rise_transition", arc.to, arc.from, slew, load, 0.9 * std::exp(0.3 * t - 0.5 * (v - 1.35)) * reach});
                    rows.push_back({point.name, "fall_transition", arc.to, arc.from, slew, load, 0.8 * std::exp(0.2 * t - 0.4 * (v - 1.35)) * reach});
                }
        for (const auto &output : cell.outputs())
            rows.push_back({point.name, "max_capacitance", output, "", 1.5, 0, std::exp(-1 + 0.4 * v - 0.1 * t)});
        for (const auto &input : cell.inputs()) {
            rows.push_back({point.name, "rise_capacitance", input, "", 0.1, 0.005, 0.004 * (1 + 0.05 * v)});
            rows.push_back({point.name, "fall_capacitance", input, "", 0.1, 0.005, 0.0038 * (1 + 0.05 * v)});
        }
        for (double load : qcrit_loads())
            for (const char *pulse : {"I1", "I2"})
                rows.push_back({point.name, "qcrit", cell.strike_node, pulse, 0, load,
                                (pulse[1] == '1' ? 6.0 : 5.5) * (1 + 900 * load) * v * std::exp(0.08 * t + 0.1 * v)});
    }
    return rows;
}

// cells fitted by amtis fit to training runs written here, each with a validation file written here, and a
// pending list that stands for the corner that the one cell of the set-up cannot fill
class StaleModel : public LibertyCommand {
protected:
    void SetUp() override
    {
        LibertyCommand::SetUp();
        prepare(cell_name, 0);
        write_text(root_ + "/project/signoff/pending",
                   "*:liberty:tt_025C_1v80/present  not written, because the cells given hold no inverter\n");
    }

    // the model of the cell from amtis fit, and its validation file; a ratio above zero plants a miss of that
    // ratio of the share in the cell's first fall_transition entry of the largest slew and the smallest load
    // at the coldest validation point
    void prepare(const std::string &name, double ratio)
    {
        const Project project = load_project(root_ + "/project");
        const Cell &cell = project.cell(name);
        const Process &tt = project.process("tt");

        make_dirs(root_ + "/project/build/screening");
        write_text(root_ + "/project/build/screening/" + cell.name + ".csv",
                   "cell,variant,response,factor,column,effect,standard_error,rank,kept,one_at_a_time,check\n" + cell.name +
                       ",wide,A-X cell_rise,vdd,1,-3,1,1,yes,-2,pass\nend,1,,,,,,,,,\n");
        const RunFolder run = training_folder(project, cell);
        training_ = run.path + "/results.csv";
        make_dirs(run.path);
        write_results(training_, training_rows(cell, project));
        std::string message;
        ASSERT_EQ(amtis("fit " + cell.name, &message), 0) << message;

        model_ = model_path(project, cell);
        validation_ = validation_path(project, cell);
        const CellModel model = read_model(model_);
        Corner coldest = tt.validation.front();
        for (const auto &point : tt.validation)
            if (point.temp < coldest.temp)
                coldest = point;
        bool planted = ratio <= 0;
        std::vector<ValidationRow> compared;
        for (const auto &fitted : model.processes) {
            const auto points = project.process(fitted.process).validated();
            std::vector<ResultRow> direct;
            for (const auto &point : points)
                for (const auto &entry : fitted.entries) {
                    double value = entry.surface.predict(point.vdd, point.temp);
                    if (!planted && point.name == coldest.name && entry.figure == "fall_transition" && entry.slew == 1.5 &&
                        entry.load == 0.0005) {
                        value /= 1 + 0.03 * ratio;
                        ASSERT_GT(0.03 * value, 0.001) << "the planted miss needs the relative share";
                        planted = true;
                    }
                    direct.push_back({point.name, entry.figure, entry.pin, entry.related_pin, entry.slew, entry.load, value});
                }
            add_max_capacitance(fitted, points, direct);
            for (const auto &point : points)
                for (const auto &entry : fitted.qcrit)
                    direct.push_back({point.name, "qcrit", entry.pin, entry.related_pin, 0, entry.load,
                                      predict_qcrit(entry, point.vdd, point.temp) + qcrit_offset_});
            const auto rows = compare_validation(fitted, points, direct, 1.5, 0.001);
            compared.insert(compared.end(), rows.begin(), rows.end());
        }
        ASSERT_TRUE(planted);
        make_dirs(root_ + "/project/build/validation");
        write_text(validation_, validation_csv(cell.name, compared, sha256_hex(read_text(model_))));
    }

    int predicted(std::string *message) { return amtis(std::string("liberty tt_025C_1v80 ") + cell_name, message); }

    void edit_description(const std::string &from, const std::string &to)
    {
        const std::string path = root_ + "/project/cells/lpflow.toml";
        std::string text = read_text(path);
        ASSERT_NE(text.find(from), std::string::npos) << from;
        text.replace(text.find(from), from.size(), to);
        write_text(path, text);
    }

    std::string training_, model_, validation_;
    double qcrit_offset_ = 0;   // fC added to every simulated Qcrit of the validation file
};

const std::string rerun = std::string("run `amtis characterise ") + cell_name + "` and `amtis fit " + cell_name + "`";
const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

}  // namespace

TEST_F(StaleModel, CurrentModelPasses)
{
    std::string message;
    EXPECT_EQ(predicted(&message), 0) << message;
    EXPECT_NE(message.find("not written, because the cells given hold no inverter"), std::string::npos) << message;
}

TEST_F(StaleModel, MovedValidationPointRefusesModel)
{
    edit_description("regression = [[1.58, -40.0]]", "regression = [[1.58, -39.0]]");
    std::string message;
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("Stale"), std::string::npos) << message;
    EXPECT_NE(message.find("another description of the process"), std::string::npos) << message;
    EXPECT_NE(message.find(rerun), std::string::npos) << message;

    // validate refuses before it starts a session
    EXPECT_NE(amtis(std::string("validate ") + cell_name, &message), 0);
    EXPECT_NE(message.find(rerun), std::string::npos) << message;
}

TEST_F(StaleModel, ChangedTrainingVoltagesRefuseModel)
{
    edit_description("training_vdd = [1.35, 1.47,", "training_vdd = [1.35, 1.48,");
    std::string message;
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("Stale"), std::string::npos) << message;
    EXPECT_NE(message.find(rerun), std::string::npos) << message;
}

TEST_F(StaleModel, ChangedTrainingResultsRefuseModel)
{
    auto rows = read_results(training_);
    for (auto &row : rows)
        if (row.figure == "cell_rise") {
            row.value *= 1.001;
            break;
        }
    write_results(training_, rows);
    std::string message;
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("have changed since"), std::string::npos) << message;
    EXPECT_NE(message.find(rerun), std::string::npos) << message;
}

TEST_F(StaleModel, FailedFitRemovesModel)
{
    ASSERT_TRUE(exists(model_));
    edit_description("training_vdd = [1.35, 1.47,", "training_vdd = [1.35, 1.48,");
    std::string message;
    EXPECT_NE(amtis(std::string("fit ") + cell_name, &message), 0);
    EXPECT_NE(message.find("has no complete training run"), std::string::npos) << message;
    EXPECT_FALSE(exists(model_));
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("no model"), std::string::npos) << message;
    EXPECT_NE(message.find(rerun), std::string::npos) << message;
}

TEST_F(StaleModel, CutValidationRefused)
{
    const std::string text = read_text(validation_);
    size_t end = 0;
    for (int line = 0; line <= 40; ++line)
        end = text.find('\n', end) + 1;
    const std::string digest = text.substr(text.rfind(',') + 1);
    write_text(validation_, text.substr(0, end) + "end,40," + digest);
    std::string message;
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("has no row at"), std::string::npos) << message;
}

// the pending row of a corner names every cell that misses there

TEST_F(StaleModel, SecondMissingCellNeedsItsRowRewritten)
{
    prepare(cell_name, 1.18);
    prepare(inverter, 2.7);
    const std::string first = std::string(cell_name) + " misses at 1.18 of the share";
    const std::string second = inverter + " misses at 2.70 of the share";
    const std::string pending = root_ + "/project/signoff/pending";
    write_text(pending, "*:liberty:tt_025C_1v80/present  not written, because " + first + " and a corner needs the inverter\n");

    std::string message;
    EXPECT_NE(amtis(std::string("liberty tt_025C_1v80 ") + cell_name + " " + inverter, &message), 0);
    const size_t row = message.find("rewrite line 1 as ");
    ASSERT_NE(row, std::string::npos) << message;
    const std::string written = message.substr(row + 18, message.find('\n', row) - row - 18);
    EXPECT_EQ(written.rfind("*:liberty:tt_025C_1v80/present  not written, because ", 0), 0u) << written;
    EXPECT_NE(written.find(first), std::string::npos) << written;
    EXPECT_NE(written.find(second), std::string::npos) << written;
    EXPECT_NE(message.find("tt_025C_1v80: " + first + " ("), std::string::npos) << message;
    EXPECT_NE(message.find("tt_025C_1v80: " + second + " ("), std::string::npos) << message;

    // the row as printed satisfies it
    write_text(pending, written + "\n");
    EXPECT_EQ(amtis(std::string("liberty tt_025C_1v80 ") + cell_name + " " + inverter, &message), 0) << message;
    EXPECT_FALSE(exists(output_));
}

// the Qcrit table stands apart from the timing tables: it is written where the Liberty is not, with a row
// for every pulse and load that the screening kept, from the surfaces
TEST_F(StaleModel, QcritTableWrittenWithoutTheLiberty)
{
    std::string message;
    ASSERT_EQ(predicted(&message), 0) << message;
    EXPECT_FALSE(exists(output_));
    const std::string table = root_ + "/project/build/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.qcrit.csv";
    ASSERT_TRUE(exists(table)) << message;
    const Project project = load_project(root_ + "/project");
    const auto rows = read_qcrit_table(project, table, {cell_name});
    const CellModel model = read_model(model_);
    const ProcessModel &tt = model.process("tt");
    ASSERT_EQ(rows.size(), tt.qcrit.size());
    ASSERT_FALSE(rows.empty());
    const Corner &corner = project.corner("tt_025C_1v80");
    for (std::size_t k = 0; k < rows.size(); ++k) {
        EXPECT_EQ(rows[k].pulse, tt.qcrit[k].related_pin);
        EXPECT_EQ(rows[k].source, "surface");
        EXPECT_FALSE(rows[k].extrapolated);
        EXPECT_NEAR(rows[k].qcrit, predict_qcrit(tt.qcrit[k], corner.vdd, corner.temp), 5e-5);
    }
}

// a Qcrit just past its share at a validation point leaves the cell out of the Qcrit table, and the pending
// list must name it with the measured error; a row for a cell whose Qcrit passes must go
TEST_F(StaleModel, QcritMissNeedsItsRow)
{
    qcrit_offset_ = 0.41;
    prepare(cell_name, 0);
    std::string message;
    EXPECT_NE(predicted(&message), 0);
    const size_t add = message.find("add amtis:qcrit:" + std::string(cell_name) + "/tt  ");
    ASSERT_NE(add, std::string::npos) << message;
    EXPECT_NE(message.find("off by 0.410 fC (share 0.400 fC)"), std::string::npos) << message;

    const std::string row = message.substr(add + 4, message.find('\n', add) - add - 4);
    const std::string pending = root_ + "/project/signoff/pending";
    write_text(pending, read_text(pending) + row + "\n");
    ASSERT_EQ(predicted(&message), 0) << message;
    const Project project = load_project(root_ + "/project");
    const std::string table = root_ + "/project/build/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.qcrit.csv";
    EXPECT_TRUE(read_qcrit_table(project, table, {cell_name}).empty());

    qcrit_offset_ = 0.39;
    prepare(cell_name, 0);
    EXPECT_NE(predicted(&message), 0);
    EXPECT_NE(message.find("remove amtis:qcrit:" + std::string(cell_name) + "/tt, because the Qcrit of"), std::string::npos) << message;
}

// compare-direct builds both sides as the liberty commands do

namespace {

// a direct session at the corner on the model's index and one load past it, every entry the surface's own;
// where planted, cell_rise at the largest slew and load is 1/1.04 of it, 0.8 of 5%
std::vector<ResultRow> surface_session(const Cell &cell, const ProcessModel &fitted, const Corner &corner, bool planted)
{
    std::vector<ResultRow> rows;
    for (double slew : fitted.slews)
        rows.push_back({corner.name, "index_slew", "", "", slew, 0, slew});
    const double past = 0.2;
    for (double load : fitted.loads)
        rows.push_back({corner.name, "index_load", "", "", 0, load, load});
    rows.push_back({corner.name, "index_load", "", "", 0, past, past});

    auto surface = [&](const std::string &figure, const Arc &arc, double slew, double load) {
        const EntryModel *entry = fitted.find(figure, arc.to, arc.from, slew, load);
        EXPECT_NE(entry, nullptr) << figure;
        return entry ? entry->surface.predict(corner.vdd, corner.temp) : 0.0;
    };
    const double first = fitted.loads.front(), last = fitted.loads.back();
    for (const auto &arc : cell.arcs)
        for (const char *figure : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
            for (double slew : fitted.slews) {
                for (double load : fitted.loads) {
                    double value = surface(figure, arc, slew, load);
                    if (planted && std::string(figure) == "cell_rise" && slew == fitted.slews.back() && load == last)
                        value /= 1.04;
                    rows.push_back({corner.name, figure, arc.to, arc.from, slew, load, value});
                }
                const double near = surface(figure, arc, slew, first), far = surface(figure, arc, slew, last);
                rows.push_back({corner.name, figure, arc.to, arc.from, slew, past, far + (far - near) * (past - last) / (last - first)});
            }
    for (const auto &output : cell.outputs())
        rows.push_back({corner.name, "max_capacitance", output, "", 1.5, past, past});
    for (const auto &input : cell.inputs()) {
        rows.push_back({corner.name, "rise_capacitance", input, "", 0.1, 0.005, 0.0011});
        rows.push_back({corner.name, "fall_capacitance", input, "", 0.1, 0.005, 0.0012});
    }
    return rows;
}

}  // namespace

TEST_F(StaleModel, CompareDirectAtRequestedCorner)
{
    const std::string missing = "sky130_fd_sc_hd__lpflow_isobufsrc_4";
    prepare(inverter, 0);
    prepare(missing, 2);
    const std::string cells = std::string(cell_name) + " " + inverter;
    const std::string requested = "tt_085C_1v65";

    // no direct session: the error of liberty --direct
    std::string compared, written;
    EXPECT_NE(amtis("compare-direct " + requested + " " + cells, &compared), 0);
    EXPECT_NE(amtis("liberty --direct " + requested + " " + cells, &written), 0);
    EXPECT_EQ(compared, written);
    EXPECT_NE(compared.find("amtis: Results: missing "), std::string::npos) << compared;
    EXPECT_NE(compared.find("run amtis characterise " + std::string(cell_name) + " --corners " + requested + "\n"), std::string::npos)
        << compared;

    // a session whose entries are the surfaces' own, but for one planted in the inverter; nothing marked
    // direct, so no corner session is started
    const Project project = load_project(root_ + "/project");
    const Corner corner = requested_corner(project, requested);
    const auto points = direct_session(project, {requested});
    for (const std::string &name : {std::string(cell_name), inverter, missing}) {
        const Cell &cell = project.cell(name);
        const ProcessModel fitted = read_model(model_path(project, cell)).process("tt");
        ASSERT_EQ(fitted.direct_count(), 0) << name;
        for (const auto &entry : fitted.qcrit)
            ASSERT_FALSE(entry.surface.direct) << name;
        const RunFolder folder = characterise_folder(project, cell, points, kit_thresholds(project, points), Settings(),
                                                     project.path("build/runs"));
        make_dirs(folder.path);
        write_results(folder.path + "/results.csv", surface_session(cell, fitted, corner, name == inverter));
    }

    // no model: the error of liberty
    const std::string model = model_path(project, project.cell(inverter));
    ASSERT_EQ(std::rename(model.c_str(), (model + ".aside").c_str()), 0);
    EXPECT_NE(amtis("compare-direct " + requested + " " + cells, &compared), 0);
    EXPECT_NE(amtis("liberty " + requested + " --out build/requested " + cells, &written), 0);
    EXPECT_EQ(compared, written);
    EXPECT_NE(compared.find("amtis: Model: no model " + model), std::string::npos) << compared;
    ASSERT_EQ(std::rename((model + ".aside").c_str(), model.c_str()), 0);

    ASSERT_EQ(amtis("compare-direct " + requested + " " + cells, &compared), 0) << compared;
    EXPECT_NE(compared.find("| " + std::string(cell_name) + " | 0.000 | "), std::string::npos) << compared;
    EXPECT_NE(compared.find("| 48, 16 outside the surface index |"), std::string::npos) << compared;
    EXPECT_NE(compared.find("| " + inverter + " | 0.800 | cell_rise A to Y at 1.5 ns and 0.15 pF | "), std::string::npos) << compared;
    EXPECT_NE(compared.find("| 24, 8 outside the surface index |"), std::string::npos) << compared;
    EXPECT_NE(compared.find("Worst at " + requested + ": 0.800 of 5% or 2 ps, " + inverter + " cell_rise A to Y"), std::string::npos)
        << compared;
    EXPECT_NE(compared.find("; 72 entries compared, 24 of them outside the surface index"), std::string::npos) << compared;
    EXPECT_FALSE(exists(root_ + "/project/build/lib/" + requested)) << compared;

    // the corner is written from the same tables
    ASSERT_EQ(amtis("liberty " + requested + " --out build/requested " + cells, &written), 0) << written;
    EXPECT_NE(read_text(root_ + "/project/build/requested/" + requested + "/amtis_lpflow__" + requested + ".lib").find(
                  "cell (\"" + inverter + "\")"),
              std::string::npos);

    // a corner without the inverter, or without a cell that missed, has no surface tables to compare
    EXPECT_NE(amtis("compare-direct " + requested + " " + cell_name, &compared), 0);
    EXPECT_NE(compared.find("amtis: Compare: " + requested + " is not written, because the cells given hold no inverter"),
              std::string::npos)
        << compared;
    EXPECT_NE(amtis("compare-direct " + requested + " " + cells + " " + missing, &compared), 0);
    EXPECT_NE(compared.find("amtis: Compare: " + requested + " leaves cells out of its library, so they have no surface tables: " +
                            missing + " misses at 2.00 of the share ("),
              std::string::npos)
        << compared;
}
