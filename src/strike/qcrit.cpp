#include "strike/qcrit.h"

#include "common/model.h"
#include "spice/circuits.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"
#include "common/search.h"
#include "strike/pulse.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace amtis {

namespace {

std::string id(std::size_t k) { return std::to_string(k); }

std::string struck_node(std::size_t k, const std::string &pin) { return "s" + id(k) + "_" + spice_name(pin); }

const double pi = 3.14159265358979323846;

void check_pulse(const StrikePulse &pulse)
{
    if (pulse.shape == "I1") {
        if (!(pulse.tb > 0) || !(pulse.ta > pulse.tb))
            throw Error("Pulse", "I1 needs ta > tb > 0, not ta " + spice_number(pulse.ta) + " ps and tb " + spice_number(pulse.tb) + " ps");
    } else if (pulse.shape == "I2") {
        if (!(pulse.tau > 0))
            throw Error("Pulse", "I2 needs tau > 0, not " + spice_number(pulse.tau) + " ps");
    } else {
        throw Error("Pulse", "unknown pulse shape '" + pulse.shape + "'");
    }
}

double need(const std::map<std::string, double> &values, const std::string &name)
{
    auto found = values.find(spice_name(name));
    if (found == values.end())
        throw Error("Measurement", "ngspice gave no value for " + name);
    return found->second;
}

}  // namespace

double qcrit_threshold(double vdd) { return 0.5 * vdd; }

namespace {

// a transient of every instance at the charges given, each margin logged against its instance
class Evaluator {
public:
    Evaluator(const StrikeMargins &margins, std::vector<QcritResult> &results) : margins_(margins), results_(results) {}

    std::vector<double> operator()(const std::vector<double> &charges) const
    {
        const std::size_t count = results_.size();
        const std::vector<double> values = margins_(charges);
        if (values.size() != count)
            throw Error("Measurement", "strike run gave " + std::to_string(values.size()) + " margins for " +
                                           std::to_string(count) + " instances");
        for (std::size_t k = 0; k < count; ++k) {
            if (!std::isfinite(values[k]))
                throw Error("Measurement", "strike run gave no finite margin for instance " + id(k));
            results_[k].log.push_back({charges[k], values[k]});
            if (values[k] >= 0)
                ++results_[k].no_capture;
        }
        return values;
    }

private:
    const StrikeMargins &margins_;
    std::vector<QcritResult> &results_;
};

double most_charge(const QcritLimits &limits) { return limits.start * std::pow(2.0, limits.expansions); }

// Brent steps on every bracket, side by side
void narrow(const Evaluator &evaluate, const std::vector<Bracket> &brackets, const QcritLimits &limits,
            std::vector<QcritResult> &results)
{
    const std::size_t count = brackets.size();
    std::vector<BrentSearch> searches;
    for (std::size_t k = 0; k < count; ++k)
        searches.emplace_back(brackets[k], limits.tolerance, 0.0, limits.steps);
    for (;;) {
        std::vector<double> charges(count, 0.0);
        bool any = false;
        for (std::size_t k = 0; k < count; ++k)
            if (!searches[k].done()) {
                charges[k] = searches[k].next();
                any = true;
            }
        if (!any)
            break;
        const std::vector<double> values = evaluate(charges);
        for (std::size_t k = 0; k < count; ++k)
            if (!searches[k].done())
                searches[k].feed(values[k]);
    }
    for (std::size_t k = 0; k < count; ++k) {
        const SearchResult found = searches[k].result();
        results[k].qcrit = found.x;
        results[k].steps = found.steps;
    }
}

}  // namespace

