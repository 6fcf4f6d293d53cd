#include "screen/design.h"

#include "common/model.h"

#include <fstream>
#include <iomanip>
#include <locale>
#include <sstream>

namespace amtis {

namespace {

void assign(Levels &levels, const std::string &factor, double value, const std::string &text)
{
    if (factor == "vdd")
        levels.vdd = value;
    else if (factor == "temperature")
        levels.temp = value;
    else if (factor == "slew")
        levels.slew = value;
    else if (factor == "load")
        levels.load = value;
    else if (factor == "corner")
        levels.process = text;
    else if (factor == "pulse")
        levels.pulse = text;
    else
        throw Error("Screening", "factor table has an unknown factor '" + factor + "'");
}

void set_level(Levels &levels, const FactorColumn &factor, int sign)
{
    if (sign > 0)
        assign(levels, factor.name, factor.high, factor.high_text);
    else
        assign(levels, factor.name, factor.low, factor.low_text);
}

std::string fixed(double value, int decimals)
{
    std::ostringstream text;
    text.imbue(std::locale::classic());
    text << std::fixed << std::setprecision(decimals) << value;
    return text.str();
}

size_t field_count(const std::string &line)
{
    size_t fields = 1;
    for (char c : line)
        if (c == ',')
            ++fields;
    return fields;
}

}  // namespace

std::string variant_name(Variant variant) { return variant == Variant::wide ? "wide" : "narrow"; }

std::vector<DesignRow> plackett_burman_12()
{
    std::vector<DesignRow> rows;
    rows.push_back({+1, +1, -1, +1, +1, +1, -1, -1, -1, +1, -1});

    // cyclic shifts to the right
    for (int i = 1; i < 11; ++i) {
        const DesignRow &above = rows.back();
        DesignRow row;
        row[0] = above[10];
        for (int j = 1; j < 11; ++j)
            row[j] = above[j - 1];
        rows.push_back(row);
    }

    DesignRow low;
    low.fill(-1);
    rows.push_back(low);
    return rows;
}

std::vector<DesignRow> folded_design()
{
    std::vector<DesignRow> rows = plackett_burman_12();
    const size_t half = rows.size();
    for (size_t i = 0; i < half; ++i) {
        DesignRow negated = rows[i];
        for (int &value : negated)
            value = -value;
        rows.push_back(negated);
    }
    return rows;
}

const std::vector<FactorColumn> &factor_table(Variant variant)
{
    static const std::vector<FactorColumn> wide = {
        {"vdd", 1, 1.40, 1.95, "", ""},
        {"temperature", 2, -40, 125, "", ""},
        {"slew", 3, 0.020, 1.0, "", ""},
        {"load", 4, 0.002, 0.050, "", ""},
        {"corner", 5, 0, 0, "ss", "ff"},
        {"pulse", 6, 0, 0, "I2", "I1"},
    };
    // plus and minus 10% around 1.80 V, 25 C, 100 ps, 10 fF
    static const std::vector<FactorColumn> narrow = {
        {"vdd", 1, 1.62, 1.98, "", ""},
        {"temperature", 2, 22.5, 27.5, "", ""},
        {"slew", 3, 0.090, 0.110, "", ""},
        {"load", 4, 0.009, 0.011, "", ""},
        {"corner", 5, 0, 0, "ss", "tt"},
        {"pulse", 6, 0, 0, "I2", "I1"},
    };
    return variant == Variant::wide ? wide : narrow;
}

std::vector<Levels> run_list(Variant variant)
{
    std::vector<Levels> runs;
    for (const DesignRow &row : folded_design()) {
        Levels levels;
        for (const FactorColumn &factor : factor_table(variant))
            set_level(levels, factor, row[factor.column - 1]);
        runs.push_back(levels);
    }
    return runs;
}

Levels centre_point(Variant variant)
{
    Levels centre;
    for (const FactorColumn &factor : factor_table(variant))
        if (factor.low_text.empty())
            assign(centre, factor.name, 0.5 * (factor.low + factor.high), "");
    centre.process = "tt";
    centre.pulse = "I1";
    return centre;
}

Levels one_at_a_time(Variant variant, const std::string &factor, int sign)
{
    if (sign != -1 && sign != +1)
        throw Error("Screening", "a one-at-a-time run takes sign -1 or +1, not " + std::to_string(sign));
    for (const FactorColumn &column : factor_table(variant))
        if (column.name == factor) {
            Levels levels = centre_point(variant);
            set_level(levels, column, sign);
            return levels;
        }
    throw Error("Screening", "no factor '" + factor + "' in the " + variant_name(variant) + " design");
}

std::string run_list_csv(const std::vector<std::pair<Variant, std::vector<Levels>>> &lists)
{
    std::string text = "variant,run,vdd_v,temperature_c,slew_ns,load_pf,corner,pulse\n";
    for (const auto &[variant, runs] : lists)
        for (size_t i = 0; i < runs.size(); ++i) {
            const Levels &run = runs[i];
            text += variant_name(variant) + "," + std::to_string(i + 1) + "," + fixed(run.vdd, 3) + "," +
                    fixed(run.temp, 2) + "," + fixed(run.slew, 4) + "," + fixed(run.load, 4) + "," + run.process +
                    "," + run.pulse + "\n";
        }
    return text;
}

std::string read_run_list_case(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw Error("Screening", "cannot read the run list case " + path);

    std::string text, line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        if (field_count(line) != 8)
            throw Error("Screening", path + ":" + std::to_string(number) + ": expected 8 fields, found " +
                                         std::to_string(field_count(line)));
        text += line + "\n";
    }
    return text;
}

}  // namespace amtis
