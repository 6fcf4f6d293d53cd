#include "spice/runfolder.h"

#include "common/model.h"
#include "common/sha256.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <sys/stat.h>

namespace amtis {

namespace {

const char *const header = "point,figure,pin,related_pin,slew_ns,load_pf,value";

double number(const std::string &text, const std::string &where)
{
    char *end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
        throw Error("Results", where + ": '" + text + "' is not a number");
    return value;
}

void remove_tree(const std::string &path)
{
    std::error_code error;
    std::filesystem::remove_all(path, error);
    if (error)
        throw Error("RunFolder", "cannot remove " + path + ": " + error.message());
}

std::string format_row(const ResultRow &row)
{
    char line[512];
    std::snprintf(line, sizeof line, "%s,%s,%s,%s,%.7f,%.7f,%.9e\n", row.point.c_str(), row.figure.c_str(), row.pin.c_str(),
                  row.related_pin.c_str(), row.slew, row.load, row.value);
    return line;
}

// the first six fields as printed, so a slew or a load is compared by its text and not by a tolerance
std::string row_key(const std::string &line) { return line.substr(0, line.rfind(',')); }

std::string key_text(const std::vector<std::string> &fields)
{
    return "point " + fields[0] + ", figure " + fields[1] + ", pin " + (fields[2].empty() ? "(none)" : fields[2]) +
           ", related pin " + (fields[3].empty() ? "(none)" : fields[3]) + ", slew " + fields[4] + ", load " + fields[5];
}

std::string folder_of(const std::string &path)
{
    const size_t slash = path.find_last_of('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

}  // namespace

std::string format_rows(const std::vector<ResultRow> &rows)
{
    std::string text = std::string(header) + "\n";
    for (const auto &row : rows)
        text += format_row(row);
    text += "end," + std::to_string(rows.size()) + ",,,,,\n";
    return text;
}

std::vector<ResultRow> read_results(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Results", "missing " + path);
    std::string line;
    if (!std::getline(in, line) || line != header)
        throw Error("Results", path + ": no header line");
    std::vector<ResultRow> rows;
    std::map<std::string, long> first_line;
    long line_number = 1;
    bool closed = false;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number);
        if (closed)
            throw Error("Results", where + ": line after the closing row");
        const auto fields = split_csv(line);
        if (fields.size() != 7)
            throw Error("Results", where + ": " + std::to_string(fields.size()) + " fields, not 7");
        if (fields[0] == "end") {
            const double count = number(fields[1], where);
            if (count != static_cast<double>(rows.size()))
                throw Error("Results", where + ": closing row counts " + fields[1] + " rows, the file holds " + std::to_string(rows.size()));
            closed = true;
            continue;
        }
        ResultRow row;
        row.point = fields[0];
        row.figure = fields[1];
        row.pin = fields[2];
        row.related_pin = fields[3];
        row.slew = number(fields[4], where);
        row.load = number(fields[5], where);
        row.value = number(fields[6], where);
        if (row.point.empty() || row.figure.empty())
            throw Error("Results", where + ": empty point or figure");
        const auto [first, added] = first_line.emplace(row_key(line), line_number);
        if (!added)
            throw Error("Results", where + ": a second value for " + key_text(fields) + " (first on line " +
                                       std::to_string(first->second) + ") in " + folder_of(path));
        rows.push_back(row);
    }
    if (!closed)
        throw Error("Results", path + " has no closing row; the session did not finish");
    return rows;
}

void write_results(const std::string &path, const std::vector<ResultRow> &rows)
{
    std::map<std::string, size_t> first_row;
    for (size_t i = 0; i < rows.size(); ++i) {
        const std::string key = row_key(format_row(rows[i]));
        const auto [first, added] = first_row.emplace(key, i + 1);
        if (!added)
            throw Error("Results", "row " + std::to_string(i + 1) + " gives a second value for " + key_text(split_csv(key)) +
                                       " (first in row " + std::to_string(first->second) + ") in " + folder_of(path));
    }
    write_text(path, format_rows(rows));
}

std::string file_stamps(const std::vector<std::string> &files)
{
    std::string text;
    for (const auto &file : files) {
        struct stat info;
        if (stat(file.c_str(), &info) != 0)
            throw Error("Kit", "missing kit file " + file);
        text += file + " " + std::to_string(static_cast<long long>(info.st_size)) + " " +
                std::to_string(static_cast<long long>(info.st_mtime)) + "\n";
    }
    return text;
}

bool RunFolder::complete() const
{
    struct stat info;
    if (stat((path + "/results.csv").c_str(), &info) != 0)
        return false;
    try {
        read_results(path + "/results.csv");
        return true;
    } catch (const Error &) {
        return false;
    }
}

void RunFolder::prepare() const
{
    remove_tree(path);
    remove_tree(path + ".failed");
    make_dirs(path);
}

std::string RunFolder::fail() const
{
    const std::string failed = path + ".failed";
    remove_tree(failed);
    if (std::rename(path.c_str(), failed.c_str()) != 0)
        throw Error("RunFolder", "cannot rename " + path + " to " + failed);
    return failed;
}

RunFolder run_folder(const std::string &runs, const std::string &cell, const std::string &deck,
                     const std::string &ngspice, const std::string &stamps, const std::string &code)
{
    if (code.empty())
        throw Error("RunFolder", "no code digest for the run folder key");
    RunFolder folder;
    folder.hash = sha256_hex(deck + "\n" + ngspice + "\n" + stamps + "code " + code + "\n");
    folder.path = runs + "/" + cell + "/" + folder.hash;
    return folder;
}

void make_dirs(const std::string &path)
{
    std::string partial;
    std::istringstream parts(path);
    std::string part;
    if (!path.empty() && path[0] == '/')
        partial = "/";
    while (std::getline(parts, part, '/')) {
        if (part.empty())
            continue;
        partial += part + "/";
        if (mkdir(partial.c_str(), 0755) != 0 && errno != EEXIST)
            throw Error("RunFolder", "cannot make " + partial + ": " + std::strerror(errno));
    }
}

std::string read_text(const std::string &path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("File", "cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::string &path, const std::string &text)
{
    const std::string temporary = path + ".part";
    {
        std::ofstream out(temporary, std::ios::binary);
        if (!out)
            throw Error("File", "cannot write " + path);
        out << text;
        if (!out)
            throw Error("File", "cannot write " + path);
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0)
        throw Error("File", "cannot move " + temporary + " to " + path);
}

std::vector<std::string> split_csv(const std::string &line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

}  // namespace amtis
