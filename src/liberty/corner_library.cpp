#include "liberty/corner_library.h"

#include "liberty/writer.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"
#include "surrogate/corner.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>

namespace amtis {

KitHeader process_header(const Project &project, const std::string &process)
{
    auto file = project.kit_liberty.find(process);
    if (file == project.kit_liberty.end())
        throw Error("KitLiberty", "cells description names no kit Liberty for process " + process);
    return read_kit_header(project.kit.liberty(file->second));
}

std::string library_file(const Project &project, const std::string &out, const Corner &corner)
{
    return project.path(out + "/" + corner.name) + "/" + project.library_name + "__" + corner.name + ".lib";
}

std::vector<Cell> named_cells(const Project &project, const std::vector<std::string> &names)
{
    std::vector<Cell> cells;
    std::set<std::string> seen;
    for (const auto &name : names) {
        const Cell &cell = project.cell(name);
        if (!seen.insert(cell.name).second)
            throw Error("Usage", cell.name + " is named twice");
        cells.push_back(cell);
    }
    return cells;
}

std::vector<Corner> direct_session(const Project &project, const std::vector<std::string> &names)
{
    std::vector<Corner> points;
    for (const auto &name : names.empty() ? project.direct_corners : names)
        points.push_back(requested_corner(project, name));
    if (points.empty())
        throw Error("Corner", "no corners to characterise at");
    return points;
}

std::string session_name(const std::vector<Corner> &points)
{
    std::string joined;
    for (const auto &point : points)
        joined += (joined.empty() ? "" : ",") + point.name;
    return joined;
}

std::vector<Corner> holding_session(const Project &project, const Corner &corner, const std::vector<std::string> &session)
{
    std::vector<std::string> listed = session;
    const auto &direct = project.direct_corners;
    if (listed.empty() && std::find(direct.begin(), direct.end(), corner.name) == direct.end())
        listed = {corner.name};
    const std::vector<Corner> points = direct_session(project, listed);
    if (std::none_of(points.begin(), points.end(), [&](const Corner &point) { return point.name == corner.name; }))
        throw Error("Corner", corner.name + " is not a corner of the session " + session_name(points));
    return points;
}

std::vector<CellResult> direct_results(const Project &project, const Corner &corner, const std::vector<Corner> &points,
                                       const std::vector<Cell> &cells, std::string &runs)
{
    const auto thresholds = kit_thresholds(project, points);
    const std::string joined = session_name(points);
    std::vector<CellResult> results;
    for (const auto &cell : cells) {
        const RunFolder run = characterise_folder(project, cell, points, thresholds, Settings(), project.path("build/runs"));
        const std::string path = run.path + "/results.csv";
        if (!std::ifstream(path))
            throw Error("Results", "missing " + path + ": " + cell.name + " has no characterise run at " + joined +
                                       " for the current description and kit; run amtis characterise " + cell.name +
                                       " --corners " + joined);
        results.push_back(collect(cell, corner, read_results(path)));
        runs += " " + cell.name + " " + run.hash.substr(0, 16);
    }
    return results;
}

std::string direct_liberty(const Project &project, const std::string &corner_name, const std::vector<std::string> &session,
                           const std::string &out, const std::vector<std::string> &names)
{
    const Corner corner = requested_corner(project, corner_name);
    const std::vector<Cell> cells = named_cells(project, names);
    const std::vector<Corner> points = holding_session(project, corner, session);

    const std::string output = library_file(project, out, corner);
    std::remove(output.c_str());

    const KitHeader header = process_header(project, corner.process);

    std::string provenance = "amtis liberty --direct " + corner.name + ", direct ngspice runs:";
    const std::vector<CellResult> results = direct_results(project, corner, points, cells, provenance);

    const std::string text = write_liberty(project.library_name + "__" + corner.name, header, corner, project.supplies, results,
                                           provenance);
    make_dirs(project.path(out + "/" + corner.name));
    write_text(output, text);
    return output;
}

}  // namespace amtis
