#include "spice/runfolder.h"

#include "common/model.h"
#include "common/sha256.h"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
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
    const std::string command = "rm -rf '" + path + "'";
    if (std::system(command.c_str()) != 0)
        throw Error("RunFolder", "cannot remove " + path);
}

}  // namespace

std::string format_rows(const std::vector<ResultRow> &rows)
{
    std::string text = std::string(header) + "\n";
    char line[512];
    for (const auto &row : rows) {
        std::snprintf(line, sizeof line, "%s,%s,%s,%s,%.7f,%.7f,%.9e\n", row.point.c_str(), row.figure.c_str(),
                      row.pin.c_str(), row.related_pin.c_str(), row.slew, row.load, row.value);
        text += line;
    }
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
        rows.push_back(row);
    }
    if (!closed)
        throw Error("Results", path + " has no closing row; the session did not finish");
    return rows;
}

void write_results(const std::string &path, const std::vector<ResultRow> &rows)
{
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
