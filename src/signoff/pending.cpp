#include "signoff/pending.h"

#include "common/config.h"
#include "common/model.h"

#include <toml++/toml.hpp>

#include <fstream>
#include <map>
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

}  // namespace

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

    std::map<std::string, int> rows;
    for (const auto &row : read_pending(join(root, pending))) {
        const std::string prefix = "amtis:corner:";
        if (row.key.rfind(prefix, 0) == 0)
            rows[row.key.substr(prefix.size())] = row.line;
    }

    std::vector<std::string> problems;
    const std::set<std::string> locked_set(locked.begin(), locked.end());
    for (const auto &name : locked) {
        const bool lib = with_lib.count(name) > 0, row = rows.count(name) > 0;
        if (!lib && !row)
            problems.push_back(name + ": locked corner with no lib in " + config + " and no amtis:corner:" + name + " row");
        else if (lib && row)
            problems.push_back(name + ": has a lib in " + config + ", so its amtis:corner row (line " +
                               std::to_string(rows[name]) + ") must go");
    }
    for (const auto &name : with_lib)
        if (!locked_set.count(name))
            problems.push_back(name + ": lib for a corner that the locked limits do not hold");
    for (const auto &[name, line] : rows)
        if (!locked_set.count(name))
            problems.push_back(name + ": amtis:corner row (line " + std::to_string(line) + ") names no locked corner");
    return problems;
}

}  // namespace amtis
