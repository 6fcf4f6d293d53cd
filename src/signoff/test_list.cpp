#include "signoff/test_list.h"

#include "common/model.h"

#include <nlohmann/json.hpp>

#include <array>
#include <cctype>
#include <cstdio>
#include <filesystem>

namespace amtis {

namespace {

std::string quoted(const std::string &text)
{
    std::string out = "'";
    for (char c : text)
        out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

bool cmake_true(const nlohmann::json &value)
{
    if (value.is_boolean())
        return value.get<bool>();
    if (value.is_number())
        return value.get<double>() != 0;
    if (!value.is_string())
        return false;
    std::string text = value.get<std::string>();
    for (auto &c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text == "1" || text == "ON" || text == "YES" || text == "TRUE" || text == "Y";
}

}  // namespace

TestList list_tests(const std::string &build)
{
    std::error_code error;
    if (!std::filesystem::is_directory(build, error))
        throw Error("Pending", "no build folder " + build + " to list the tests from; build Amtis first");

    // stderr joins the listing so that a warning spoils the parse and is shown, never skipped
    const std::string command = "cd " + quoted(build) + " && ctest --show-only=json-v1 2>&1";
    FILE *pipe = popen(command.c_str(), "r");
    if (!pipe)
        throw Error("Pending", "cannot start ctest in " + build);
    std::string output;
    std::array<char, 4096> buffer;
    size_t count;
    while ((count = fread(buffer.data(), 1, buffer.size(), pipe)) > 0)
        output.append(buffer.data(), count);
    const int status = pclose(pipe);
    if (status != 0)
        throw Error("Pending", "ctest cannot list the tests in " + build + ": " + output.substr(0, 400));

    nlohmann::json listing;
    try {
        listing = nlohmann::json::parse(output);
    } catch (const nlohmann::json::exception &) {
        throw Error("Pending", "unreadable test list from ctest in " + build + ": " + output.substr(0, 400));
    }
    if (!listing.is_object() || !listing.contains("tests") || !listing["tests"].is_array())
        throw Error("Pending", "the test list from ctest in " + build + " holds no tests array");

    TestList list;
    for (const auto &test : listing["tests"]) {
        if (!test.is_object() || !test.contains("name") || !test["name"].is_string())
            throw Error("Pending", "a test without a name in the list from ctest in " + build);
        const std::string name = test["name"].get<std::string>();
        list.tests.insert(name);
        if (test.contains("properties") && test["properties"].is_array())
            for (const auto &property : test["properties"])
                if (property.value("name", "") == "WILL_FAIL" && property.contains("value") && cmake_true(property["value"]))
                    list.expected_failures.insert(name);
    }
    if (list.tests.empty())
        throw Error("Pending", "ctest lists no tests in " + build);
    return list;
}

}  // namespace amtis
