#include "screen/paper.h"

#include "common/model.h"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>

namespace amtis {

namespace {

std::vector<std::string> split_tabs(const std::string &line)
{
    std::vector<std::string> fields;
    size_t start = 0;
    for (;;) {
        const size_t tab = line.find('\t', start);
        fields.push_back(line.substr(start, tab == std::string::npos ? std::string::npos : tab - start));
        if (tab == std::string::npos)
            return fields;
        start = tab + 1;
    }
}

double number(const std::string &field, const std::string &where)
{
    const char *begin = field.c_str();
    char *end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (field.empty() || end != begin + field.size() || errno != 0 || !std::isfinite(value))
        throw Error("PaperTable", where + ": '" + field + "' is not a number");
    return value;
}

}  // namespace

PaperRanks read_paper_ranks(const std::string &path)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("PaperTable", "cannot read " + path);

    PaperRanks ranks;
    std::vector<std::string> header;
    bool has_average = false;
    std::string line;
    int line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        const std::string where = path + ":" + std::to_string(line_number);
        const std::vector<std::string> fields = split_tabs(line);

        if (header.empty()) {
            if (fields.size() < 2 || fields[0] != "Cell")
                throw Error("PaperTable", where + ": header must start with Cell and name the factors");
            header = fields;
            ranks.factors.assign(fields.begin() + 1, fields.end());
            continue;
        }

        if (fields.size() != header.size())
            throw Error("PaperTable", where + ": row '" + fields[0] + "' has " + std::to_string(fields.size()) +
                                          " fields, the header has " + std::to_string(header.size()));
        std::vector<double> values;
        for (size_t column = 1; column < fields.size(); ++column)
            values.push_back(number(fields[column], where + " column " + header[column]));

        if (fields[0] == "avg") {
            for (size_t k = 0; k < values.size(); ++k)
                ranks.average[ranks.factors[k]] = values[k];
            has_average = true;
        } else if (fields[0] != "var") {
            ranks.cells.push_back(fields[0]);
        }
    }

    if (header.empty())
        throw Error("PaperTable", path + " has no header row");
    if (!has_average)
        throw Error("PaperTable", path + " has no avg row");
    return ranks;
}

std::string paper_factor(const std::string &factor)
{
    static const std::map<std::string, std::string> factors = {
        {"vdd", "Vdd"}, {"temperature", "T"}, {"load", "C_l"}, {"corner", "V_th"}, {"pulse", "M"}, {"slew", ""},
    };
    const auto found = factors.find(factor);
    if (found == factors.end())
        throw Error("PaperTable", "no paper factor is known for '" + factor + "'");
    return found->second;
}

}  // namespace amtis