std::vector<QcritResult> search_qcrit(const StrikeMargins &margins, std::size_t count, const QcritLimits &limits)
{
    std::vector<QcritResult> results(count);
    const Evaluator evaluate(margins, results);

    // bracket ends
    std::vector<Bracket> brackets(count);
    const std::vector<double> at_zero = evaluate(std::vector<double>(count, 0.0));
    for (std::size_t k = 0; k < count; ++k) {
        if (at_zero[k] <= 0)
            throw Error("QcritBracket", "instance " + id(k) + " is upset with no charge (margin " + spice_number(at_zero[k]) + " V)");
        brackets[k] = {0.0, at_zero[k], limits.start, 0.0};
    }
    std::vector<bool> open(count, true);
    for (int expansion = 0;; ++expansion) {
        std::vector<double> charges(count, 0.0);
        for (std::size_t k = 0; k < count; ++k)
            if (open[k])
                charges[k] = brackets[k].high;
        const std::vector<double> values = evaluate(charges);
        bool any = false;
        for (std::size_t k = 0; k < count; ++k) {
            if (!open[k])
                continue;
            if (values[k] < 0) {
                brackets[k].f_high = values[k];
                open[k] = false;
                continue;
            }
            if (expansion == limits.expansions)
                throw Error("QcritBracket", "instance " + id(k) + " is not upset at " + spice_number(brackets[k].high) + " fC");
            brackets[k].low = brackets[k].high;
            brackets[k].f_low = values[k];
            brackets[k].high *= 2;
            any = true;
        }
        if (!any)
            break;
    }
    narrow(evaluate, brackets, limits, results);
    return results;
}

std::vector<QcritResult> search_qcrit_from(const StrikeMargins &margins, const std::vector<double> &starts,
                                           const QcritLimits &limits)
{
    const std::size_t count = starts.size();
    if (std::none_of(starts.begin(), starts.end(), [](double start) { return start > 0; }))
        return search_qcrit(margins, count, limits);
    for (std::size_t k = 0; k < count; ++k)
        if (!(starts[k] > 0))
            throw Error("QcritBracket", "instance " + id(k) + " has no start, and the others have one");

    std::vector<QcritResult> results(count);
    const Evaluator evaluate(margins, results);
    std::vector<Bracket> brackets(count);
    std::vector<double> step(count);
    for (std::size_t k = 0; k < count; ++k) {
        step[k] = 0.05 * starts[k];
        brackets[k].low = starts[k] - step[k];
        brackets[k].high = starts[k] + step[k];
    }

    // both ends simulated, each in one transient for every instance
    std::vector<double> lows(count), highs(count);
    for (std::size_t k = 0; k < count; ++k) {
        lows[k] = brackets[k].low;
        highs[k] = brackets[k].high;
    }
    const std::vector<double> at_low = evaluate(lows);
    const std::vector<double> at_high = evaluate(highs);
    for (std::size_t k = 0; k < count; ++k) {
        brackets[k].f_low = at_low[k];
        brackets[k].f_high = at_high[k];
    }

    // an end that does not hold the crossing moves out, and the other end takes its place
    for (;;) {
        std::vector<double> charges(count, 0.0);
        std::vector<int> side(count, 0);
        bool any = false;
        for (std::size_t k = 0; k < count; ++k) {
            Bracket &b = brackets[k];
            if (b.f_low >= 0 && b.f_high < 0)
                continue;
            if (b.f_low < 0 && b.f_high >= 0)
                throw Error("QcritBracket", "instance " + id(k) + " is upset at " + spice_number(b.low) + " fC and not at " +
                                               spice_number(b.high) + " fC");
            step[k] *= 2;
            if (b.f_low < 0) {
                if (b.low <= 0)
                    throw Error("QcritBracket", "instance " + id(k) + " is upset with no charge (margin " + spice_number(b.f_low) +
                                                   " V)");
                b.high = b.low;
                b.f_high = b.f_low;
                b.low = std::max(0.0, starts[k] - step[k]);
                charges[k] = b.low;
                side[k] = -1;
            } else {
                if (b.high >= most_charge(limits))
                    throw Error("QcritBracket", "instance " + id(k) + " is not upset at " + spice_number(b.high) + " fC");
                b.low = b.high;
                b.f_low = b.f_high;
                b.high = std::min(most_charge(limits), starts[k] + step[k]);
                charges[k] = b.high;
                side[k] = 1;
            }
            any = true;
        }
        if (!any)
            break;
        const std::vector<double> values = evaluate(charges);
        for (std::size_t k = 0; k < count; ++k) {
            if (side[k] < 0)
                brackets[k].f_low = values[k];
            else if (side[k] > 0)
                brackets[k].f_high = values[k];
        }
    }
    narrow(evaluate, brackets, limits, results);
    return results;
}

