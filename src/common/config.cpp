#include "common/config.h"
#include "common/logic.h"
#include "common/halton.h"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <set>
#include <sstream>
#include <sys/stat.h>

namespace amtis {

namespace {

bool is_file(const std::string &path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode);
}

bool is_dir(const std::string &path)
{
    struct stat info;
    return stat(path.c_str(), &info) == 0 && S_ISDIR(info.st_mode);
}

toml::table parse_toml(const std::string &path, const std::string &what)
{
    if (!is_file(path))
        throw Error(what, "missing file " + path);
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error &error) {
        std::ostringstream message;
        message << path << ":" << error.source().begin.line << ": " << error.description();
        throw Error(what, message.str());
    }
}

std::string need_string(const toml::node_view<const toml::node> &node, const std::string &where)
{
    auto value = node.value<std::string>();
    if (!value)
        throw Error("CellDescription", "missing string " + where);
    return *value;
}

// every comparison with NaN is false, so a NaN or an infinity would pass each range check after it
double need_finite(const toml::node_view<const toml::node> &node, const std::string &where, const std::string &error)
{
    auto value = node.value<double>();
    if (!value)
        throw Error(error, where + " holds a value that is not a number");
    if (!std::isfinite(*value)) {
        std::ostringstream text;
        text << where << " holds " << *value << ", which is not a finite number";
        throw Error(error, text.str());
    }
    return *value;
}

std::vector<std::pair<std::string, std::string>> read_attributes(const toml::node_view<const toml::node> &node,
                                                                 const std::string &where)
{
    std::vector<std::pair<std::string, std::string>> attributes;
    if (!node)
        return attributes;
    const toml::table *table = node.as_table();
    if (!table)
        throw Error("CellDescription", where + ".attributes is not a table");
    for (const auto &[key, value] : *table) {
        auto text = value.value<std::string>();
        if (!text)
            throw Error("CellDescription", where + ".attributes." + std::string(key.str()) + " is not a string");
        attributes.emplace_back(std::string(key.str()), *text);
    }
    return attributes;
}

