#pragma once

#include <set>
#include <string>

namespace amtis {

// the tests that ctest runs from a build folder, and which of them are expected to fail (WILL_FAIL)
struct TestList {
    std::set<std::string> tests;
    std::set<std::string> expected_failures;
};

// ctest --show-only=json-v1 in the build folder; a missing folder, a ctest that fails or prints
// no test list, and an empty list are errors
TestList list_tests(const std::string &build);

}  // namespace amtis
