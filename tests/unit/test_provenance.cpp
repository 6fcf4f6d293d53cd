#include "common/config.h"
#include "surrogate/model.h"
#include "surrogate/provenance.h"

#include "expect_error.h"
#include "project_copy.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <chrono>
#include <functional>
#include <string>

using namespace amtis;

namespace {

Process described()
{
    Process process;
    process.name = "tt";
    process.training_vdd = {1.35, 1.47, 1.65};
    process.training_temp = {-45, 0, 150};
    process.validation = {{"tt_030C_1v62", "tt", 1.62, 30}, {"tt_n20C_1v44", "tt", 1.44, -20}};
    process.vdd_low = 1.40;
    process.vdd_high = 1.95;
    return process;
}

ProcessModel fitted_to(const std::string &description, const std::string &folder, const std::string &digest)
{
    ProcessModel model;
    model.process = "tt";
    model.description_digest = description;
    model.training_folder = folder;
    model.training_digest = digest;
    return model;
}

}  // namespace

// the description a model is fitted to

TEST(Provenance, DescriptionText)
{
    EXPECT_EQ(process_description(described()), "process tt\n"
                                                "training_vdd 1.350000 1.470000 1.650000\n"
                                                "training_temp -45.000000 0.000000 150.000000\n"
                                                "vdd_domain 1.400000 1.950000\n"
                                                "validation 1.440000 -20.000000\n"
                                                "validation 1.620000 30.000000\n");
}

TEST(Provenance, DescriptionTextIgnoresOrderAndSignOfZero)
{
    Process process = described();
    std::reverse(process.training_vdd.begin(), process.training_vdd.end());
    std::reverse(process.training_temp.begin(), process.training_temp.end());
    std::reverse(process.validation.begin(), process.validation.end());
    process.training_temp[1] = -0.0;
    EXPECT_EQ(process_description(process), process_description(described()));
    EXPECT_EQ(description_digest(process), description_digest(described()));
}

TEST(Provenance, DescriptionDigestFollowsEveryItem)
{
    const std::string original = description_digest(described());
    auto changed = [&](const std::function<void(Process &)> &change) {
        Process process = described();
        change(process);
        return description_digest(process) != original;
    };
    EXPECT_TRUE(changed([](Process &p) { p.name = "ss"; }));
    EXPECT_TRUE(changed([](Process &p) { p.training_vdd[1] = 1.48; }));
    EXPECT_TRUE(changed([](Process &p) { p.training_vdd.push_back(1.87); }));
    EXPECT_TRUE(changed([](Process &p) { p.training_temp[1] = 1; }));
    EXPECT_TRUE(changed([](Process &p) { p.vdd_low = 1.41; }));
    EXPECT_TRUE(changed([](Process &p) { p.vdd_high = 1.94; }));
    EXPECT_TRUE(changed([](Process &p) { p.validation[0].vdd = 1.63; }));
    EXPECT_TRUE(changed([](Process &p) { p.validation[1].temp = -21; }));
    EXPECT_TRUE(changed([](Process &p) { p.validation.push_back({"tt_150C_1v70", "tt", 1.70, 150}); }));
    EXPECT_TRUE(changed([](Process &p) { p.validation.pop_back(); }));
    EXPECT_TRUE(changed([](Process &p) { p.regression.push_back({"tt_n40C_1v58", "tt", 1.58, -40}); }));

    // the text carries 1e-6, so half of that is the step it resolves
    EXPECT_FALSE(changed([](Process &p) { p.training_vdd[0] = 1.3500004; }));
    EXPECT_TRUE(changed([](Process &p) { p.training_vdd[0] = 1.3500006; }));
}

TEST(Provenance, TrainingDigestCoversFolderAndResults)
{
    const std::string digest = training_digest("build/runs/c/a", "results");
    EXPECT_EQ(digest, training_digest("build/runs/c/a", "results"));
    EXPECT_NE(digest, training_digest("build/runs/c/b", "results"));
    EXPECT_NE(digest, training_digest("build/runs/c/a", "results2"));
    EXPECT_EQ(digest.size(), 64u);
}

// a model against the current description and training run

TEST(Provenance, CurrentModelHasNoReason)
{
    const TrainingRun current{"build/runs/c/a", "a", "r1"};
    EXPECT_EQ(stale_reason(fitted_to("d1", "build/runs/c/a", "r1"), "d1", current), "");
}

