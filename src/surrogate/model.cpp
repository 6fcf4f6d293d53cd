#include "surrogate/model.h"

#include "common/sha256.h"
#include "measure/characterise.h"

#include <cmath>
#include <functional>
#include <fstream>
#include <sstream>

namespace amtis {

namespace {

// max_capacitance is read from each point's own transition rows, so it has no surface
const std::set<std::string> fitted_figures = {"cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                              "rise_capacitance", "fall_capacitance"};

}  // namespace

Verdict read_verdict(const std::string &path, const std::string &cell)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Verdict", "no screening verdict " + path + "; run amtis screen " + cell + " first");
    std::string line;
    if (!std::getline(in, line) || line.rfind("cell,variant,response,factor,column,effect,standard_error,rank,kept,one_at_a_time,check", 0) != 0)
        throw Error("Verdict", path + " does not start with the screening header");
    Verdict verdict;
    int count = 0;
    bool closed = false;
    while (std::getline(in, line)) {
        const auto fields = split_csv(line);
        if (!fields.empty() && fields[0] == "end") {
            if (fields.size() < 2 || fields[1] != std::to_string(count))
                throw Error("Verdict", path + " closes with a row count that does not match");
            closed = true;
            break;
        }
        if (fields.size() != 11)
            throw Error("Verdict", path + " has a garbled line: " + line);
        if (fields[0] != cell)
            throw Error("Verdict", path + " holds cell " + fields[0] + ", not " + cell);
        if (fields[10] != "pass")
            throw Error("Verdict", path + ": the one-at-a-time check of " + fields[3] + " on " + fields[2] + " (" + fields[1] +
                                       ") did not pass");
        if (fields[8] == "yes")
            verdict.kept.insert(fields[3]);
        else if (fields[8] != "no")
            throw Error("Verdict", path + " has a garbled kept field: " + line);
        ++count;
    }
    if (!closed)
        throw Error("Verdict", path + " has no closing row");
    return verdict;
}

bool same_value(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(a)); }

std::string EntryModel::text() const
{
    std::ostringstream out;
    out << figure;
    if (figure == "qcrit")
        out << " " << related_pin << " of " << pin << " at " << load * 1e3 << " fF";
    else if (!related_pin.empty())
        out << " " << related_pin << " to " << pin << " at " << slew << " ns, " << load << " pF";
    else
        out << " of " << pin;
    return out.str();
}

const EntryModel *ProcessModel::find(const std::string &figure, const std::string &pin, const std::string &related_pin,
                                     double slew, double load) const
{
    for (const auto &entry : entries)
        if (entry.figure == figure && entry.pin == pin && entry.related_pin == related_pin && same_value(entry.slew, slew) &&
            same_value(entry.load, load))
            return &entry;
    return nullptr;
}

int ProcessModel::direct_count() const
{
    int count = 0;
    for (const auto &entry : entries)
        count += entry.surface.direct ? 1 : 0;
    return count;
}

const ProcessModel &CellModel::process(const std::string &name) const
{
    for (const auto &model : processes)
        if (model.process == name)
            return model;
    throw Error("Model", cell + " has no surfaces for process " + name + "; run amtis fit " + cell);
}

bool is_delay(const std::string &figure) { return figure == "cell_rise" || figure == "cell_fall"; }

bool is_table(const std::string &figure) { return is_delay(figure) || figure == "rise_transition" || figure == "fall_transition"; }

Share share_of(const std::string &figure)
{
    Share share;
    share.relative = 0.03;
    share.absolute = is_table(figure) ? 0.001 : 0.0;
    return share;
}

