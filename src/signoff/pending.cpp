#include "signoff/pending.h"

#include "common/config.h"
#include "common/model.h"

#include <toml++/toml.hpp>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace amtis {

namespace {

toml::table parse(const std::string &path)
{
    std::ifstream probe(path);
    if (!probe)
        throw Error("Pending", "missing configuration " + path);
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        throw Error("Pending", path + ": " + std::string(error.description()));
    }
}

std::string join(const std::string &root, const std::string &path)
{
    return !path.empty() && path[0] == '/' ? path : root + "/" + path;
}

std::vector<std::string> split_key(const std::string &key)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(key);
    while (std::getline(in, part, ':'))
        parts.push_back(part);
    return parts;
}

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// GoogleTest cases as Suite.Case and Makefile targets as "make TARGET"
std::set<std::string> read_own_checks(const std::string &root)
{
    std::set<std::string> checks;
    const std::regex test(R"(\bTEST(?:_F|_P)?\s*\(\s*(\w+)\s*,\s*(\w+)\s*\))");
    const std::filesystem::path unit = std::filesystem::path(root) / "tests" / "unit";
    std::error_code missing;
    for (const auto &entry : std::filesystem::directory_iterator(unit, missing)) {
        if (entry.path().extension() != ".cpp")
            continue;
        std::ifstream in(entry.path());
        std::ostringstream text;
        text << in.rdbuf();
        const std::string source = text.str();
        for (std::sregex_iterator match(source.begin(), source.end(), test), end; match != end; ++match)
            checks.insert((*match)[1].str() + "." + (*match)[2].str());
    }

    const std::regex rule(R"(^([A-Za-z][\w.-]*)\s*:([^=]|$))");
    std::ifstream makefile(root + "/Makefile");
    std::string line;
    while (std::getline(makefile, line)) {
        std::smatch match;
        if (std::regex_search(line, match, rule))
            checks.insert("make " + match[1].str());
    }
    return checks;
}

bool names_own_check(const std::string &reason, const std::set<std::string> &checks)
{
    const std::regex word(R"((make\s+[\w.-]+|\w+\.\w+))");
    for (std::sregex_iterator match(reason.begin(), reason.end(), word), end; match != end; ++match) {
        std::string name = (*match)[1].str();
        if (name.rfind("make", 0) == 0)
            name = "make " + name.substr(name.find_first_not_of(" \t", 4));
        if (checks.count(name))
            return true;
    }
    return false;
}

bool tells_of_miss(const std::string &reason)
{
    return std::regex_search(lower(reason), std::regex(R"(\bmiss(es|ed)?\b|\bleft out\b)"));
}

bool carries_figure(const std::string &reason)
{
    return std::regex_search(reason, std::regex(R"(\d(\.\d+)?\s*(%|ps|ns|fC|fF|pF|times\b))"));
}

}  // namespace

bool accuracy_key(const std::string &key)
{
    const auto parts = split_key(key);
    if (parts.size() < 2)
        return false;
    const std::string &check = parts[1];
    if (check == "spec")
        return parts.size() >= 3;
    return check == "reference" || check == "arcs";
}

std::vector<std::string> check_rows(const std::string &root, const std::vector<PendingRow> &rows)
{
    std::vector<std::string> problems;
    std::set<std::string> checks;
    bool checks_read = false;
    for (const auto &row : rows) {
        const std::string where = "line " + std::to_string(row.line) + " " + row.key;
        if (accuracy_key(row.key)) {
            if (row.reason.rfind("tool:", 0) != 0) {
                problems.push_back(where + ": an accuracy check never waits on the pending list; leave the part out of the "
                                           "library and list it as NAME:liberty:CELL/CORNER/present");
                continue;
            }
            if (!checks_read) {
                checks = read_own_checks(root);
                checks_read = true;
            }
            if (!names_own_check(row.reason, checks))
                problems.push_back(where + ": a 'tool:' row must name the own check that stands in (a test Suite.Case "
                                           "of tests/unit or make TARGET)");
            continue;
        }
        const auto parts = split_key(row.key);
        const bool present = parts.size() >= 3 && parts[1] == "liberty" && row.key.size() > 8 &&
                             row.key.compare(row.key.size() - 8, 8, "/present") == 0;
        if (present && tells_of_miss(row.reason) && !carries_figure(row.reason))
            problems.push_back(where + ": a cell left out for a miss carries its measured error");
    }
    return problems;
}