TEST(Provenance, AnotherDescriptionIsStale)
{
    const TrainingRun current{"build/runs/c/a", "a", "r1"};
    const std::string reason = stale_reason(fitted_to("d1", "build/runs/c/a", "r1"), "d2", current);
    EXPECT_NE(reason.find("another description of the process"), std::string::npos) << reason;
}

TEST(Provenance, AnotherTrainingFolderIsStale)
{
    const TrainingRun current{"build/runs/c/b", "b", "r1"};
    const std::string reason = stale_reason(fitted_to("d1", "build/runs/c/a", "r1"), "d1", current);
    EXPECT_NE(reason.find("build/runs/c/a"), std::string::npos) << reason;
    EXPECT_NE(reason.find("build/runs/c/b"), std::string::npos) << reason;
}

TEST(Provenance, IncompleteTrainingRunIsStale)
{
    const TrainingRun current{"build/runs/c/a", "a", ""};
    const std::string reason = stale_reason(fitted_to("d1", "build/runs/c/a", "r1"), "d1", current);
    EXPECT_NE(reason.find("no complete tt training run"), std::string::npos) << reason;
}

TEST(Provenance, ChangedResultsAreStale)
{
    const TrainingRun current{"build/runs/c/a", "a", "r2"};
    const std::string reason = stale_reason(fitted_to("d1", "build/runs/c/a", "r1"), "d1", current);
    EXPECT_NE(reason.find("have changed"), std::string::npos) << reason;
}

TEST(Provenance, ModelWithoutRecordRefused)
{
    CellModel model;
    model.cell = "c";
    model.processes.push_back(fitted_to("d1", "build/runs/c/a", "r1"));
    const nlohmann::json json = model_json(model);
    EXPECT_EQ(model_from_json(json).processes.front().training_digest, "r1");
    for (const char *key : {"training_folder", "training_digest", "description_digest"}) {
        nlohmann::json older = json;
        older["processes"][0].erase(key);
        expect_error([&] { model_from_json(older); }, "Model", "run `amtis fit c`");
        older["processes"][0][key] = "";
        expect_error([&] { model_from_json(older); }, "Model", key);
    }
}

// The description's named grid and inversion entry feed the training session, but its run key is the
// hash of the session's deck, which holds neither: two descriptions whose clkbufkapwr_8 ff grids differ
// only in the last load (1.39 pF and 1.40 pF) give one training folder, so a complete run made on the
// other grid would be read again. A known miss, seen when the named last loads were rounded up after a
// run had started on the old ones; the key takes the grids and the entry in a release that trains again.
TEST(RunKeyMiss, NamedGridIsInTheTrainingKey)
{
    const std::string name = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";
    const Project named = load_project(source_folder());
    const Project moved = load_project(copy_project_with("0.3051367, 0.4588118, 1.39]", "0.3051367, 0.4588118, 1.40]"));
    ASSERT_NE(named.cell(name).start_grids.at("ff").loads.back(), moved.cell(name).start_grids.at("ff").loads.back());
    EXPECT_NE(training_folder(named, named.cell(name)).hash, training_folder(moved, moved.cell(name)).hash);
}

// The run key takes the size and modification time of every file a session includes, the project's own
// converted netlist of lsbuf_lh_isowell_4 among them, so a copy of the project with the same netlist
// text (as signoff makes for a fault) keys another training folder, and the fault's refit finds no run.
// A known miss, seen when drop_vt_term's refit of the full library failed on the level shifter; the
// project's own files are to be keyed by their content in a release that trains again.
TEST(RunKeyMiss, OwnNetlistKeyedByContent)
{
    namespace fs = std::filesystem;
    const std::string name = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4";
    const Project source = load_project(source_folder());
    const std::string root = copy_project_with("[library]", "[library]");
    const std::string netlist = source.cell(name).netlist;
    fs::create_directories(fs::path(root) / fs::path(netlist).parent_path());
    fs::copy_file(source.path(netlist), fs::path(root) / netlist);
    fs::last_write_time(fs::path(root) / netlist, fs::last_write_time(source.path(netlist)) + std::chrono::seconds(60));
    const Project copy = load_project(root);
    ASSERT_EQ(read_text(source.path(netlist)), read_text(copy.path(netlist)));
    EXPECT_EQ(training_folder(source, source.cell(name)).hash, training_folder(copy, copy.cell(name)).hash);
}