Cell read_cell(const toml::table &entry, const std::vector<Supply> &library_supplies)
{
    Cell cell;
    const toml::node_view<const toml::node> node(entry);
    cell.name = need_string(node["name"], "cell.name");
    const std::string where = "cell " + cell.name;
    cell.netlist = node["netlist"].value_or(std::string());
    cell.attributes = read_attributes(node["attributes"], where);

    const toml::array *supplies = node["supplies"].as_array();
    if (!supplies || supplies->empty())
        throw Error("CellDescription", where + " has no supplies");
    for (const auto &item : *supplies) {
        auto name = item.value<std::string>();
        if (!name)
            throw Error("CellDescription", where + ".supplies holds a non-string");
        const Supply *found = nullptr;
        for (const auto &supply : library_supplies)
            if (supply.name == *name)
                found = &supply;
        if (!found)
            throw Error("CellDescription", where + " names supply " + *name + ", which the library does not describe");
        cell.supplies.push_back(*found);
    }

    const toml::array *pins = node["pin"].as_array();
    if (!pins || pins->empty())
        throw Error("CellDescription", where + " has no pins");
    for (const auto &item : *pins) {
        const toml::node_view<const toml::node> pin_node(item);
        Pin pin;
        pin.name = need_string(pin_node["name"], where + " pin.name");
        pin.direction = need_string(pin_node["direction"], where + " pin " + pin.name + ".direction");
        if (pin.direction != "input" && pin.direction != "output")
            throw Error("CellDescription", where + " pin " + pin.name + " has direction " + pin.direction);
        pin.function = pin_node["function"].value_or(std::string());
        if (pin.direction == "output" && pin.function.empty())
            throw Error("CellDescription", where + " output " + pin.name + " has no function");
        pin.related_power = pin_node["related_power"].value_or(std::string("VPWR"));
        pin.related_ground = pin_node["related_ground"].value_or(std::string("VGND"));
        pin.attributes = read_attributes(pin_node["attributes"], where + " pin " + pin.name);
        if (!cell.supply(pin.related_power) || !cell.supply(pin.related_ground))
            throw Error("CellDescription", where + " pin " + pin.name + " relates to a supply the cell lacks");
        cell.pins.push_back(pin);
    }

    if (const toml::table *latch = node["latch"].as_table()) {
        const toml::node_view<const toml::node> latch_node(*latch);
        cell.latch_enable = need_string(latch_node["enable"], where + " latch.enable");
        cell.latch_data = need_string(latch_node["data_in"], where + " latch.data_in");
    }

    const toml::array *arcs = node["arc"].as_array();
    if (!arcs || arcs->empty())
        throw Error("CellDescription", where + " has no arcs");
    for (const auto &item : *arcs) {
        const toml::node_view<const toml::node> arc_node(item);
        Arc arc;
        arc.from = need_string(arc_node["from"], where + " arc.from");
        arc.to = need_string(arc_node["to"], where + " arc.to");
        arc.sense = need_string(arc_node["sense"], where + " arc.sense");
        arc.type = arc_node["type"].value_or(std::string("combinational"));
        if (!cell.pin(arc.from) || !cell.pin(arc.to))
            throw Error("CellDescription", where + " arc " + arc.from + " to " + arc.to + " names an unknown pin");
        if (const toml::table *side = arc_node["side"].as_table()) {
            for (const auto &[key, value] : *side) {
                auto level = value.value<int64_t>();
                if (!level || (*level != 0 && *level != 1) || !cell.pin(std::string(key.str())))
                    throw Error("CellDescription", where + " arc " + arc.from + " to " + arc.to + " has a bad side state");
                arc.side[std::string(key.str())] = static_cast<int>(*level);
            }
        }
        if (arc.type == "combinational") {
            for (const auto &input : cell.inputs())
                if (input != arc.from && !arc.side.count(input))
                    throw Error("CellDescription", where + " arc " + arc.from + " to " + arc.to + " leaves input " + input + " without a side state");
        }
        cell.arcs.push_back(arc);
    }

    // strike node and the input state that holds it high
    if (const toml::table *strike = node["strike"].as_table()) {
        const toml::node_view<const toml::node> strike_node(*strike);
        cell.strike_node = need_string(strike_node["node"], where + " strike.node");
        const Pin *struck = cell.pin(cell.strike_node);
        if (!struck || struck->direction != "output")
            throw Error("CellDescription", where + " strikes " + cell.strike_node + ", which is not an output");
        const toml::table *state = strike_node["state"].as_table();
        if (!state)
            throw Error("CellDescription", where + " strike has no state");
        for (const auto &[key, value] : *state) {
            auto level = value.value<int64_t>();
            const Pin *pin = cell.pin(std::string(key.str()));
            if (!level || (*level != 0 && *level != 1) || !pin || pin->direction != "input")
                throw Error("CellDescription", where + " strike state has a bad level for " + std::string(key.str()));
            cell.strike_state[std::string(key.str())] = static_cast<int>(*level);
        }
        for (const auto &input : cell.inputs())
            if (!cell.strike_state.count(input))
                throw Error("CellDescription", where + " strike state leaves input " + input + " unset");
        if (cell.latch_enable.empty() && !evaluate_function(struck->function, cell.strike_state))
            throw Error("CellDescription", where + " strike state does not hold " + cell.strike_node + " high");
    }
    return cell;
}

}  // namespace

std::string Kit::models() const { return root + "/libs.tech/combined/sky130.lib.spice"; }
std::string Kit::netlist() const { return root + "/libs.ref/" + cell_library + "/spice/" + cell_library + ".spice"; }
std::string Kit::lef() const { return root + "/libs.ref/" + cell_library + "/lef/" + cell_library + ".lef"; }
std::string Kit::liberty(const std::string &file) const { return root + "/libs.ref/" + cell_library + "/lib/" + file; }