ProcessModel fit_process(const Cell &cell, const Process &process, const std::vector<ResultRow> &rows, double offset_per_slew)
{
    ProcessModel model;
    model.process = process.name;
    model.grid.vdds = process.training_vdd;
    model.grid.temps = process.training_temp;

    std::map<std::string, Corner> points;
    for (const auto &point : process.training())
        points[point.name] = point;

    // the index must be the same at every point
    std::map<std::string, std::pair<std::vector<double>, std::vector<double>>> index;
    for (const auto &row : rows) {
        if (row.figure == "ns_per_pf" && row.point == process.name)
            model.ns_per_pf = row.value;
        if (row.figure != "index_slew" && row.figure != "index_load")
            continue;
        if (!points.count(row.point))
            throw Error("TrainingPoint", cell.name + ": " + row.point + " is not a point of the " + process.name + " training grid");
        (row.figure == "index_slew" ? index[row.point].first : index[row.point].second).push_back(row.value);
    }
    for (const auto &[name, point] : points) {
        auto found = index.find(name);
        if (found == index.end())
            throw Error("MissingPoint", cell.name + ": training point " + name + " has no results");
        if (model.slews.empty()) {
            model.slews = found->second.first;
            model.loads = found->second.second;
        }
        if (found->second.first.size() != model.slews.size() || found->second.second.size() != model.loads.size())
            throw Error("Index", cell.name + ": the index at " + name + " differs from the other training points");
        for (size_t i = 0; i < model.slews.size(); ++i)
            if (!same_value(found->second.first[i], model.slews[i]))
                throw Error("Index", cell.name + ": the slew index at " + name + " differs from the other training points");
        for (size_t j = 0; j < model.loads.size(); ++j)
            if (!same_value(found->second.second[j], model.loads[j]))
                throw Error("Index", cell.name + ": the load index at " + name + " differs from the other training points");
    }
    if (!(model.ns_per_pf > 0))
        throw Error("Model", cell.name + ": the training rows give no ns_per_pf");

    // samples of every entry, in the order first seen
    std::vector<EntryModel> order;
    std::map<std::string, std::vector<Sample>> samples;
    for (const auto &row : rows) {
        if (!fitted_figures.count(row.figure))
            continue;
        auto point = points.find(row.point);
        if (point == points.end())
            throw Error("TrainingPoint", cell.name + ": " + row.point + " is not a point of the " + process.name + " training grid");
        EntryModel entry;
        entry.figure = row.figure;
        entry.pin = row.pin;
        entry.related_pin = is_table(row.figure) ? row.related_pin : "";
        entry.slew = is_table(row.figure) ? row.slew : 0;
        entry.load = is_table(row.figure) ? row.load : 0;
        const std::string key = entry.text();
        if (!samples.count(key))
            order.push_back(entry);
        samples[key].push_back({point->second.vdd, point->second.temp, row.value});
    }
    for (auto &entry : order) {
        const bool delay = is_delay(entry.figure);
        entry.surface = fit_entry(model.grid, samples.at(entry.text()), delay ? FigureKind::delay : FigureKind::positive,
                                  delay ? offset_per_slew * entry.slew : 0.0, share_of(entry.figure),
                                  cell.name + " " + entry.text());
        model.entries.push_back(entry);
    }
    return model;
}

