#include "surrogate/provenance.h"

#include "common/sha256.h"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <set>

namespace amtis {

namespace {

// -0 prints as 0, so a sign never changes the text
std::string fixed(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6f", value + 0.0);
    return text;
}

std::string axis_line(const char *name, std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::string line = name;
    for (double value : values)
        line += " " + fixed(value);
    return line + "\n";
}

std::string relative_to(const Project &project, const std::string &path)
{
    const std::string root = project.root + "/";
    return path.compare(0, root.size(), root) == 0 ? path.substr(root.size()) : path;
}

std::string rerun(const Cell &cell)
{
    return "run `amtis characterise " + cell.name + "` and `amtis fit " + cell.name + "`";
}

}  // namespace

std::string process_description(const Process &process)
{
    std::vector<std::pair<double, double>> points, regression;
    for (const auto &point : process.validation)
        points.emplace_back(point.vdd + 0.0, point.temp + 0.0);
    for (const auto &point : process.regression)
        regression.emplace_back(point.vdd + 0.0, point.temp + 0.0);
    std::sort(points.begin(), points.end());
    std::sort(regression.begin(), regression.end());

    std::string text = "process " + process.name + "\n";
    text += axis_line("training_vdd", process.training_vdd);
    text += axis_line("training_temp", process.training_temp);
    text += "vdd_domain " + fixed(process.vdd_low) + " " + fixed(process.vdd_high) + "\n";
    for (const auto &[vdd, temp] : points)
        text += "validation " + fixed(vdd) + " " + fixed(temp) + "\n";
    for (const auto &[vdd, temp] : regression)
        text += "regression " + fixed(vdd) + " " + fixed(temp) + "\n";
    return text;
}

std::string description_digest(const Process &process) { return sha256_hex(process_description(process)); }

std::string training_digest(const std::string &folder, const std::string &results) { return sha256_hex(folder + "\n" + results); }

std::vector<Process> described_processes(const Project &project)
{
    std::vector<Process> processes;
    for (const auto &[name, process] : project.processes)
        processes.push_back(process);
    return processes;
}

CharacteriseOutcome train_cell(const Project &project, const Cell &cell)
{
    const auto processes = described_processes(project);
    return train(project, cell, processes, kit_thresholds(project, training_points(processes)), Settings(),
                 project.path("build/runs"));
}

RunFolder training_folder(const Project &project, const Cell &cell)
{
    const auto processes = described_processes(project);
    return train_folder(project, cell, processes, kit_thresholds(project, training_points(processes)), Settings(),
                        project.path("build/runs"));
}

TrainingRun current_training_run(const Project &project, const Cell &cell)
{
    const RunFolder run = training_folder(project, cell);
    TrainingRun current;
    current.folder = relative_to(project, run.path);
    current.hash = run.hash;
    if (run.complete())
        current.digest = training_digest(current.folder, read_text(run.path + "/results.csv"));
    return current;
}

std::string stale_reason(const ProcessModel &fitted, const std::string &description, const TrainingRun &current)
{
    const std::string process = fitted.process;
    if (fitted.description_digest != description)
        return "its " + process + " surfaces were fitted to another description of the process (training grid, voltage domain "
               "or validation points)";
    if (fitted.training_folder != current.folder)
        return "its " + process + " surfaces were fitted to the training run in " + fitted.training_folder +
               ", and the current one is " + current.folder;
    if (current.digest.empty())
        return current.folder + " holds no complete " + process + " training run";
    if (fitted.training_digest != current.digest)
        return "the results in " + current.folder + " have changed since the " + process + " surfaces were fitted";
    return "";
}

void check_model_current(const Project &project, const Cell &cell, const CellModel &model, const std::string &path)
{
    if (model.cell != cell.name)
        throw Error("Stale", path + " holds the model of " + model.cell + ", not " + cell.name + "; " + rerun(cell));

    std::set<std::string> fitted;
    for (const auto &process : model.processes) {
        fitted.insert(process.process);
        if (!project.processes.count(process.process))
            throw Error("Stale", path + " holds surfaces of process " + process.process +
                                     ", which the description no longer has; " + rerun(cell));
    }
    for (const auto &[name, process] : project.processes)
        if (!fitted.count(name))
            throw Error("Stale", path + " has no surfaces of process " + name + "; " + rerun(cell));

    const TrainingRun current = current_training_run(project, cell);
    for (const auto &process : model.processes) {
        const Process &described = project.process(process.process);
        const std::string reason = stale_reason(process, description_digest(described), current);
        if (!reason.empty())
            throw Error("Stale", path + " is out of date, because " + reason + "; " + rerun(cell));
    }
}

CellModel read_current_model(const Project &project, const Cell &cell, const std::string &path)
{
    if (!std::ifstream(path))
        throw Error("Model", "no model " + path + "; " + rerun(cell));
    const CellModel model = read_model(path);
    check_model_current(project, cell, model, path);
    return model;
}

}  // namespace amtis
