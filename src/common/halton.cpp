#include "common/halton.h"

#include "common/model.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>

namespace amtis {

namespace {

constexpr int interior_count = 6;
constexpr int index_limit = 10000;

// printf rounds the binary value exactly, so 1.675 (just below in binary) goes to 1.67
long hundredths(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.2f", value);
    return std::lround(std::strtod(text, nullptr) * 100);
}

bool near_column(long vdd, const std::vector<long> &columns)
{
    for (long column : columns)
        if (std::labs(vdd - column) <= 2)
            return true;
    return false;
}

bool near_row(long temp, const std::vector<double> &rows)
{
    for (double row : rows)
        if (std::fabs(static_cast<double>(temp) - row) <= 10)
            return true;
    return false;
}

}  // namespace

double radical_inverse(int index, int base)
{
    if (index < 0 || base < 2)
        throw Error("Halton", "radical inverse needs an index of 0 or more and a base of 2 or more");
    double scale = 1, value = 0;
    while (index > 0) {
        scale /= base;
        value += scale * (index % base);
        index /= base;
    }
    return value;
}

std::vector<DrawnPoint> draw_validation_points(const DrawRule &rule)
{
    if (!(rule.vdd_high > rule.vdd_low) || !(rule.temp_high > rule.temp_low))
        throw Error("Halton", "the voltage and temperature domains need a low end below the high end");
    if (rule.columns.empty() || rule.rows.empty())
        throw Error("Halton", "the draw needs the training columns and rows");
    if (rule.first_index < 1 || rule.first_edge_index < 1)
        throw Error("Halton", "sequence indices start at 1");

    std::vector<long> columns;
    for (double column : rule.columns)
        columns.push_back(hundredths(column));

    std::vector<DrawnPoint> points;
    for (int index = rule.first_index; static_cast<int>(points.size()) < interior_count; ++index) {
        if (index > rule.first_index + index_limit)
            throw Error("Halton", "no free point in " + std::to_string(index_limit) + " indices");
        const long vdd = hundredths(rule.vdd_low + (rule.vdd_high - rule.vdd_low) * radical_inverse(index, 2));
        const long temp = std::lrint(rule.temp_low + (rule.temp_high - rule.temp_low) * radical_inverse(index, 3));
        if (near_column(vdd, columns) && near_row(temp, rule.rows))
            continue;
        points.push_back({vdd / 100.0, static_cast<double>(temp), index});
    }

    for (int index = rule.first_edge_index, placed = 0; placed < 2; ++index) {
        if (index > rule.first_edge_index + index_limit)
            throw Error("Halton", "no free voltage in " + std::to_string(index_limit) + " indices");
        const long vdd = hundredths(rule.vdd_low + (rule.vdd_high - rule.vdd_low) * radical_inverse(index, 5));
        if (near_column(vdd, columns))
            continue;
        points.push_back({vdd / 100.0, placed == 0 ? rule.temp_low : rule.temp_high, index});
        ++placed;
    }
    return points;
}

}  // namespace amtis