const Pin *Cell::pin(const std::string &pin_name) const
{
    for (const auto &pin : pins)
        if (pin.name == pin_name)
            return &pin;
    return nullptr;
}

const Supply *Cell::supply(const std::string &supply_name) const
{
    for (const auto &supply : supplies)
        if (supply.name == supply_name)
            return &supply;
    return nullptr;
}

std::vector<std::string> Cell::inputs() const
{
    std::vector<std::string> names;
    for (const auto &pin : pins)
        if (pin.direction == "input")
            names.push_back(pin.name);
    return names;
}

std::vector<std::string> Cell::outputs() const
{
    std::vector<std::string> names;
    for (const auto &pin : pins)
        if (pin.direction == "output")
            names.push_back(pin.name);
    return names;
}

std::vector<Arc> Cell::timing_arcs() const
{
    std::vector<Arc> found;
    for (const auto &arc : arcs)
        if (arc.type == "combinational")
            found.push_back(arc);
    return found;
}

const Cell &Project::cell(const std::string &name) const
{
    for (const auto &cell : cells)
        if (cell.name == name || cell.name == kit.cell_library + "__" + name)
            return cell;
    throw Error("CellDescription", "no cell " + name + " in the description");
}

const Corner &Project::corner(const std::string &name) const
{
    for (const auto &corner : corners)
        if (corner.name == name)
            return corner;
    throw Error("Corner", "no corner " + name + " in " + limits);
}

std::string Project::path(const std::string &relative) const
{
    if (!relative.empty() && relative[0] == '/')
        return relative;
    return root + "/" + relative;
}

Kit find_kit(const std::string &name, const std::string &cell_library)
{
    const char *pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw Error("Kit", "PDK_ROOT is not set");
    Kit kit;
    kit.name = name;
    kit.root = std::string(pdk_root) + "/" + name;
    kit.cell_library = cell_library;
    if (!is_dir(kit.root))
        throw Error("Kit", "kit " + name + " is not installed under " + pdk_root);
    for (const auto &file : {kit.models(), kit.netlist(), kit.lef()})
        if (!is_file(file))
            throw Error("Kit", "kit " + name + " lacks " + file);
    return kit;
}

std::vector<std::string> read_ports(const std::string &netlist, const std::string &cell)
{
    std::ifstream in(netlist);
    if (!in)
        throw Error("Kit", "cannot read " + netlist);
    std::string line;
    const std::string key = ".subckt " + cell + " ";
    while (std::getline(in, line)) {
        if (line.compare(0, key.size(), key) != 0)
            continue;
        std::string ports_text = line.substr(key.size());
        while (in.peek() == '+' && std::getline(in, line))
            ports_text += " " + line.substr(1);
        std::istringstream words(ports_text);
        std::vector<std::string> ports;
        std::string word;
        while (words >> word)
            ports.push_back(word);
        if (ports.empty())
            throw Error("Kit", cell + " has no ports in " + netlist);
        return ports;
    }
    throw Error("Kit", "no subcircuit " + cell + " in " + netlist);
}

double read_area(const std::string &lef, const std::string &cell)
{
    std::ifstream in(lef);
    if (!in)
        throw Error("Kit", "cannot read " + lef);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream words(line);
        std::string first, second;
        words >> first >> second;
        if (first == "MACRO")
            inside = second == cell;
        else if (inside && first == "SIZE") {
            std::istringstream size(line);
            std::string keyword, by;
            double width = 0, height = 0;
            if (!(size >> keyword >> width >> by >> height) || by != "BY" || width <= 0 || height <= 0)
                throw Error("Kit", "unreadable SIZE of " + cell + " in " + lef + ": " + line);
            return width * height;
        }
    }
    throw Error("Kit", "no MACRO " + cell + " with a SIZE in " + lef);
}