std::vector<EntryModel> fit_qcrit(const Cell &cell, const Process &process, const std::vector<ResultRow> &rows,
                                  const std::vector<std::string> &pulses, const std::vector<double> &loads_ff)
{
    if (cell.strike_node.empty())
        return {};
    TrainingGrid grid{process.training_vdd, process.training_temp};
    std::map<std::string, Corner> points;
    for (const auto &point : process.training())
        points[point.name] = point;

    Share share;
    share.relative = 0;
    share.absolute = qcrit_share;
    share.times_vdd = true;

    std::vector<EntryModel> entries;
    for (const auto &pulse : pulses)
        for (double load_ff : loads_ff) {
            EntryModel entry;
            entry.figure = "qcrit";
            entry.pin = cell.strike_node;
            entry.related_pin = pulse;
            entry.load = load_ff * 1e-3;
            std::vector<Sample> samples;
            std::set<std::string> seen;
            for (const auto &row : rows) {
                if (row.figure != "qcrit" || row.pin != entry.pin || row.related_pin != pulse || !same_value(row.load, entry.load))
                    continue;
                auto point = points.find(row.point);
                if (point == points.end())
                    throw Error("TrainingPoint", cell.name + ": " + row.point + " is not a point of the " + process.name + " training grid");
                if (!seen.insert(row.point).second)
                    throw Error("TrainingPoint", cell.name + ": " + entry.text() + " twice at " + row.point);
                samples.push_back({point->second.vdd, point->second.temp, row.value / point->second.vdd});
            }
            for (const auto &[name, point] : points)
                if (!seen.count(name))
                    throw Error("MissingPoint", cell.name + ": training point " + name + " has no " + entry.text());
            entry.surface = fit_entry(grid, samples, FigureKind::positive, 0.0, share, cell.name + " " + entry.text());
            entries.push_back(entry);
        }
    return entries;
}

double predict_qcrit(const EntryModel &entry, double vdd, double temp) { return entry.surface.predict(vdd, temp) * vdd; }

const EntryModel *find_qcrit(const ProcessModel &model, const std::string &pulse, double load)
{
    for (const auto &entry : model.qcrit)
        if (entry.related_pin == pulse && same_value(entry.load, load))
            return &entry;
    return nullptr;
}

void carry_verdict(CellModel &model, const Verdict &verdict)
{
    model.kept.assign(verdict.kept.begin(), verdict.kept.end());
    model.per_process = verdict.kept.count("corner") > 0;
    model.qcrit_pulses = verdict.kept.count("pulse") ? std::vector<std::string>{"I1", "I2"} : std::vector<std::string>{"I2"};
    model.qcrit_loads = verdict.kept.count("load") ? std::vector<double>{2, 5, 10, 20, 50} : std::vector<double>{10};
}

nlohmann::json model_json(const CellModel &model)
{
    nlohmann::json json;
    json["cell"] = model.cell;
    json["kept"] = model.kept;
    json["per_process"] = model.per_process;
    json["qcrit_pulses"] = model.qcrit_pulses;
    json["qcrit_loads_ff"] = model.qcrit_loads;
    json["processes"] = nlohmann::json::array();
    for (const auto &process : model.processes) {
        nlohmann::json entry_list = nlohmann::json::array();
        for (const auto &entry : process.entries)
            entry_list.push_back({{"figure", entry.figure}, {"pin", entry.pin}, {"related_pin", entry.related_pin},
                                  {"slew", entry.slew}, {"load", entry.load}, {"surface", to_json(entry.surface)}});
        nlohmann::json qcrit_list = nlohmann::json::array();
        for (const auto &entry : process.qcrit)
            qcrit_list.push_back({{"pin", entry.pin}, {"pulse", entry.related_pin}, {"load", entry.load}, {"surface", to_json(entry.surface)}});
        json["processes"].push_back({{"process", process.process},
                                     {"training_vdd", process.grid.vdds},
                                     {"training_temp", process.grid.temps},
                                     {"index_slew", process.slews},
                                     {"index_load", process.loads},
                                     {"ns_per_pf", process.ns_per_pf},
                                     {"training_run", process.training_run},
                                     {"training_folder", process.training_folder},
                                     {"training_digest", process.training_digest},
                                     {"description_digest", process.description_digest},
                                     {"entries", entry_list},
                                     {"qcrit", qcrit_list}});
    }
    return json;
}