std::vector<PendingRow> read_pending(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Pending", "missing pending list " + path);
    std::vector<PendingRow> rows;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const size_t start = line.find_first_not_of(" \t");
        if (start == std::string::npos || line[start] == '#')
            continue;
        std::istringstream words(line);
        PendingRow row;
        row.line = number;
        words >> row.key;
        std::getline(words, row.reason);
        const size_t text = row.reason.find_first_not_of(" \t");
        row.reason = text == std::string::npos ? "" : row.reason.substr(text);
        if (row.reason.empty())
            throw Error("Pending", path + ":" + std::to_string(number) + ": row " + row.key + " has no reason");
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> check_pending(const std::string &root, const std::string &config, const std::string &pending)
{
    const toml::table table = parse(join(root, config));
    std::vector<std::string> includes;
    if (auto single = table["include"].value<std::string>())
        includes.push_back(*single);
    else if (const toml::array *list = table["include"].as_array())
        for (const auto &item : *list)
            includes.push_back(item.value_or(std::string()));
    if (includes.empty())
        throw Error("Pending", config + " includes no locked limits");

    std::vector<std::string> locked;
    for (const auto &include : includes)
        for (const auto &corner : read_corners(join(root, include)))
            locked.push_back(corner.name);

    std::set<std::string> with_lib;
    if (const toml::array *corners = table["corner"].as_array())
        for (const auto &item : *corners) {
            const toml::node_view<const toml::node> node(item);
            const std::string name = node["name"].value_or(std::string());
            const bool has_lib = node["lib"].is_array() ? !node["lib"].as_array()->empty() : node["lib"].is_string();
            if (has_lib)
                with_lib.insert(name);
        }

    // a corner left out stands as NAME:liberty:CORNER/present, NAME the configuration's or *
    const std::string name = table["name"].value_or(std::filesystem::path(config).stem().string());
    const auto pending_rows = read_pending(join(root, pending));
    std::map<std::string, int> rows;
    for (const auto &row : pending_rows) {
        const auto parts = split_key(row.key);
        const std::string suffix = "/present";
        if (parts.size() != 3 || parts[1] != "liberty" || (parts[0] != name && parts[0] != "*"))
            continue;
        const std::string &item = parts[2];
        if (item.size() > suffix.size() && item.compare(item.size() - suffix.size(), suffix.size(), suffix) == 0 &&
            item.find('/') == item.size() - suffix.size())
            rows[item.substr(0, item.size() - suffix.size())] = row.line;
    }

    std::vector<std::string> problems;
    // a miss of the surrogate leaves the part out; no wider error figure is ever set (finding S1)
    if (table["models"]["wider"])
        problems.push_back(config + " sets a [models] wider figure; a cell or corner that misses is left out and listed instead");
    const std::set<std::string> locked_set(locked.begin(), locked.end());
    for (const auto &corner : locked) {
        const bool lib = with_lib.count(corner) > 0, row = rows.count(corner) > 0;
        if (!lib && !row)
            problems.push_back(corner + ": locked corner with no lib in " + config + " and no row " + name + ":liberty:" +
                               corner + "/present");
        else if (lib && row)
            problems.push_back(corner + ": has a lib in " + config + ", so its row (line " + std::to_string(rows[corner]) +
                               ") must go");
    }
    for (const auto &corner : with_lib)
        if (!locked_set.count(corner))
            problems.push_back(corner + ": lib for a corner that the locked limits do not hold");
    for (const auto &[corner, line] : rows)
        if (!locked_set.count(corner))
            problems.push_back(corner + ": corner row (line " + std::to_string(line) + ") names no locked corner");
    for (const auto &problem : check_rows(root, pending_rows))
        problems.push_back(problem);
    return problems;
}

}  // namespace amtis