std::vector<Corner> read_corners(const std::string &limits)
{
    const toml::table table = parse_toml(limits, "Limits");
    const toml::array *entries = table["corner"].as_array();
    if (!entries || entries->empty())
        throw Error("Limits", limits + " has no corners");
    std::vector<Corner> corners;
    for (const auto &item : *entries) {
        const toml::node_view<const toml::node> node(item);
        Corner corner;
        corner.name = node["name"].value_or(std::string());
        corner.process = node["process"].value_or(std::string());
        if (corner.name.empty() || corner.process.empty() || !node["vdd"] || !node["temp"])
            throw Error("Limits", limits + " has an incomplete corner " + corner.name);
        corner.vdd = need_finite(node["vdd"], limits + " corner " + corner.name + " vdd", "Limits");
        corner.temp = need_finite(node["temp"], limits + " corner " + corner.name + " temp", "Limits");
        corners.push_back(corner);
    }
    return corners;
}

std::string point_name(const std::string &process, double vdd, double temp)
{
    char text[64];
    const long rounded = std::lround(temp);
    if (rounded < 0)
        std::snprintf(text, sizeof text, "%s_n%02ldC_%dv%02d", process.c_str(), -rounded, static_cast<int>(std::floor(vdd + 1e-9)),
                      static_cast<int>(std::lround((vdd - std::floor(vdd + 1e-9)) * 100)));
    else
        std::snprintf(text, sizeof text, "%s_%03ldC_%dv%02d", process.c_str(), rounded, static_cast<int>(std::floor(vdd + 1e-9)),
                      static_cast<int>(std::lround((vdd - std::floor(vdd + 1e-9)) * 100)));
    return text;
}

std::vector<Corner> Process::training() const
{
    std::vector<Corner> points;
    for (double temp : training_temp)
        for (double vdd : training_vdd)
            points.push_back({point_name(name, vdd, temp), name, vdd, temp});
    return points;
}

std::vector<Corner> Process::validated() const
{
    std::vector<Corner> points = validation;
    points.insert(points.end(), regression.begin(), regression.end());
    return points;
}

const Process &Project::process(const std::string &name) const
{
    auto found = processes.find(name);
    if (found == processes.end())
        throw Error("Process", "the cell description has no training grid for process " + name);
    return found->second;
}

bool predicted_corner_extrapolated(const Project &project, const Corner &corner)
{
    const Process &process = project.process(corner.process);
    std::ostringstream where;
    where << corner.name << " (" << corner.vdd << " V, " << corner.temp << " C)";
    if (corner.vdd < process.vdd_low - 1e-9 || corner.vdd > process.vdd_high + 1e-9) {
        where << " lies outside the voltage domain of " << process.name << ", " << process.vdd_low << " to " << process.vdd_high << " V";
        throw Error("Domain", where.str());
    }
    if (corner.temp < project.temp_low - 1e-9 || corner.temp > project.temp_high + 1e-9) {
        where << " lies outside the temperature range " << project.temp_low << " to " << project.temp_high
              << " C of the surfaces";
        throw Error("Domain", where.str());
    }
    return corner.temp > project.extrapolated_above + 1e-9;
}