CellModel model_from_json(const nlohmann::json &json)
{
    try {
        CellModel model;
        model.cell = json.at("cell").get<std::string>();
        model.kept = json.at("kept").get<std::vector<std::string>>();
        model.per_process = json.at("per_process").get<bool>();
        model.qcrit_pulses = json.at("qcrit_pulses").get<std::vector<std::string>>();
        model.qcrit_loads = json.at("qcrit_loads_ff").get<std::vector<double>>();
        for (const auto &item : json.at("processes")) {
            ProcessModel process;
            process.process = item.at("process").get<std::string>();
            process.grid.vdds = item.at("training_vdd").get<std::vector<double>>();
            process.grid.temps = item.at("training_temp").get<std::vector<double>>();
            process.slews = item.at("index_slew").get<std::vector<double>>();
            process.loads = item.at("index_load").get<std::vector<double>>();
            process.ns_per_pf = item.at("ns_per_pf").get<double>();
            process.training_run = item.at("training_run").get<std::string>();
            for (const char *key : {"training_folder", "training_digest", "description_digest"})
                if (!item.contains(key) || !item.at(key).is_string() || item.at(key).get<std::string>().empty())
                    throw Error("Model", model.cell + " has no " + key + " for process " + process.process + "; run `amtis fit " +
                                             model.cell + "`");
            process.training_folder = item.at("training_folder").get<std::string>();
            process.training_digest = item.at("training_digest").get<std::string>();
            process.description_digest = item.at("description_digest").get<std::string>();
            for (const auto &node : item.at("entries")) {
                EntryModel entry;
                entry.figure = node.at("figure").get<std::string>();
                entry.pin = node.at("pin").get<std::string>();
                entry.related_pin = node.at("related_pin").get<std::string>();
                entry.slew = node.at("slew").get<double>();
                entry.load = node.at("load").get<double>();
                entry.surface = surface_from_json(node.at("surface"));
                process.entries.push_back(entry);
            }
            for (const auto &node : item.at("qcrit")) {
                EntryModel entry;
                entry.figure = "qcrit";
                entry.pin = node.at("pin").get<std::string>();
                entry.related_pin = node.at("pulse").get<std::string>();
                entry.load = node.at("load").get<double>();
                entry.surface = surface_from_json(node.at("surface"));
                process.qcrit.push_back(entry);
            }
            model.processes.push_back(process);
        }
        return model;
    } catch (const nlohmann::json::exception &error) {
        throw Error("Model", std::string("garbled model: ") + error.what());
    }
}

CellModel read_model(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw Error("Model", "no model " + path);
    try {
        return model_from_json(nlohmann::json::parse(in));
    } catch (const nlohmann::json::parse_error &error) {
        throw Error("Model", path + " is not JSON: " + error.what());
    }
}

std::vector<std::string> ProcessModel::outputs() const
{
    std::set<std::string> pins;
    for (const auto &entry : entries)
        if (is_table(entry.figure))
            pins.insert(entry.pin);
    return {pins.begin(), pins.end()};
}

double table_max_capacitance(const ProcessModel &model, const std::string &output, double max_transition, double tolerance,
                             const std::function<double(const EntryModel &)> &value)
{
    std::set<std::string> related;
    for (const auto &entry : model.entries)
        if (entry.pin == output && is_table(entry.figure))
            related.insert(entry.related_pin);
    if (related.empty())
        throw Error("Model", "no arc into " + output + " to read its max_capacitance from");

    std::vector<std::pair<std::string, double>> arc_loads;
    for (const auto &from : related) {
        std::vector<double> worse;
        for (double load : model.loads) {
            const EntryModel *rise = model.find("rise_transition", output, from, max_transition, load);
            const EntryModel *fall = model.find("fall_transition", output, from, max_transition, load);
            if (!rise || !fall)
                throw Error("Model", "no transition entry of " + from + " to " + output + " at the " + std::to_string(max_transition) +
                                         " ns slew and " + std::to_string(load) + " pF");
            worse.push_back(std::max(value(*rise), value(*fall)));
        }
        arc_loads.emplace_back(output, load_at_transition(model.loads, worse, max_transition, tolerance));
    }
    return least_per_output(arc_loads).at(output);
}

}  // namespace amtis
