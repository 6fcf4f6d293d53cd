#include "command_outcome.h"
#include "project_paths.h"
#include "scratch.h"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

namespace fs = std::filesystem;

namespace {

std::string read_text(const fs::path &path)
{
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

void write_text(const fs::path &path, const std::string &text)
{
    fs::create_directories(path.parent_path());
    std::ofstream stream(path, std::ios::binary);
    stream << text;
}

// a build folder made at OLD/build/cmake, copied with its checkout to NEW
class RelocateBuild : public ::testing::Test {
protected:
    void SetUp() override
    {
        scratch_ = scratch_folder("relocate");
        old_root_ = scratch_ + "/old";
        new_root_ = scratch_ + "/new";
        build_ = fs::path(new_root_) / "build/cmake";
        write_cache(old_root_, old_root_ + "/build/cmake");
        write_text(build_ / "CMakeFiles/amtis.dir/flags.make", "CXX_INCLUDES = -I" + old_root_ + "/src\n");
        write_text(build_ / "project_paths.cpp", "std::string source_folder() { return \"" + old_root_ + "\"; }\n");
        write_text(build_ / "CMakeFiles/amtis.dir/main.cpp.o", std::string("\x7f" "ELF\0", 5) + old_root_ + "/src/main.cpp");
        write_text(build_ / "CMakeFiles/other.txt", "a neighbour " + old_root_ + "x/src stays\n");
        for (const char *name : {"CMakeFiles/amtis.dir/flags.make", "project_paths.cpp", "CMakeFiles/amtis.dir/main.cpp.o"})
            fs::last_write_time(build_ / name, stamp_);
    }

    void TearDown() override { fs::remove_all(scratch_); }

    void write_cache(const std::string &home, const std::string &cache)
    {
        write_text(build_ / "CMakeCache.txt", "CMAKE_CACHEFILE_DIR:INTERNAL=" + cache + "\nCMAKE_HOME_DIRECTORY:INTERNAL=" + home + "\n");
    }

    Outcome relocate(const std::string &build = "build/cmake")
    {
        return run_command("cd '" + new_root_ + "' && '" + source_folder() + "/scripts/relocate_build' " + build);
    }

    std::string scratch_, old_root_, new_root_;
    fs::path build_;
    const fs::file_time_type stamp_ = fs::file_time_type::clock::now() - std::chrono::hours(1);
};

}  // namespace

TEST_F(RelocateBuild, RewritesTextFilesAndKeepsTheirTimes)
{
    const Outcome outcome = relocate();
    ASSERT_EQ(outcome.status, 0) << outcome.text;

    EXPECT_EQ(read_text(build_ / "CMakeCache.txt"),
              "CMAKE_CACHEFILE_DIR:INTERNAL=" + new_root_ + "/build/cmake\nCMAKE_HOME_DIRECTORY:INTERNAL=" + new_root_ + "\n");
    EXPECT_EQ(read_text(build_ / "CMakeFiles/amtis.dir/flags.make"), "CXX_INCLUDES = -I" + new_root_ + "/src\n");
    EXPECT_EQ(fs::last_write_time(build_ / "CMakeFiles/amtis.dir/flags.make"), stamp_);
    EXPECT_EQ(read_text(build_ / "CMakeFiles/other.txt"), "a neighbour " + old_root_ + "x/src stays\n");
}

TEST_F(RelocateBuild, RewrittenSourceIsCompiledAgain)
{
    ASSERT_EQ(relocate().status, 0);
    EXPECT_EQ(read_text(build_ / "project_paths.cpp"), "std::string source_folder() { return \"" + new_root_ + "\"; }\n");
    EXPECT_GT(fs::last_write_time(build_ / "project_paths.cpp"), stamp_);
}

TEST_F(RelocateBuild, ObjectsAreLeftAlone)
{
    ASSERT_EQ(relocate().status, 0);
    EXPECT_EQ(read_text(build_ / "CMakeFiles/amtis.dir/main.cpp.o"), std::string("\x7f" "ELF\0", 5) + old_root_ + "/src/main.cpp");
    EXPECT_EQ(fs::last_write_time(build_ / "CMakeFiles/amtis.dir/main.cpp.o"), stamp_);
}

TEST_F(RelocateBuild, BuildOfThisCheckoutIsLeftAlone)
{
    write_cache(new_root_, new_root_ + "/build/cmake");
    const Outcome outcome = relocate();
    ASSERT_EQ(outcome.status, 0) << outcome.text;
    EXPECT_EQ(outcome.text, "");
    EXPECT_EQ(read_text(build_ / "CMakeFiles/amtis.dir/flags.make"), "CXX_INCLUDES = -I" + old_root_ + "/src\n");
}

TEST_F(RelocateBuild, MissingBuildIsLeftToCMake)
{
    const Outcome outcome = relocate("build/other");
    EXPECT_EQ(outcome.status, 0) << outcome.text;
}

TEST_F(RelocateBuild, BuildMovedAwayFromItsCheckoutFails)
{
    write_cache(old_root_, old_root_ + "/elsewhere");
    const Outcome outcome = relocate();
    EXPECT_EQ(outcome.status, 1);
    EXPECT_NE(outcome.text.find("not for the copy of its checkout"), std::string::npos) << outcome.text;
}

TEST_F(RelocateBuild, GarbledCacheFails)
{
    write_text(build_ / "CMakeCache.txt", "CMAKE_CACHEFILE_DIR:INTERNAL=" + old_root_ + "/build/cmake\n");
    EXPECT_EQ(relocate().status, 1);
    write_text(build_ / "CMakeCache.txt", "CMAKE_CACHEFILE_DIR:INTERNAL=build/cmake\nCMAKE_HOME_DIRECTORY:INTERNAL=old\n");
    EXPECT_EQ(relocate().status, 1);
    write_text(build_ / "CMakeCache.txt", "CMAKE_HOME_DIRECTORY:INTERNAL=" + old_root_ + "\nCMAKE_HOME_DIRECTORY:INTERNAL=" +
                                              old_root_ + "\nCMAKE_CACHEFILE_DIR:INTERNAL=" + old_root_ + "/build/cmake\n");
    EXPECT_EQ(relocate().status, 1);
}

TEST_F(RelocateBuild, WrongArgumentsFail)
{
    EXPECT_EQ(run_command("'" + source_folder() + "/scripts/relocate_build'").status, 2);
    EXPECT_EQ(run_command("'" + source_folder() + "/scripts/relocate_build' a b").status, 2);
}
