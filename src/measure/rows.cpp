#include "measure/characteriser.h"

#include "common/logic.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "strike/qcrit.h"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace amtis {

namespace {

// ngspice wants seconds and farads in the commands
std::string ns(double value) { return spice_number(value * 1e-9); }

std::string pf(double value) { return spice_number(value * 1e-12); }

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double need(const std::map<std::string, double> &values, const std::string &name)
{
    auto found = values.find(lower(name));
    if (found == values.end())
        throw Error("Measurement", "ngspice gave no value for " + name);
    return found->second;
}

bool output_rises_first(const Arc &arc) { return arc.sense != "negative_unate"; }

}  // namespace

std::string dc_pulse(double level) { return "[ " + held_pulse(level) + " ]"; }


bool near_rail(double level, double rail, double vdd, double fraction) { return std::fabs(level - rail) <= fraction * vdd; }


Characteriser::Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                             const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                             Session &session)
    : Characteriser(project, cell, points, thresholds, settings, session, nullptr)
{
}

Characteriser::Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                             const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                             Session &session, Circuits *circuits)
    : project_(project), cell_(cell), points_(points), thresholds_(thresholds), settings_(settings), session_(session)
{
    if (!circuits) {
        owned_ = std::make_unique<Circuits>(session, bench_vdd);
        circuits = owned_.get();
    }
    circuits_ = circuits;
    if (points_.empty())
        throw Error("Characterise", "no points to characterise " + cell.name + " at");
    for (const auto &point : points_) {
        if (!circuits_->has("bench", cell.name, point.process))
            throw Error("Characterise", "session has no circuit for process " + point.process);
        if (!thresholds_.count(point.process))
            throw Error("Characterise", "no kit thresholds for process " + point.process);
    }
}

Characteriser::~Characteriser() = default;

void Characteriser::select(const Corner &point)
{
    circuits_->select(circuits_->find("bench", cell_.name, point.process), point.vdd, point.temp, vdd_sources(cell_));
    current_ = point;
}

int Characteriser::instances() const { return row_instances(cell_, current().process, settings_); }

double Characteriser::hold_for(double load) const
{
    const Thresholds &t = thresholds_.at(current().process);
    const double per_pf = ns_per_pf_ > 0 ? ns_per_pf_ : 20.0;
    return hold_after(settings_, per_pf * load, t);
}

double Characteriser::hold_for_row(size_t arc_index, const std::vector<double> &loads) const
{
    const auto found = reached_.find({current().name, arc_index, loads.back()});
    if (!settings_.hold_from_reached || found == reached_.end())
        return hold_for(loads.back());
    double largest = found->second;
    for (double load : loads) {
        const auto other = reached_.find({current().name, arc_index, load});
        if (other != reached_.end())
            largest = std::max(largest, other->second);
    }
    return hold_after(settings_, largest, thresholds_.at(current().process));
}

std::vector<EdgeValues> Characteriser::row(const Arc &arc, double slew, const std::vector<double> &loads, double hold)
{
    // a hold that only just passes the 2% check still moves the second edge's delay by about 1%, so a
    // row that needed a longer hold is taken from one more run with the hold doubled again
    for (int attempt = 0;; ++attempt) {
        try {
            const auto edges = row_once(arc, slew, loads, hold);
            return attempt == 0 ? edges : row_once(arc, slew, loads, 2 * hold);
        } catch (const Error &error) {
            if (error.name() != "Settle" || attempt >= settings_.settle_retries)
                throw;
            hold *= 2;
        }
    }
}