namespace {

std::vector<double> need_numbers(const toml::node_view<const toml::node> &node, const std::string &where)
{
    const toml::array *array = node.as_array();
    if (!array || array->empty())
        throw Error("CellDescription", where + " is missing");
    std::vector<double> numbers;
    for (const auto &item : *array)
        numbers.push_back(need_finite(toml::node_view<const toml::node>(item), where, "CellDescription"));
    return numbers;
}

bool near(double a, double b) { return std::fabs(a - b) <= 1e-9; }

std::string number_text(double value)
{
    std::ostringstream out;
    out << value;
    return out.str();
}

// a named starting grid: rising axes of two or more points that hold the inversion entry
IndexGrid read_start_grid(const Cell &cell, const std::string &process, const toml::node_view<const toml::node> &node)
{
    const std::string where = "cell " + cell.name + " grid." + process;
    if (!(cell.inversion_slew > 0))
        throw Error("CellDescription", where + " is named, but the cell names no inversion entry to place it around");
    IndexGrid grid;
    grid.slews = need_numbers(node["slews"], where + ".slews");
    grid.loads = need_numbers(node["loads"], where + ".loads");
    const std::pair<const std::vector<double> *, double> axes[2] = {{&grid.slews, cell.inversion_slew},
                                                                    {&grid.loads, cell.inversion_load}};
    for (const auto &[axis, entry] : axes) {
        const std::string name = axis == &grid.slews ? "slews" : "loads";
        if (axis->size() < 2 || !(axis->front() > 0))
            throw Error("CellDescription", where + "." + name + " needs two or more positive points");
        for (std::size_t i = 1; i < axis->size(); ++i)
            if (!((*axis)[i] > (*axis)[i - 1]))
                throw Error("CellDescription", where + "." + name + " does not rise at point " + std::to_string(i + 1));
        if (std::none_of(axis->begin(), axis->end(), [&](double value) { return std::fabs(value - entry) <= 1e-12; }))
            throw Error("CellDescription", where + "." + name + " does not hold the inversion entry " + number_text(entry));
    }
    return grid;
}

Process read_process(const std::string &name, const toml::node_view<const toml::node> &node)
{
    Process process;
    process.name = name;
    const std::string where = "process." + name;
    process.training_vdd = need_numbers(node["training_vdd"], where + ".training_vdd");
    process.training_temp = need_numbers(node["training_temp"], where + ".training_temp");
    for (const auto *axis : {&process.training_vdd, &process.training_temp})
        for (size_t i = 1; i < axis->size(); ++i)
            if ((*axis)[i] <= (*axis)[i - 1])
                throw Error("CellDescription", where + " training values must rise");
    const auto domain = need_numbers(node["vdd_domain"], where + ".vdd_domain");
    if (domain.size() != 2 || domain[1] <= domain[0])
        throw Error("CellDescription", where + ".vdd_domain must be [low, high]");
    process.vdd_low = domain[0];
    process.vdd_high = domain[1];
    const toml::array *validation = node["validation"].as_array();
    if (!validation || validation->empty())
        throw Error("CellDescription", where + ".validation is missing");
    for (const auto &item : *validation) {
        const auto pair = need_numbers(toml::node_view<const toml::node>(item), where + ".validation");
        if (pair.size() != 2)
            throw Error("CellDescription", where + ".validation entries are [VDD, T]");
        process.validation.push_back({point_name(name, pair[0], pair[1]), name, pair[0], pair[1]});
    }
    const auto from = need_numbers(node["validation_from"], where + ".validation_from");
    if (from.size() != 2 || from[0] < 1 || from[1] < 1 || from[0] != std::floor(from[0]) || from[1] != std::floor(from[1]))
        throw Error("CellDescription", where + ".validation_from must be [first index, first edge index], whole numbers from 1");
    process.validation_from = static_cast<int>(from[0]);
    process.validation_edge_from = static_cast<int>(from[1]);
    if (node["regression"]) {
        const toml::array *regression = node["regression"].as_array();
        if (!regression)
            throw Error("CellDescription", where + ".regression must be a list of [VDD, T]");
        for (const auto &item : *regression) {
            const auto pair = need_numbers(toml::node_view<const toml::node>(item), where + ".regression");
            if (pair.size() != 2)
                throw Error("CellDescription", where + ".regression entries are [VDD, T]");
            process.regression.push_back({point_name(name, pair[0], pair[1]), name, pair[0], pair[1]});
        }
    }
    return process;
}

// the validation points are the Halton draw over the training columns and rows, in its order
void check_drawn(const Process &process, double temp_low, double temp_high)
{
    DrawRule rule;
    rule.columns = process.training_vdd;
    rule.rows = process.training_temp;
    rule.vdd_low = process.vdd_low;
    rule.vdd_high = process.vdd_high;
    rule.temp_low = temp_low;
    rule.temp_high = temp_high;
    rule.first_index = process.validation_from;
    rule.first_edge_index = process.validation_edge_from;
    const auto drawn = draw_validation_points(rule);
    std::ostringstream expected;
    for (size_t k = 0; k < drawn.size(); ++k)
        expected << (k ? ", " : "") << "[" << drawn[k].vdd << ", " << drawn[k].temp << "]";
    bool same = drawn.size() == process.validation.size();
    for (size_t k = 0; same && k < drawn.size(); ++k)
        same = near(drawn[k].vdd, process.validation[k].vdd) && near(drawn[k].temp, process.validation[k].temp);
    if (!same)
        throw Error("CellDescription", "process." + process.name + ".validation differs from the drawing rule, which gives " +
                                           expected.str());
}

// validation points and specification corners stay off the training grid
void check_off_grid(const Process &process, const std::vector<Corner> &corners)
{
    std::vector<Corner> points = process.validation;
    points.insert(points.end(), process.regression.begin(), process.regression.end());
    for (const auto &corner : corners)
        if (corner.process == process.name)
            points.push_back(corner);
    for (const auto &point : points)
        for (const auto &training : process.training())
            if (near(point.vdd, training.vdd) && near(point.temp, training.temp))
                throw Error("CellDescription", point.name + " lies on the training grid of " + process.name);
}

// validation points lie in the voltage and temperature domains; a point's name is its own
void check_points(const Process &process, double temp_low, double temp_high)
{
    std::set<std::string> names;
    for (const auto &point : process.training())
        if (!names.insert(point.name).second)
            throw Error("CellDescription", "two training points of " + process.name + " take the name " + point.name);
    std::vector<Corner> points = process.validation;
    points.insert(points.end(), process.regression.begin(), process.regression.end());
    for (const auto &point : points) {
        std::ostringstream where;
        where << std::setprecision(10) << "validation point " << point.name << " (" << point.vdd << " V, " << point.temp << " C)";
        if (point.vdd < process.vdd_low - 1e-9 || point.vdd > process.vdd_high + 1e-9) {
            where << " lies outside the voltage domain of " << process.name << ", " << process.vdd_low << " to "
                  << process.vdd_high << " V";
            throw Error("CellDescription", where.str());
        }
        if (point.temp < temp_low - 1e-9 || point.temp > temp_high + 1e-9) {
            where << " lies outside the temperature domain, " << temp_low << " to " << temp_high << " C";
            throw Error("CellDescription", where.str());
        }
        if (!names.insert(point.name).second) {
            where << " takes a name that another point of " << process.name << " has";
            throw Error("CellDescription", where.str());
        }
    }
}

}  // namespace

