#include "liberty/corner_library.h"

#include "liberty/writer.h"
#include "measure/characterise.h"
#include "spice/runfolder.h"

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

std::string direct_liberty(const Project &project, const std::string &corner_name, const std::string &out,
                           const std::vector<std::string> &names)
{
    const Corner &corner = project.corner(corner_name);
    const std::vector<Cell> cells = named_cells(project, names);
    std::vector<Corner> points;
    for (const auto &name : project.direct_corners)
        points.push_back(project.corner(name));
    bool listed = false;
    for (const auto &point : points)
        listed = listed || point.name == corner.name;
    if (!listed)
        throw Error("Corner", corner.name + " is not a direct corner of the description");
    const std::string output = library_file(project, out, corner);
    std::remove(output.c_str());
    const auto thresholds = kit_thresholds(project, points);

    const KitHeader header = process_header(project, corner.process);

    std::vector<CellResult> results;
    std::string provenance = "amtis liberty --direct " + corner.name + ", direct ngspice runs:";
    for (const auto &cell : cells) {
        const RunFolder run = characterise_folder(project, cell, points, thresholds, Settings(), project.path("build/runs"));
        const std::string path = run.path + "/results.csv";
        if (!std::ifstream(path))
            throw Error("Results", "missing " + path + ": " + cell.name +
                                       " has no characterise run for the current description and kit; run amtis characterise " + cell.name);
        results.push_back(collect(cell, corner, read_results(path)));
        provenance += " " + cell.name + " " + run.hash.substr(0, 16);
    }

    const std::string text = write_liberty(project.library_name + "__" + corner.name, header, corner, project.supplies, results,
                                           provenance);
    make_dirs(project.path(out + "/" + corner.name));
    write_text(output, text);
    return output;
}

}  // namespace amtis
