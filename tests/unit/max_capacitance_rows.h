#pragma once

#include "common/model.h"
#include "surrogate/model.h"

#include <stdexcept>
#include <string>
#include <vector>

// max_capacitance of every output at every point, read from the direct rows as a point reads them
inline void add_max_capacitance(const amtis::ProcessModel &model, const std::vector<amtis::Corner> &points,
                                std::vector<amtis::ResultRow> &direct)
{
    for (const auto &point : points)
        for (const auto &output : model.outputs()) {
            const double load = amtis::table_max_capacitance(model, output, 1.5, 0.001, [&](const amtis::EntryModel &entry) {
                for (const auto &row : direct)
                    if (row.point == point.name && row.figure == entry.figure && row.pin == entry.pin &&
                        row.related_pin == entry.related_pin && row.slew == entry.slew && row.load == entry.load)
                        return row.value;
                throw std::runtime_error("no direct row for " + entry.text() + " at " + point.name);
            });
            direct.push_back({point.name, "max_capacitance", output, "", 1.5, 0, load});
        }
}