Project load_project(const std::string &root, const std::string &description)
{
    Project project;
    project.root = root;
    const toml::table table = parse_toml(project.path(description), "CellDescription");
    const toml::node_view<const toml::node> library(table["library"].node());
    project.library_name = need_string(library["name"], "library.name");
    project.limits = need_string(library["limits"], "library.limits");
    project.kit = find_kit(need_string(library["kit"], "library.kit"), need_string(library["cell_library"], "library.cell_library"));
    project.corners = read_corners(project.path(project.limits));

    if (const toml::array *direct = library["direct_corners"].as_array())
        for (const auto &item : *direct) {
            const std::string name = item.value_or(std::string());
            project.corner(name);
            project.direct_corners.push_back(name);
        }
    if (library["temperature_domain"]) {
        const auto range = need_numbers(library["temperature_domain"], "library.temperature_domain");
        if (range.size() != 2 || range[1] <= range[0])
            throw Error("CellDescription", "library.temperature_domain must be [low, high]");
        project.temp_low = range[0];
        project.temp_high = range[1];
    }
    if (library["extrapolated_above"])
        project.extrapolated_above = need_finite(library["extrapolated_above"], "library.extrapolated_above", "CellDescription");
    if (const toml::table *processes = table["process"].as_table())
        for (const auto &[name, node] : *processes) {
            Process process = read_process(std::string(name.str()), toml::node_view<const toml::node>(node));
            check_off_grid(process, project.corners);
            check_points(process, project.temp_low, project.temp_high);
            check_drawn(process, project.temp_low, project.temp_high);
            project.processes[process.name] = process;
        }

    if (const toml::table *headers = library["kit_liberty"].as_table())
        for (const auto &[process, file] : *headers)
            project.kit_liberty[std::string(process.str())] = file.value_or(std::string());

    const toml::array *supplies = table["supply"].as_array();
    if (!supplies)
        throw Error("CellDescription", "no supplies described");
    for (const auto &item : *supplies) {
        const toml::node_view<const toml::node> node(item);
        Supply supply;
        supply.name = need_string(node["name"], "supply.name");
        supply.pg_type = need_string(node["pg_type"], "supply " + supply.name + ".pg_type");
        static const std::set<std::string> pg_types = {"primary_power", "primary_ground", "backup_power", "backup_ground",
                                                       "internal_power", "internal_ground", "nwell", "pwell",
                                                       "deepnwell", "deeppwell"};
        if (!pg_types.count(supply.pg_type))
            throw Error("CellDescription", "supply " + supply.name + " has pg_type " + supply.pg_type + ", which Liberty does not know");
        supply.related_bias = node["related_bias"].value_or(std::string());
        const std::string level = need_string(node["level"], "supply " + supply.name + ".level");
        if (level != "vdd" && level != "0")
            throw Error("CellDescription", "supply " + supply.name + " has level " + level);
        supply.at_vdd = level == "vdd";
        project.supplies.push_back(supply);
    }

    const toml::array *cells = table["cell"].as_array();
    if (!cells)
        throw Error("CellDescription", "no cells described");
    for (const auto &item : *cells) {
        const toml::table *entry = item.as_table();
        if (!entry)
            throw Error("CellDescription", "a [[cell]] entry is not a table");
        Cell cell = read_cell(*entry, project.supplies);
        const toml::node_view<const toml::node> cell_node(*entry);
        if (const toml::table *inversion = cell_node["inversion"].as_table()) {
            const toml::node_view<const toml::node> inversion_node(*inversion);
            cell.inversion_slew = need_finite(inversion_node["slew"], "cell " + cell.name + " inversion.slew", "CellDescription");
            cell.inversion_load = need_finite(inversion_node["load"], "cell " + cell.name + " inversion.load", "CellDescription");
            if (!(cell.inversion_slew > 0) || !(cell.inversion_load > 0))
                throw Error("CellDescription", "cell " + cell.name + " has an inversion entry that is not positive");
        }
        if (const toml::table *grids = cell_node["grid"].as_table())
            for (const auto &[process, grid] : *grids) {
                if (!project.processes.count(std::string(process.str())))
                    throw Error("CellDescription", "cell " + cell.name + " names a grid of process " + std::string(process.str()) +
                                                       ", which is not described");
                cell.start_grids[std::string(process.str())] =
                    read_start_grid(cell, std::string(process.str()), toml::node_view<const toml::node>(grid));
            }
        for (const auto &other : project.cells)
            if (other.name == cell.name)
                throw Error("CellDescription", "cell " + cell.name + " is described twice");
        cell.ports = read_ports(project.kit.netlist(), cell.name);
        cell.area = read_area(project.kit.lef(), cell.name);
        for (const auto &pin : cell.pins)
            if (std::find(cell.ports.begin(), cell.ports.end(), pin.name) == cell.ports.end())
                throw Error("CellDescription", cell.name + " pin " + pin.name + " is not a port of the kit netlist");
        for (const auto &supply : cell.supplies)
            if (std::find(cell.ports.begin(), cell.ports.end(), supply.name) == cell.ports.end())
                throw Error("CellDescription", cell.name + " supply " + supply.name + " is not a port of the kit netlist");
        project.cells.push_back(cell);
    }
    return project;
}

}  // namespace amtis
