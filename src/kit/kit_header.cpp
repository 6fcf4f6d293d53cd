#include "kit/kit_header.h"

#include "common/model.h"

#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>

namespace amtis {

namespace {

const char *const error_name = "KitLiberty";

[[noreturn]] void fail(const std::string &path, const std::string &message) {
    throw Error(error_name, path + ": " + message);
}

[[noreturn]] void fail_at(const std::string &path, int line, const std::string &message) {
    fail(path, "line " + std::to_string(line) + ": " + message);
}

std::string trim(const std::string &text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string unquote(const std::string &text) {
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"')
        return text.substr(1, text.size() - 2);
    return text;
}

bool parse_number(const std::string &text, double &value) {
    const std::string bare = trim(unquote(trim(text)));
    if (bare.empty())
        return false;
    const char *begin = bare.data();
    const char *end = begin + bare.size();
    if (*begin == '+')
        ++begin;
    const auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && std::isfinite(value);
}

const std::vector<std::string> unit_names = {
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
};

bool is_unit(const std::string &name) {
    for (const auto &unit : unit_names)
        if (unit == name)
            return true;
    return false;
}

// time unit text such as "1ns", in seconds
bool parse_time_unit(const std::string &text, double &seconds) {
    const std::string bare = unquote(trim(text));
    static const std::vector<std::pair<std::string, double>> suffixes = {
        {"fs", 1e-15}, {"ps", 1e-12}, {"ns", 1e-9}, {"us", 1e-6}, {"ms", 1e-3}, {"s", 1.0},
    };
    for (const auto &[suffix, scale] : suffixes) {
        if (bare.size() <= suffix.size() || bare.compare(bare.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        double count = 0;
        if (!parse_number(bare.substr(0, bare.size() - suffix.size()), count))
            return false;
        seconds = count * scale;
        return true;
    }
    return false;
}

bool parse_capacitance_unit(const std::string &text, double &farads) {
    const auto comma = text.find(',');
    if (comma == std::string::npos)
        return false;
    double count = 0;
    if (!parse_number(text.substr(0, comma), count))
        return false;
    std::string unit = unquote(trim(text.substr(comma + 1)));
    for (auto &c : unit)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (unit == "pf")
        farads = count * 1e-12;
    else if (unit == "ff")
        farads = count * 1e-15;
    else
        return false;
    return true;
}

// statements ending at ;, { or }, comments dropped
class StatementScanner {
public:
    StatementScanner(std::istream &in, const std::string &path) : in_(in), path_(path) {}

    bool next(char &terminator, std::string &text, int &line) {
        text.clear();
        line = 0;
        int c;
        while ((c = in_.get()) != EOF) {
            if (c == '\n') {
                ++line_;
                text += ' ';
                continue;
            }
            if (line == 0 && !std::isspace(c))
                line = line_;

            if (c == '/' && in_.peek() == '*') {
                in_.get();
                skip_comment();
                text += ' ';
                continue;
            }

            if (c == '"') {
                read_string(text);
                continue;
            }

            // a backslash before the line end continues the statement
            if (c == '\\') {
                while (in_.peek() == '\r' || in_.peek() == ' ' || in_.peek() == '\t')
                    in_.get();
                if (in_.peek() == '\n') {
                    in_.get();
                    ++line_;
                    text += ' ';
                    continue;
                }
                fail_at(path_, line_, "stray '\\' outside a string");
            }

            if (c == ';' || c == '{' || c == '}') {
                terminator = static_cast<char>(c);
                if (line == 0)
                    line = line_;
                text = trim(text);
                return true;
            }
            text += static_cast<char>(c);
        }
        if (in_.bad())
            fail(path_, "read error");
        if (!trim(text).empty())
            fail_at(path_, line, "file ends inside a statement");
        return false;
    }

    int line() const { return line_; }

private:
    void skip_comment() {
        const int start = line_;
        int previous = 0;
        int c;
        while ((c = in_.get()) != EOF) {
            if (c == '\n')
                ++line_;
            if (previous == '*' && c == '/')
                return;
            previous = c;
        }
        fail_at(path_, start, "comment is never closed");
    }

    void read_string(std::string &text) {
        const int start = line_;
        text += '"';
        int c;
        while ((c = in_.get()) != EOF) {
            if (c == '\n')
                ++line_;
            text += static_cast<char>(c);
            if (c == '\\') {
                const int escaped = in_.get();
                if (escaped == EOF)
                    break;
                if (escaped == '\n')
                    ++line_;
                text += static_cast<char>(escaped);
                continue;
            }
            if (c == '"')
                return;
        }
        fail_at(path_, start, "string is never closed");
    }

    std::istream &in_;
    const std::string &path_;
    int line_ = 1;
};

std::string group_name(const std::string &head) {
    return trim(head.substr(0, head.find('(')));
}

// name : value, outside any quotes
bool split_simple(const std::string &text, std::string &name, std::string &value) {
    bool quoted = false;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '"')
            quoted = !quoted;
        else if (text[i] == ':' && !quoted) {
            name = trim(text.substr(0, i));
            value = trim(text.substr(i + 1));
            return !name.empty() && name.find_first_of(" \t(") == std::string::npos;
        }
    }
    return false;
}

// name (arguments)
bool split_complex(const std::string &text, std::string &name, std::string &arguments) {
    const auto open = text.find('(');
    const auto close = text.rfind(')');
    if (open == std::string::npos || close == std::string::npos || close < open)
        return false;
    if (!trim(text.substr(close + 1)).empty())
        return false;
    name = trim(text.substr(0, open));
    arguments = trim(text.substr(open + 1, close - open - 1));
    return !name.empty();
}

double header_number(const KitHeader &header, const std::string &name) {
    double value = 0;
    if (!parse_number(header.value(name), value))
        fail(header.path, "attribute " + name + " is not a number: " + header.value(name));
    return value;
}

}  // namespace

const std::vector<std::string> &kit_header_attribute_names() {
    static const std::vector<std::string> names = {
        "time_unit",
        "voltage_unit",
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
        "default_max_transition",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "nom_process",
    };
    return names;
}

const std::string &KitHeader::value(const std::string &name) const {
    for (const auto &[key, text] : attributes)
        if (key == name)
            return text;
    fail(path, "missing attribute " + name);
}

double KitHeader::input_threshold_rise() const { return header_number(*this, "input_threshold_pct_rise") / 100; }
double KitHeader::input_threshold_fall() const { return header_number(*this, "input_threshold_pct_fall") / 100; }
double KitHeader::output_threshold_rise() const { return header_number(*this, "output_threshold_pct_rise") / 100; }
double KitHeader::output_threshold_fall() const { return header_number(*this, "output_threshold_pct_fall") / 100; }
double KitHeader::slew_lower_threshold_rise() const { return header_number(*this, "slew_lower_threshold_pct_rise") / 100; }
double KitHeader::slew_lower_threshold_fall() const { return header_number(*this, "slew_lower_threshold_pct_fall") / 100; }
double KitHeader::slew_upper_threshold_rise() const { return header_number(*this, "slew_upper_threshold_pct_rise") / 100; }
double KitHeader::slew_upper_threshold_fall() const { return header_number(*this, "slew_upper_threshold_pct_fall") / 100; }
double KitHeader::slew_derate() const { return header_number(*this, "slew_derate_from_library"); }
double KitHeader::default_max_transition() const { return header_number(*this, "default_max_transition"); }

double KitHeader::time_unit_seconds() const {
    double seconds = 0;
    if (!parse_time_unit(value("time_unit"), seconds))
        fail(path, "time_unit is not a time: " + value("time_unit"));
    return seconds;
}

double KitHeader::capacitance_unit_farads() const {
    double farads = 0;
    if (!parse_capacitance_unit(capacitive_load_unit, farads))
        fail(path, "capacitive_load_unit is not a capacitance: " + capacitive_load_unit);
    return farads;
}

KitHeader read_kit_header(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        fail(path, "cannot open file");

    std::map<std::string, std::string> library_attributes;
    std::string load_unit;
    bool load_unit_seen = false;
    std::vector<std::pair<std::string, std::string>> conditions;
    bool conditions_seen = false;
    bool in_conditions = false;
    bool cell_seen = false;

    StatementScanner scanner(in, path);
    std::vector<std::string> groups;
    char terminator = 0;
    std::string text;
    int line = 0;
    while (!cell_seen && scanner.next(terminator, text, line)) {
        if (terminator == '{') {
            const std::string name = group_name(text);
            if (groups.empty() && name != "library")
                fail_at(path, line, "expected the library group, found " + text);
            if (name == "cell") {
                if (groups.size() != 1)
                    fail_at(path, line, "unbalanced brace: cell group opens inside " + groups.back());
                cell_seen = true;
                break;
            }
            if (groups.size() == 1 && name == "operating_conditions" && !conditions_seen)
                in_conditions = true;
            groups.push_back(name);
            continue;
        }

        if (terminator == '}') {
            if (!text.empty())
                fail_at(path, line, "statement has no ';' before '}': " + text);
            if (groups.empty())
                fail_at(path, line, "unbalanced brace: '}' outside any group");
            groups.pop_back();
            if (groups.empty())
                fail_at(path, line, "library group closes before any cell group");
            if (in_conditions && groups.size() == 1) {
                in_conditions = false;
                conditions_seen = true;
            }
            continue;
        }

        if (text.empty())
            continue;
        if (groups.empty())
            fail_at(path, line, "statement outside the library group: " + text);

        const bool library_level = groups.size() == 1;
        const bool conditions_level = in_conditions && groups.size() == 2;
        if (!library_level && !conditions_level)
            continue;

        std::string name;
        std::string value;
        if (split_simple(text, name, value)) {
            if (library_level)
                library_attributes[name] = value;
            else if (name != "voltage" && name != "temperature")
                conditions.emplace_back(name, value);
            continue;
        }
        if (split_complex(text, name, value)) {
            if (library_level && name == "capacitive_load_unit") {
                load_unit = value;
                load_unit_seen = true;
            }
            continue;
        }
        fail_at(path, line, "cannot parse statement: " + text);
    }

    if (!cell_seen)
        fail(path, "file ends at line " + std::to_string(scanner.line()) + " before any cell group");

    KitHeader header;
    header.path = path;
    for (const auto &name : kit_header_attribute_names()) {
        const auto found = library_attributes.find(name);
        if (found == library_attributes.end())
            fail(path, "missing attribute " + name);
        double number = 0;
        if (!is_unit(name) && !parse_number(found->second, number))
            fail(path, "attribute " + name + " is not a number: " + found->second);
        header.attributes.emplace_back(name, found->second);
    }
    if (!load_unit_seen)
        fail(path, "missing attribute capacitive_load_unit");
    if (!conditions_seen)
        fail(path, "missing operating_conditions group");
    header.capacitive_load_unit = load_unit;
    header.operating_conditions = conditions;

    // tables are written in ns and pF, so the kit must use the same units
    if (header.time_unit_seconds() != 1e-9)
        fail(path, "time_unit must be 1ns, found " + header.value("time_unit"));
    if (header.capacitance_unit_farads() != 1e-12)
        fail(path, "capacitive_load_unit must be 1 pf, found " + header.capacitive_load_unit);

    return header;
}

}  // namespace amtis