std::size_t nearest_point(const Corner &point, const std::vector<Corner> &searched, double vdd_span, double temp_span)
{
    if (!(vdd_span > 0) || !(temp_span > 0))
        throw Error("QcritBracket", "the spans of the neighbour distance must be positive");
    std::size_t pick = searched.size();
    double least = 0;
    for (std::size_t i = 0; i < searched.size(); ++i) {
        if (searched[i].process != point.process)
            continue;
        const double dv = (searched[i].vdd - point.vdd) / vdd_span, dt = (searched[i].temp - point.temp) / temp_span;
        const double distance = dv * dv + dt * dt;
        if (pick == searched.size() || distance < least) {
            pick = i;
            least = distance;
        }
    }
    return pick;
}

const std::vector<StrikePulse> &nominal_pulses()
{
    static const std::vector<StrikePulse> pulses = [] {
        const double ta = 100, tb = 5;
        return std::vector<StrikePulse>{{"I1", ta, tb, 0}, {"I2", 0, 0, tau_of(refit_tau().fit, ta, tb)}};
    }();
    return pulses;
}

QcritInstances qcrit_instances()
{
    QcritInstances instances;
    for (double load : qcrit_loads())
        for (const auto &pulse : nominal_pulses()) {
            instances.shapes.push_back(pulse.shape);
            instances.loads.push_back(load);
            instances.pulses.push_back(pulse);
        }
    return instances;
}

const std::vector<QcritGroup> &qcrit_groups()
{
    static const std::vector<QcritGroup> groups = [] {
        QcritLimits light, heavy;
        light.max_step = 0.002;
        light.stop = 0.35;
        heavy.max_step = 0.001;
        heavy.stop = 0.45;
        return std::vector<QcritGroup>{{"qcrit", {0.002, 0.005, 0.010, 0.020}, light}, {"qcrit_heavy", {0.050}, heavy}};
    }();
    return groups;
}

QcritInstances group_instances(const QcritGroup &group)
{
    const QcritInstances all = qcrit_instances();
    QcritInstances instances;
    for (std::size_t k = 0; k < all.loads.size(); ++k)
        if (std::find(group.loads.begin(), group.loads.end(), all.loads[k]) != group.loads.end()) {
            instances.shapes.push_back(all.shapes[k]);
            instances.loads.push_back(all.loads[k]);
            instances.pulses.push_back(all.pulses[k]);
        }
    if (instances.loads.empty())
        throw Error("Pulse", "Qcrit group " + group.kind + " holds no load of the Qcrit axis");
    return instances;
}

const std::vector<double> &qcrit_loads()
{
    static const std::vector<double> loads = {0.002, 0.005, 0.010, 0.020, 0.050};
    return loads;
}