std::vector<EdgeValues> Characteriser::row_once(const Arc &arc, double slew, const std::vector<double> &loads, double hold)
{
    const Corner &point = current();
    const Thresholds &t = thresholds_.at(point.process);
    const double vdd = point.vdd;
    const std::string out_pin = arc.to;
    const int instances = this->instances();
    if (loads.empty() || static_cast<int>(loads.size()) > instances)
        throw Error("Characterise", "a row holds 1 to " + std::to_string(instances) + " loads");

    // input ramp: full swing over slew / (upper - lower), times the derate
    const double ramp = slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double fall_ramp = slew * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    const double start = settings_.start_delay;
    const double second_edge = start + ramp + hold;
    const double stop = start + ramp + fall_ramp + 2 * hold;

    std::string commands;
    for (const auto &pin : cell_.inputs()) {
        std::string pulse;
        if (pin == arc.from)
            pulse = "[ 0 " + spice_number(vdd) + " " + ns(start) + " " + ns(ramp) + " " + ns(fall_ramp) + " " + ns(hold) + " " +
                    ns(2 * stop) + " ]";
        else
            pulse = dc_pulse(arc.side.count(pin) ? arc.side.at(pin) * vdd : 0.0);
        commands += "alter @" + input_source(pin) + "[pulse] = " + pulse + "\n";
        commands += "alter @" + capacitance_source(pin) + "[pulse] = " + dc_pulse(0) + "\n";
    }
    for (int k = 0; k < instances; ++k) {
        const double load = k < static_cast<int>(loads.size()) ? loads[k] : settings_.load_low;
        for (const auto &output : cell_.outputs())
            commands += "alter " + load_name(k, output) + " = " + pf(load) + "\n";
    }
    session_.run(commands);
    std::ostringstream note;
    note << "row " << point.name << " " << arc.from << " slew " << slew << " loads " << loads.size() << " top " << loads.back()
         << " hold " << hold << " stop " << stop;
    session_.note(note.str());
    // the search and the table rows at the top slew must agree within the search tolerance (1 ps), which
    // the coarser step of the other rows does not hold on a 1.5 ns edge
    const double max_step = slew >= t.max_transition ? settings_.top_slew_max_step : settings_.max_step;
    session_.analyse("tran 1e-12 " + ns(stop) + " 0 " + ns(max_step), point.temp);
    ++transients_;

    const bool rises_first = output_rises_first(arc);
    const std::string in = "v(" + input_node(arc.from) + ")";
    // the input rises first; a negative-unate output falls on that edge
    const std::string in_for_out_rise = rises_first ? "rise=1" : "fall=1";
    const std::string in_for_out_fall = rises_first ? "fall=1" : "rise=1";
    const double in_level_for_out_rise = (rises_first ? t.input_rise : t.input_fall) * vdd;
    const double in_level_for_out_fall = (rises_first ? t.input_fall : t.input_rise) * vdd;

    commands.clear();
    std::set<std::string> edges;
    for (size_t k = 0; k < loads.size(); ++k) {
        const std::string out = "v(" + output_node(static_cast<int>(k), out_pin) + ")";
        const std::string id = std::to_string(k);
        for (const char *name : {"dr", "df", "tr", "tf"})
            edges.insert(name + id);
        commands += "meas tran dr" + id + " trig " + in + " val=" + spice_number(in_level_for_out_rise) + " " + in_for_out_rise +
                    " targ " + out + " val=" + spice_number(t.output_rise * vdd) + " rise=1\n";
        commands += "meas tran df" + id + " trig " + in + " val=" + spice_number(in_level_for_out_fall) + " " + in_for_out_fall +
                    " targ " + out + " val=" + spice_number(t.output_fall * vdd) + " fall=1\n";
        commands += "meas tran tr" + id + " trig " + out + " val=" + spice_number(t.slew_lower_rise * vdd) + " rise=1 targ " + out +
                    " val=" + spice_number(t.slew_upper_rise * vdd) + " rise=1\n";
        commands += "meas tran tf" + id + " trig " + out + " val=" + spice_number(t.slew_upper_fall * vdd) + " fall=1 targ " + out +
                    " val=" + spice_number(t.slew_lower_fall * vdd) + " fall=1\n";
        commands += "meas tran sa" + id + " find " + out + " at=" + ns(start) + "\n";
        commands += "meas tran sb" + id + " find " + out + " at=" + ns(second_edge) + "\n";
        commands += "meas tran sc" + id + " find " + out + " at=" + ns(stop - 0.001) + "\n";
    }
    commands += "destroy all";

    // an edge that does not complete within the run is a row that did not settle, which row() runs
    // again with a longer hold
    const std::string output = session_.run(commands, edges);
    const auto failed = Session::failed_measurements(output);
    if (!failed.empty()) {
        std::ostringstream message;
        message << cell_.name << " " << arc.from << " to " << arc.to << " at " << point.name << ", slew " << slew << " ns, hold "
                << hold << " ns: the edge measurement " << *failed.begin() << " found no crossing within the run";
        throw Error("Settle", message.str());
    }
    const auto values = Session::values(output);

    std::vector<EdgeValues> result;
    const double low_level = 0, high_level = vdd;
    const double first_level = rises_first ? high_level : low_level;
    const double other_level = rises_first ? low_level : high_level;
    for (size_t k = 0; k < loads.size(); ++k) {
        const std::string id = std::to_string(k);
        const double levels[3] = {need(values, "sa" + id), need(values, "sb" + id), need(values, "sc" + id)};
        const double wanted[3] = {other_level, first_level, other_level};
        for (int s = 0; s < 3; ++s)
            if (!near_rail(levels[s], wanted[s], vdd, settings_.settle_fraction)) {
                std::ostringstream message;
                message << cell_.name << " " << arc.from << " to " << arc.to << " at " << point.name << ", slew " << slew
                        << " ns, load " << loads[k] << " pF: output at " << levels[s] << " V, not settled at "
                        << wanted[s] << " V before " << (s == 0 ? "the first edge" : s == 1 ? "the second edge" : "the end");
                throw Error("Settle", message.str());
            }
        EdgeValues edge;
        edge.cell_rise = need(values, "dr" + id) * 1e9;
        edge.cell_fall = need(values, "df" + id) * 1e9;
        edge.rise_transition = need(values, "tr" + id) * 1e9 / t.slew_derate;
        edge.fall_transition = need(values, "tf" + id) * 1e9 / t.slew_derate;
        if (edge.rise_transition <= 0 || edge.fall_transition <= 0)
            throw Error("Measurement", cell_.name + ": non-positive transition at " + point.name);
        result.push_back(edge);
    }
    return result;
}

