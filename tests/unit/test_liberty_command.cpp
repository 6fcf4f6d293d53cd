#include "common/config.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"

#include "scratch.h"

#include <gtest/gtest.h>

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
                        "cp -r " AMTIS_SOURCE_DIR "/cells " AMTIS_SOURCE_DIR "/decks " + root_ + "/project/ && "
                        "cp " AMTIS_SOURCE_DIR "/signoff/lpflow.limits.toml " + root_ + "/project/signoff/ && "
                        "ln -s " + kit + "/libs.tech/combined " + pdk_ + "/sky130A/libs.tech/combined && "
                        "ln -s " + kit + "/libs.ref/sky130_fd_sc_hd/spice " + lib + "/spice && "
                        "ln -s " + kit + "/libs.ref/sky130_fd_sc_hd/lef " + lib + "/lef && "
                        "for f in " + kit + "/libs.ref/sky130_fd_sc_hd/lib/*tt_025C_1v80.lib; do ln -s $f " + lib + "/lib/; done"),
                  0);
        // the other processes' headers are not read for a tt corner
        write_text(lib + "/lib/sky130_fd_sc_hd__ss_100C_1v60.lib", "");
        write_text(lib + "/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib", "");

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

    int liberty(std::string *message = nullptr)
    {
        const std::string log = root_ + "/liberty.log";
        const int status = shell("PDK_ROOT=" + pdk_ + " " AMTIS_BINARY " --root " + root_ + "/project liberty --direct tt_025C_1v80 " +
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