Bench make_strike_bench(const Project &project, const Cell &cell, const std::string &kind, const std::string &process,
                        double vdd, const std::vector<std::string> &shapes, double strike_start, const std::string &models,
                        const std::string &netlist)
{
    if (models.empty() != netlist.empty())
        throw Error("Deck", "a strike circuit on its own models needs both the models and the netlist");
    if (cell.strike_node.empty())
        throw Error("CellDescription", cell.name + " has no strike node");
    if (shapes.empty())
        throw Error("Pulse", "a strike circuit needs at least one instance");
    const Pin &struck = *cell.pin(cell.strike_node);
    const std::string ground = spice_name(struck.related_ground);

    std::string supplies;
    for (const auto &supply : cell.supplies)
        supplies += supply_source(supply.name) + " " + spice_name(supply.name) + " 0 dc " + (supply.at_vdd ? "{vsup}" : "0") + "\n";

    std::string inputs;
    for (const auto &[pin, level] : cell.strike_state)
        inputs += "vs_" + spice_name(pin) + " sin_" + spice_name(pin) + " 0 dc " + (level ? "{vsup}" : "0") + "\n";

    auto held = [&](const std::string &name, const std::string &prefix) {
        return instance_line(cell, name, [&](const Pin &pin) {
            return (pin.direction == "input" ? "sin_" : prefix) + spice_name(pin.name);
        });
    };

    // I1 is eq. 2 and I2 eq. 3 of the paper, in fC and ps, so the current comes out in mA
    std::string instances;
    for (std::size_t k = 0; k < shapes.size(); ++k) {
        const std::string node = struck_node(k, cell.strike_node);
        const std::string elapsed = "max(time-{tstrike},0)*1e12";
        instances += held("x" + id(k), "s" + id(k) + "_");
        for (const auto &output : cell.outputs())
            instances += "cs" + id(k) + "_" + spice_name(output) + " " + struck_node(k, output) + " 0 1f\n";
        instances += "vq" + id(k) + " q" + id(k) + " 0 dc 0\n";
        instances += "vsense" + id(k) + " " + node + " i" + id(k) + " dc 0\n";
        if (shapes[k] == "I1") {
            instances += "vta" + id(k) + " ta" + id(k) + " 0 dc 100\n";
            instances += "vtb" + id(k) + " tb" + id(k) + " 0 dc 5\n";
            instances += "bstrike" + id(k) + " i" + id(k) + " " + ground + " i=v(q" + id(k) + ")*1e-3/(v(ta" + id(k) +
                         ")-v(tb" + id(k) + "))*(exp(-" + elapsed + "/v(ta" + id(k) + "))-exp(-" + elapsed + "/v(tb" +
                         id(k) + ")))\n";
        } else if (shapes[k] == "I2") {
            instances += "vtau" + id(k) + " tau" + id(k) + " 0 dc 100\n";
            instances += "bstrike" + id(k) + " i" + id(k) + " " + ground + " i=2*v(q" + id(k) + ")*1e-3/(v(tau" + id(k) +
                         ")*" + spice_number(std::sqrt(pi)) + ")*sqrt(" + elapsed + "/v(tau" + id(k) + "))*exp(-" + elapsed +
                         "/v(tau" + id(k) + "))\n";
        } else {
            throw Error("Pulse", "unknown pulse shape '" + shapes[k] + "'");
        }
    }

    std::string capacitance = held("xcout", "cout_");
    for (const auto &output : cell.outputs())
        if (output != cell.strike_node)
            capacitance += "ccout_" + spice_name(output) + " cout_" + spice_name(output) + " 0 1f\n";
    capacitance += "vcout cout_" + spice_name(cell.strike_node) + " 0 dc {vsup} ac 1\n";

    Bench bench;
    bench.process = process;
    const std::string cell_netlist =
        !netlist.empty() ? netlist : cell.netlist.empty() ? project.kit.netlist() : project.path(cell.netlist);
    const std::string models_line =
        models.empty() ? ".lib \"" + project.kit.models() + "\" " + process : ".include \"" + models + "\"";
    const std::string template_path = project.path("decks/strike.cir");
    bench.text = render(read_text(template_path),
                        {{"kind", kind},
                         {"cell", cell.name},
                         {"process", process},
                         {"models", models_line},
                         {"netlist", cell_netlist},
                         {"vdd", spice_number(vdd)},
                         {"strike_start", spice_number(strike_start * 1e-9)},
                         {"supplies", supplies},
                         {"inputs", inputs},
                         {"instances", instances},
                         {"capacitance", capacitance}},
                        template_path);
    bench.title = bench.text.substr(0, bench.text.find('\n'));
    return bench;
}

