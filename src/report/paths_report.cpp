#include "report/paths_report.h"

#include "report/library_report.h"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace amtis {

namespace {

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value + 0.0);
    return text;
}

}  // namespace

PathsReport read_paths_report(const Project &project, const std::string &report_json, const std::string &folder)
{
    PathsReport paths;
    paths.folder = folder;
    const SpecItem item = spec_item(project.path(report_json), "path_error");
    paths.status = item.status;
    paths.text = item.text;

    for (const auto &corner : project.corners) {
        const std::string path = project.path(folder + "/" + corner.name + ".csv");
        if (!std::ifstream(path))
            throw Error("Report", "the paths bench left no " + path);
        std::string read;
        auto rows = read_paths_csv(path, read);
        if (read != corner.name)
            throw Error("Report", path + " holds corner " + read + ", not " + corner.name);
        paths.corners.emplace_back(corner.name, std::move(rows));
    }
    return paths;
}

std::string paths_section(const PathsReport &paths)
{
    std::ostringstream out;
    out << "\n## Timed paths\n\n"
        << "Each chain of the paths bench timed by OpenSTA on the corner's library with its SPEF wires, against ngspice on "
           "signoff's models with every R and C of the same SPEF file. The arrival is from the input's 50% crossing to the "
           "end's, the end slew in the library's slew units, and the error is OpenSTA minus ngspice over ngspice. The spec row "
           "path_error bounds the worst arrival error over every chain and edge of a corner; the end slew is reported and not "
           "bounded. From "
        << paths.folder << "/CORNER.csv.\n\n"
        << "signoff's path_error item: " << paths.status << ", " << paths.text << "\n\n"
        << "| corner | chain | input edge | end edge | OpenSTA arrival | ngspice arrival | error | OpenSTA end slew | ngspice end slew | "
           "slew error |\n|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &[corner, rows] : paths.corners)
        for (const auto &row : rows)
            out << "| " << corner << " | " << row.chain << " | " << row.edge << " | " << row.end_edge << " | " << fixed(row.sta_arrival, 4)
                << " ns | " << fixed(row.spice_arrival, 4) << " ns | " << fixed(row.arrival_error(), 2) << "% | " << fixed(row.sta_slew, 4)
                << " ns | " << fixed(row.spice_slew, 4) << " ns | " << fixed(row.slew_error(), 2) << "% |\n";
    return out.str();
}

}  // namespace amtis