PinCapacitance Characteriser::capacitance(const std::string &pin)
{
    const Corner &point = current();
    const Thresholds &t = thresholds_.at(point.process);
    const double vdd = point.vdd;
    std::map<std::string, int> side;
    for (const auto &arc : cell_.arcs)
        if (arc.from == pin && arc.type == "combinational") {
            side = arc.side;
            break;
        }

    const double ramp = settings_.capacitance_slew * t.slew_derate / (t.slew_upper_rise - t.slew_lower_rise);
    const double fall_ramp = settings_.capacitance_slew * t.slew_derate / (t.slew_upper_fall - t.slew_lower_fall);
    const double hold = hold_for(settings_.capacitance_load);
    const double start = settings_.start_delay;
    const double stop = start + ramp + fall_ramp + 2 * hold;

    std::string commands;
    for (const auto &input : cell_.inputs()) {
        commands += "alter @" + input_source(input) + "[pulse] = " + dc_pulse(0) + "\n";
        std::string pulse;
        if (input == pin)
            pulse = "[ 0 " + spice_number(vdd) + " " + ns(start) + " " + ns(ramp) + " " + ns(fall_ramp) + " " + ns(hold) + " " +
                    ns(2 * stop) + " ]";
        else
            pulse = dc_pulse(side.count(input) ? side.at(input) * vdd : 0.0);
        commands += "alter @" + capacitance_source(input) + "[pulse] = " + pulse + "\n";
    }
    for (const auto &output : cell_.outputs())
        commands += "alter " + capacitance_load_name(output) + " = " + pf(settings_.capacitance_load) + "\n";
    session_.run(commands);
    session_.note("capacitance " + point.name + " " + pin + " stop " + std::to_string(stop));
    session_.analyse("tran 1e-12 " + ns(stop) + " 0 " + ns(settings_.capacitance_max_step), point.temp);

    const std::string current_vector = "i(" + capacitance_source(pin) + ")";
    const double middle = start + ramp + hold;
    commands = "meas tran qr integ " + current_vector + " from=" + ns(start) + " to=" + ns(middle) + "\n";
    commands += "meas tran qf integ " + current_vector + " from=" + ns(middle) + " to=" + ns(stop) + "\n";
    commands += "destroy all";
    const auto values = Session::values(session_.run(commands));

    // the source delivers the rising charge, so its branch current is negative then
    PinCapacitance result;
    result.rise = -need(values, "qr") / vdd * 1e12;
    result.fall = need(values, "qf") / vdd * 1e12;
    if (result.rise <= 0 || result.fall <= 0) {
        std::ostringstream message;
        message << cell_.name << " pin " << pin << " at " << point.name << ": charge gives " << result.rise << " pF rising and "
                << result.fall << " pF falling";
        throw Error("Capacitance", message.str());
    }
    return result;
}

void Characteriser::rail_check(std::vector<ResultRow> &rows)
{
    const Corner nominal{"rail", "tt", 1.80, 25};
    select(nominal);
    const auto inputs = cell_.inputs();
    const double vdd = nominal.vdd;
    for (unsigned state = 0; state < (1u << inputs.size()); ++state) {
        std::map<std::string, int> levels;
        for (size_t i = 0; i < inputs.size(); ++i)
            levels[inputs[i]] = (state >> i) & 1u;
        if (!cell_.latch_enable.empty() && levels[cell_.latch_enable] == 0)
            continue;

        std::string commands;
        std::string label;
        for (const auto &input : inputs) {
            commands += "alter @" + input_source(input) + "[pulse] = " + dc_pulse(levels[input] * vdd) + "\n";
            label += (label.empty() ? "" : " ") + input + "=" + std::to_string(levels[input]);
        }
        session_.run(commands);
        session_.analyse("op", nominal.temp);
        std::string print = "print";
        for (const auto &output : cell_.outputs())
            print += " v(" + output_node(0, output) + ")";
        const auto values = Session::values(session_.run(print + "\ndestroy all"));

        for (const auto &output : cell_.outputs()) {
            const Pin &pin = *cell_.pin(output);
            const bool high = cell_.latch_enable.empty() ? evaluate_function(pin.function, levels)
                                                         : levels.at(cell_.latch_data) != 0;
            const double level = need(values, "v(" + output_node(0, output) + ")");
            const double rail = high ? vdd : 0.0;
            rows.push_back({nominal.name, "rail", output, label, 0, 0, level});
            if (!near_rail(level, rail, vdd, settings_.rail_fraction)) {
                std::ostringstream message;
                message << cell_.name << " output " << output << " sits at " << level << " V for " << label << ", not within "
                        << settings_.rail_fraction * 100 << "% of " << (high ? pin.related_power : pin.related_ground) << " ("
                        << rail << " V) at tt, 1.80 V, 25 C";
                throw Error("RailCheck", message.str());
            }
        }
    }
}

std::vector<Arc> Characteriser::timing_arcs() const { return cell_.timing_arcs(); }

}  // namespace amtis