Striker::Striker(const Cell &cell, const std::string &kind, const std::vector<std::string> &shapes,
                 const QcritLimits &limits, Session &session, Circuits &circuits)
    : cell_(cell), kind_(kind), shapes_(shapes), limits_(limits), session_(session), circuits_(circuits)
{
}

void Striker::select(const Corner &point)
{
    std::vector<std::string> sources = vdd_sources(cell_);
    for (const auto &[pin, level] : cell_.strike_state)
        if (level)
            sources.push_back("vs_" + spice_name(pin));
    sources.push_back("vcout");
    circuits_.select(circuits_.find(kind_, cell_.name, point.process), point.vdd, point.temp, sources);
}

void Striker::prepare(const std::vector<double> &loads, const std::vector<StrikePulse> &pulses)
{
    if (loads.size() != shapes_.size() || pulses.size() != shapes_.size())
        throw Error("Pulse", "the strike circuit holds " + std::to_string(shapes_.size()) + " instances");
    std::string commands;
    for (std::size_t k = 0; k < shapes_.size(); ++k) {
        check_pulse(pulses[k]);
        if (pulses[k].shape != shapes_[k])
            throw Error("Pulse", "instance " + id(k) + " is " + shapes_[k] + ", not " + pulses[k].shape);
        if (!(loads[k] >= 0))
            throw Error("Pulse", "instance " + id(k) + " has load " + spice_number(loads[k]) + " pF");
        commands += "alter cs" + id(k) + "_" + spice_name(cell_.strike_node) + " = " + spice_number(loads[k] * 1e-12) + "\n";
        if (pulses[k].shape == "I1")
            commands += "alter vta" + id(k) + " dc = " + spice_number(pulses[k].ta) + "\nalter vtb" + id(k) + " dc = " +
                        spice_number(pulses[k].tb) + "\n";
        else
            commands += "alter vtau" + id(k) + " dc = " + spice_number(pulses[k].tau) + "\n";
    }
    session_.run(commands);
}

std::string Striker::transient(const std::vector<StrikePulse> &pulses) const
{
    double longest = 0, step = limits_.max_step;
    for (const auto &pulse : pulses) {
        if (pulse.shape == "I1") {
            longest = std::max(longest, pulse.ta);
            step = std::min(step, pulse.tb / 2 * 1e-3);
        } else {
            longest = std::max(longest, pulse.tau);
            step = std::min(step, pulse.tau / 10 * 1e-3);
        }
    }
    const double stop = limits_.strike_start + (limits_.stop > 0 ? limits_.stop : std::max(0.5, 10 * longest * 1e-3));
    return "tran " + spice_number(step * 1e-9) + " " + spice_number(stop * 1e-9) + " 0 " + spice_number(step * 1e-9);
}

std::vector<double> Striker::run_margins(const Corner &point, const std::string &analysis, const std::vector<double> &charges)
{
    std::string commands;
    for (std::size_t k = 0; k < charges.size(); ++k)
        commands += "alter vq" + id(k) + " dc = " + spice_number(charges[k]) + "\n";
    session_.run(commands);
    session_.analyse(analysis, point.temp);

    // an output that is not upset never crosses the threshold, so tup may fail: a no-capture step
    const double threshold = qcrit_threshold(point.vdd);
    const std::string start = spice_number(limits_.strike_start * 1e-9);
    commands.clear();
    std::set<std::string> may_fail;
    for (std::size_t k = 0; k < charges.size(); ++k) {
        const std::string out = "v(" + struck_node(k, cell_.strike_node) + ")";
        commands += "meas tran vmin" + id(k) + " min " + out + " from=" + start + "\n";
        commands += "meas tran tup" + id(k) + " when " + out + "=" + spice_number(threshold) + " fall=1\n";
        may_fail.insert("tup" + id(k));
    }
    commands += "destroy all";
    const auto values = Session::values(session_.run(commands, may_fail));
    std::vector<double> result;
    for (std::size_t k = 0; k < charges.size(); ++k)
        result.push_back(need(values, "vmin" + id(k)) - threshold);
    return result;
}

