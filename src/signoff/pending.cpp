#include "signoff/pending.h"

#include <fnmatch.h>

#include "common/config.h"
#include "common/model.h"
#include "signoff/test_list.h"

#include <toml++/toml.hpp>

#include <cctype>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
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

// checks that a row may stand under: signoff's of the models kind, then the project's own
const std::set<std::string> known_checks = {
    "lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults",
    "surrogate", "bench", "fault", "latch", "qcrit", "miss",
};

const std::string project_name = "amtis";

bool ends_with(const std::string &text, const std::string &end)
{
    return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

// configurations under signoff/ by their file's name; a locked limits file is none
std::set<std::string> configurations(const std::string &root)
{
    std::set<std::string> names;
    std::error_code missing;
    for (const auto &entry : std::filesystem::directory_iterator(std::filesystem::path(root) / "signoff", missing)) {
        const std::string file = entry.path().filename().string();
        if (entry.is_regular_file() && ends_with(file, ".toml") && !ends_with(file, ".limits.toml"))
            names.insert(entry.path().stem().string());
    }
    return names;
}

// targets of the Makefile's rules; an assignment with := or ::= is no rule, nor a pattern or variable target
std::set<std::string> make_targets(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Pending", "missing Makefile " + path + " to find the targets that 'tool:' rows name");
    std::set<std::string> targets;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '\t' || line[0] == '#')
            continue;
        const size_t colon = line.find(':');
        if (colon == std::string::npos || line.compare(colon, 2, ":=") == 0 || line.compare(colon, 3, "::=") == 0)
            continue;
        const std::string head = line.substr(0, colon);
        if (head.find('=') != std::string::npos)
            continue;
        std::istringstream words(head);
        std::string word;
        while (words >> word)
            if (word.find_first_of("%$") == std::string::npos)
                targets.insert(word);
    }
    return targets;
}

std::string key_problem(const std::vector<std::string> &parts, const std::string &key, const std::set<std::string> &names)
{
    if (parts.size() < 2 || parts[0].empty() || parts[1].empty() || key.back() == ':')
        return "a key is NAME:CHECK or NAME:CHECK:ITEM";
    if (parts[0] != "*" && parts[0] != project_name && !names.count(parts[0]))
        return parts[0] + " is no configuration under signoff/, nor * or " + project_name;
    if (!known_checks.count(parts[1])) {
        std::string list;
        for (const auto &check : known_checks)
            list += (list.empty() ? "" : ", ") + check;
        return "no check " + parts[1] + " in signoff or the project (" + list + ")";
    }
    return "";
}

// the item of NAME:CHECK:ITEM, colons and all
std::string item_of(const std::string &key)
{
    const size_t first = key.find(':');
    const size_t second = key.find(':', first + 1);
    return second == std::string::npos ? "" : key.substr(second + 1);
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

const PendingRow *present_row(const std::vector<PendingRow> &pending, const std::string &config, const std::string &item)
{
    std::vector<std::string> keys{"*:liberty:" + item + "/present"};
    if (!config.empty())
        keys.push_back(config + ":liberty:" + item + "/present");
    for (const auto &row : pending)
        for (const auto &key : keys)
            if (fnmatch(row.key.c_str(), key.c_str(), 0) == 0)
                return &row;
    return nullptr;
}

const PendingRow *left_out_row(const std::vector<PendingRow> &pending, const std::string &config, const std::string &cell,
                               const std::string &corner)
{
    return present_row(pending, config, cell + "/" + corner);
}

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
    const TestList tests = list_tests(root + "/build/cmake");
    const std::set<std::string> names = configurations(root);
    std::optional<std::set<std::string>> targets;
    const std::regex test_word(R"([A-Za-z_][\w/]*(\.[\w/]+)+)"), make_word(R"(\bmake\s+([\w./-]*[\w/-]))");

    std::vector<std::string> problems;
    std::set<std::string> listed_misses;
    for (const auto &row : rows) {
        const std::string where = "line " + std::to_string(row.line) + " " + row.key;
        const auto parts = split_key(row.key);
        const std::string key_fault = key_problem(parts, row.key, names);
        if (!key_fault.empty()) {
            problems.push_back(where + ": " + key_fault);
            continue;
        }

        // a 'tool:' row names the own check that stands in
        const bool tool = row.reason.rfind("tool:", 0) == 0;
        if (tool) {
            bool stand_in = false;
            for (std::sregex_iterator match(row.reason.begin(), row.reason.end(), test_word), end; match != end; ++match)
                stand_in = stand_in || (tests.tests.count(match->str()) && !tests.expected_failures.count(match->str()));
            for (std::sregex_iterator match(row.reason.begin(), row.reason.end(), make_word), end; match != end; ++match) {
                const std::string target = (*match)[1].str();
                if (target.rfind("check", 0) != 0)
                    continue;
                if (!targets)
                    targets = make_targets(root + "/Makefile");
                stand_in = stand_in || targets->count(target) > 0;
            }
            if (!stand_in)
                problems.push_back(where + ": a 'tool:' row must name the own check that stands in, a test that ctest "
                                           "lists in build/cmake or make checkTARGET of the Makefile");
        }

        if (accuracy_key(row.key)) {
            if (!tool)
                problems.push_back(where + ": an accuracy check never waits on the pending list; leave the part out of the "
                                           "library and list it as NAME:liberty:CELL/CORNER/present");
            continue;
        }

        // an expected failure of ctest stands as NAME:miss:TEST with its measured score
        if (parts[1] == "miss") {
            const std::string test = item_of(row.key);
            listed_misses.insert(test);
            if (test.empty())
                problems.push_back(where + ": a miss row names its test, NAME:miss:TEST");
            else if (!tests.tests.count(test))
                problems.push_back(where + ": ctest lists no test " + test);
            else if (!tests.expected_failures.count(test))
                problems.push_back(where + ": " + test + " is not run as an expected failure (WILL_FAIL), so the row must go");
            else if (!carries_figure(row.reason))
                problems.push_back(where + ": a miss row carries the test's measured figure");
            continue;
        }

        const bool present = parts.size() >= 3 && parts[1] == "liberty" && ends_with(row.key, "/present");
        if (present && tells_of_miss(row.reason) && !carries_figure(row.reason))
            problems.push_back(where + ": a cell left out for a miss carries its measured error");
    }

    for (const auto &test : tests.expected_failures)
        if (!listed_misses.count(test))
            problems.push_back(test + ": ctest runs it as an expected failure, but no row " + project_name + ":miss:" + test +
                               " lists it");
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
        if (line.find('\r') != std::string::npos)
            throw Error("Pending", path + ": line " + std::to_string(number) +
                                       " holds a carriage return; the list takes Unix line ends");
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
