#include "common/model.h"
#include "spice/code_digest.h"
#include "spice/runfolder.h"

#include "scratch.h"
#include "project_paths.h"

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <string>

using namespace amtis;

namespace {

struct Outcome {
    int status = 0;
    std::string text;
};

Outcome digest_of(const std::string &root)
{
    const std::string command = "'" + cmake_command() + "' -DROOT='" + root + "' -P '" + source_folder() +
                                "/cmake/code_digest.cmake' 2>&1";
    Outcome outcome;
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        return {-1, "popen failed"};
    std::array<char, 256> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        outcome.text += buffer.data();
    outcome.status = pclose(pipe);
    while (!outcome.text.empty() && outcome.text.back() == '\n')
        outcome.text.pop_back();
    return outcome;
}

void append(const std::string &path, const std::string &text)
{
    std::ofstream out(path, std::ios::app);
    out << text;
}

std::string key(const std::string &digest)
{
    return run_folder("runs", "cell", "deck", "ngspice-45", "stamps", digest).hash;
}

class CodeDigest : public ::testing::Test {
protected:
    void SetUp() override
    {
        root = scratch_folder("digest");
        namespace fs = std::filesystem;
        for (const auto *folder : {"decks", "src", "cmake"})
            fs::copy(fs::path(source_folder()) / folder, fs::path(root) / folder, fs::copy_options::recursive);
        const Outcome first = digest_of(root);
        ASSERT_EQ(first.status, 0) << first.text;
        base = first.text;
        ASSERT_EQ(base.size(), 64u) << base;
    }

    void TearDown() override { std::filesystem::remove_all(root); }

    std::string changed_after(const std::string &file, const std::string &text)
    {
        append(root + "/" + file, text);
        const Outcome after = digest_of(root);
        EXPECT_EQ(after.status, 0) << after.text;
        return after.text;
    }

    std::string root;
    std::string base;
};

}  // namespace

TEST_F(CodeDigest, BuiltDigestIsOfTheSources)
{
    const Outcome sources = digest_of(source_folder());

    ASSERT_EQ(sources.status, 0) << sources.text;
    EXPECT_EQ(sources.text, code_digest()) << "the build is older than its sources";
    EXPECT_EQ(base, code_digest());
}

TEST_F(CodeDigest, DeckTemplateChangesKey)
{
    const std::string after = changed_after("decks/bench.cir", "* one more line\n");

    EXPECT_NE(after, base);
    EXPECT_NE(key(after), key(base));
}

TEST_F(CodeDigest, MeasurementSourceChangesKey)
{
    const std::string after = changed_after("src/measure/search.cpp", "\n");

    EXPECT_NE(after, base);
    EXPECT_NE(key(after), key(base));
}

TEST_F(CodeDigest, UnrelatedCommentKeepsKey)
{
    EXPECT_EQ(changed_after("src/liberty/writer.cpp", "// a comment\n"), base);
    EXPECT_EQ(changed_after("src/main.cpp", "// a comment\n"), base);
    EXPECT_EQ(key(base), key(code_digest()));
}

TEST_F(CodeDigest, MissingTemplateFails)
{
    std::filesystem::remove(root + "/decks/bench.cir");

    EXPECT_NE(digest_of(root).status, 0);
}

TEST_F(CodeDigest, MissingRootFails)
{
    EXPECT_NE(digest_of(root + "/absent").status, 0);
}