std::vector<double> Striker::margins(const Corner &point, const std::vector<double> &loads, const std::vector<StrikePulse> &pulses,
                                     const std::vector<double> &charges)
{
    if (charges.size() != shapes_.size())
        throw Error("Pulse", "the strike circuit holds " + std::to_string(shapes_.size()) + " instances, and " +
                                 std::to_string(charges.size()) + " charges were given");
    select(point);
    prepare(loads, pulses);
    return run_margins(point, transient(pulses), charges);
}

std::vector<QcritResult> Striker::qcrit(const Corner &point, const std::vector<double> &loads,
                                        const std::vector<StrikePulse> &pulses, const std::vector<double> &starts)
{
    if (!starts.empty() && starts.size() != shapes_.size())
        throw Error("Pulse", "the strike circuit holds " + std::to_string(shapes_.size()) + " instances, and " +
                                 std::to_string(starts.size()) + " starts were given");
    select(point);
    prepare(loads, pulses);
    const std::string analysis = transient(pulses);
    auto margins = [&](const std::vector<double> &charges) { return run_margins(point, analysis, charges); };
    return starts.empty() ? search_qcrit(margins, shapes_.size(), limits_) : search_qcrit_from(margins, starts, limits_);
}

double Striker::injected_charge(const Corner &point, std::size_t instance, double load, const StrikePulse &pulse,
                                double charge)
{
    if (instance >= shapes_.size())
        throw Error("Pulse", "no strike instance " + id(instance));
    select(point);
    std::vector<double> loads(shapes_.size(), load);
    std::vector<StrikePulse> pulses;
    for (const auto &shape : shapes_)
        pulses.push_back(shape == "I1" ? StrikePulse{"I1", 100, 5, 0} : StrikePulse{"I2", 0, 0, 100});
    pulses[instance] = pulse;
    prepare(loads, pulses);

    std::string commands;
    for (std::size_t k = 0; k < shapes_.size(); ++k)
        commands += "alter vq" + id(k) + " dc = " + spice_number(k == instance ? charge : 0.0) + "\n";
    session_.run(commands);
    session_.analyse(transient(pulses), point.temp);
    const auto values = Session::values(session_.run("meas tran qin integ i(vsense" + id(instance) + ")\ndestroy all"));
    return need(values, "qin") * 1e15;
}

double Striker::output_capacitance(const Corner &point)
{
    select(point);
    const int intervals = 8;
    const double low = qcrit_threshold(point.vdd), high = point.vdd;
    const double frequency = 1e9;
    std::vector<double> capacitance;
    for (int i = 0; i <= intervals; ++i) {
        const double level = low + (high - low) * i / intervals;
        session_.run("alter vcout dc = " + spice_number(level));
        session_.analyse("ac lin 1 " + spice_number(frequency) + " " + spice_number(frequency), point.temp);
        const auto values = Session::values(session_.run("print imag(i(vcout))\ndestroy all"));
        const double farads = -need(values, "imag(i(vcout))") / (2 * pi * frequency);
        if (!(farads > 0))
            throw Error("Capacitance", cell_.name + " output " + cell_.strike_node + " at " + spice_number(level) + " V: AC gives " +
                                           spice_number(farads) + " F");
        capacitance.push_back(farads * 1e12);
    }
    session_.run("alter vcout dc = " + spice_number(point.vdd));

    // trapezoid over the swing, divided by the swing
    double sum = 0;
    for (int i = 0; i < intervals; ++i)
        sum += 0.5 * (capacitance[i] + capacitance[i + 1]);
    return sum / intervals;
}

}  // namespace amtis
