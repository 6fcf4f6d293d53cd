#include "screen/screening.h"

#include "common/model.h"
#include "measure/characterise.h"
#include "measure/characteriser.h"
#include "screen/paper.h"
#include "spice/circuits.h"
#include "spice/code_digest.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "strike/qcrit.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace amtis {

namespace {

const std::vector<std::string> processes = {"ff", "ss", "tt"};
const std::vector<std::string> shapes = {"I1", "I2"};

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

struct Point {
    std::string label;          // wide:07, narrow:vdd+
    Variant variant;
    Levels levels;
};

std::vector<Point> points_of_design()
{
    std::vector<Point> points;
    for (Variant variant : {Variant::wide, Variant::narrow}) {
        const std::string name = variant_name(variant);
        const auto runs = run_list(variant);
        for (std::size_t i = 0; i < runs.size(); ++i) {
            char label[32];
            std::snprintf(label, sizeof label, "%s:%02zu", name.c_str(), i + 1);
            points.push_back({label, variant, runs[i]});
        }
        for (const auto &factor : factor_table(variant))
            for (int sign : {-1, 1})
                points.push_back({name + ":" + factor.name + (sign < 0 ? "-" : "+"), variant,
                                  one_at_a_time(variant, factor.name, sign)});
    }
    return points;
}

// points that differ only in the pulse share a simulation, because both shapes run in one transient
using Key = std::tuple<std::string, double, double, double, double>;
Key key_of(const Levels &levels) { return {levels.process, levels.vdd, levels.temp, levels.slew, levels.load}; }

Corner nominal_point() { return {"tt_025C_1v80", "tt", 1.80, 25}; }

std::string plan_text(const Cell &cell, const std::vector<Point> &points, const std::vector<StrikePulse> &pulses,
                      const QcritLimits &limits, const std::map<std::string, Thresholds> &thresholds,
                      const Settings &settings)
{
    std::ostringstream out;
    out << "* screen " << cell.name << " strike " << cell.strike_node;
    for (const auto &[pin, level] : cell.strike_state)
        out << " " << pin << "=" << level;
    out << "\n";
    for (const auto &point : points)
        out << "* point " << point.label << " " << point.levels.process << " " << spice_number(point.levels.vdd) << " "
            << spice_number(point.levels.temp) << " " << spice_number(point.levels.slew) << " " << spice_number(point.levels.load) << "\n";
    for (const auto &pulse : pulses)
        out << "* pulse " << pulse.shape << " " << spice_number(pulse.ta) << " " << spice_number(pulse.tb) << " " << spice_number(pulse.tau) << "\n";
    out << "* qcrit " << spice_number(limits.start) << " " << limits.expansions << " " << spice_number(limits.tolerance) << " "
        << limits.steps << " " << spice_number(limits.max_step) << " " << spice_number(limits.strike_start) << "\n";
    out << thresholds_and_arcs(cell, thresholds);
    out << settings.text();
    return out.str();
}

double value_of(const std::map<std::tuple<std::string, std::string, std::string, std::string>, double> &values,
                const std::string &label, const std::string &figure, const std::string &pin, const std::string &related)
{
    auto found = values.find({label, figure, pin, related});
    if (found == values.end())
        throw Error("Results", "screening results hold no " + figure + " " + related + " -> " + pin + " at " + label);
    return found->second;
}

}  // namespace

ScreenOutcome screen_session(const Project &project, const Cell &cell, const std::string &runs)
{
    if (cell.strike_node.empty())
        throw Error("CellDescription", cell.name + " has no strike node to screen Qcrit on");
    const std::vector<Point> points = points_of_design();
    const std::vector<StrikePulse> pulses = nominal_pulses();
    const QcritLimits limits;
    Settings settings;
    settings.instances = 1;

    std::vector<Corner> corners;
    for (const auto &process : processes)
        corners.push_back({process, process, bench_vdd, 25});
    const auto thresholds = kit_thresholds(project, corners);

    // session deck: a timing and a strike circuit for each process, and a circuit of the Qcrit load
    // axis at tt with both pulses on every load
    std::vector<std::string> axis_shapes;
    for (std::size_t i = 0; i < qcrit_loads().size(); ++i)
        axis_shapes.insert(axis_shapes.end(), shapes.begin(), shapes.end());
    std::vector<std::pair<std::string, std::string>> benches;
    for (const auto &process : processes) {
        benches.emplace_back("bench_" + process + ".cir", make_bench(project, cell, process, bench_vdd, settings.instances).text);
        benches.emplace_back("strike_" + process + ".cir",
                             make_strike_bench(project, cell, "strike", process, bench_vdd, shapes, limits.strike_start).text);
    }
    benches.emplace_back("qcrit_tt.cir",
                         make_strike_bench(project, cell, "qcrit", "tt", bench_vdd, axis_shapes, limits.strike_start).text);
    std::string sources;
    for (const auto &[file, text] : benches)
        sources += "source " + file + "\n";
    const std::string template_path = project.path("decks/session.sp");
    const std::string header =
        render(read_text(template_path), {{"stage", "screen"}, {"cell", cell.name}, {"sources", sources}}, template_path);
    std::string deck = header + plan_text(cell, points, pulses, limits, thresholds, settings);
    for (const auto &[file, text] : benches)
        deck += text;

    const RunFolder folder = run_folder(runs, cell.name, deck, ngspice_version(), kit_stamps(project, cell), code_digest());
    ScreenOutcome outcome;
    outcome.folder = folder.path;
    std::set<Key> unique;
    for (const auto &point : points)
        unique.insert(key_of(point.levels));
    outcome.points = static_cast<int>(unique.size());
    if (folder.complete()) {
        outcome.reused = true;
        outcome.rows = read_results(folder.path + "/results.csv");
        return outcome;
    }

    outcome.rows = run_in_folder(folder, header, deck, benches, [&](Session &session) {
        Circuits circuits(session, bench_vdd);
        std::vector<Corner> simulated;
        for (const auto &[process, vdd, temp, slew, load] : unique)
            simulated.push_back({process + "_" + spice_number(vdd) + "_" + spice_number(temp), process, vdd, temp});
        Characteriser characteriser(project, cell, simulated, thresholds, settings, session, &circuits);
        Striker striker(cell, "strike", shapes, limits, session, circuits);
        const auto arcs = cell.timing_arcs();

        // in the order of process, VDD and temperature, so each circuit's supplies change once for each VDD
        std::map<Key, std::vector<ResultRow>> measured;
        for (const auto &key : unique) {
            const auto &[process, vdd, temp, slew, load] = key;
            const Corner point{process + "_" + spice_number(vdd) + "_" + spice_number(temp), process, vdd, temp};
            std::vector<ResultRow> &point_rows = measured[key];
            characteriser.select(point);
            for (const auto &arc : arcs) {
                const EdgeValues edge = characteriser.row(arc, slew, {load}, characteriser.hold_for(load)).front();
                point_rows.push_back({"", "cell_rise", arc.to, arc.from, slew, load, edge.cell_rise});
                point_rows.push_back({"", "cell_fall", arc.to, arc.from, slew, load, edge.cell_fall});
            }
            const auto found = striker.qcrit(point, {load, load}, pulses);
            for (std::size_t k = 0; k < shapes.size(); ++k) {
                point_rows.push_back({"", "qcrit", cell.strike_node, shapes[k], 0, load, found[k].qcrit});
                point_rows.push_back({"", "qcrit_steps", cell.strike_node, shapes[k], 0, load, static_cast<double>(found[k].steps)});
                point_rows.push_back({"", "qcrit_no_capture", cell.strike_node, shapes[k], 0, load,
                                      static_cast<double>(found[k].no_capture)});
            }
        }
        std::vector<ResultRow> rows;
        for (const auto &point : points)
            for (auto row : measured.at(key_of(point.levels))) {
                row.point = point.label;
                rows.push_back(row);
            }

        // the Qcrit load axis at the nominal point, every search in one transient per step
        Striker axis(cell, "qcrit", axis_shapes, limits, session, circuits);
        std::vector<double> axis_loads;
        std::vector<StrikePulse> axis_pulses;
        for (double load : qcrit_loads())
            for (const auto &pulse : pulses) {
                axis_loads.push_back(load);
                axis_pulses.push_back(pulse);
            }
        const auto found = axis.qcrit(nominal_point(), axis_loads, axis_pulses);
        for (std::size_t k = 0; k < found.size(); ++k) {
            rows.push_back({"axis", "qcrit", cell.strike_node, axis_shapes[k], 0, axis_loads[k], found[k].qcrit});
            rows.push_back({"axis", "qcrit_steps", cell.strike_node, axis_shapes[k], 0, axis_loads[k],
                            static_cast<double>(found[k].steps)});
        }
        return rows;
    }, outcome.seconds);
    return outcome;
}

std::vector<VariantScreening> analyse_screening(const Cell &cell, const std::vector<ResultRow> &rows)
{
    std::map<std::tuple<std::string, std::string, std::string, std::string>, double> values;
    for (const auto &row : rows)
        values[{row.point, row.figure, row.pin, row.related_pin}] = row.value;
    const auto arcs = cell.timing_arcs();
    const auto design = folded_design();

    // responses: delays in ps, Qcrit in fC of the run's own pulse
    auto response = [&](const std::string &label, const Levels &levels, std::size_t index) {
        if (index < 2 * arcs.size()) {
            const Arc &arc = arcs[index / 2];
            return 1000 * value_of(values, label, index % 2 ? "cell_fall" : "cell_rise", arc.to, arc.from);
        }
        return value_of(values, label, "qcrit", cell.strike_node, levels.pulse);
    };
    std::vector<std::string> names;
    for (const auto &arc : arcs) {
        names.push_back(arc.from + "-" + arc.to + " cell_rise");
        names.push_back(arc.from + "-" + arc.to + " cell_fall");
    }
    names.push_back("qcrit");

    std::vector<VariantScreening> result;
    for (Variant variant : {Variant::wide, Variant::narrow}) {
        VariantScreening screening;
        screening.variant = variant;
        screening.runs = run_list(variant);
        const std::string prefix = variant_name(variant) + ":";
        const auto &factors = factor_table(variant);

        for (std::size_t r = 0; r < names.size(); ++r) {
            std::vector<double> ys;
            for (std::size_t i = 0; i < screening.runs.size(); ++i) {
                char label[32];
                std::snprintf(label, sizeof label, "%s%02zu", prefix.c_str(), i + 1);
                ys.push_back(response(label, screening.runs[i], r));
            }
            if (r + 1 == names.size()) {
                const auto [least, greatest] = std::minmax_element(ys.begin(), ys.end());
                screening.qcrit_least = *least;
                screening.qcrit_greatest = *greatest;
            }
            ResponseScreening screened = screen_response(names[r], design, ys);

            std::vector<double> differences;
            std::vector<OneAtATime> checks;
            for (const auto &factor : factors) {
                const std::string low = prefix + factor.name + "-", high = prefix + factor.name + "+";
                const double difference = response(high, one_at_a_time(variant, factor.name, 1), r) -
                                          response(low, one_at_a_time(variant, factor.name, -1), r);
                differences.push_back(difference);
                checks.push_back(check_one_at_a_time(screened.effects[factor.column - 1], difference,
                                                     screened.standard_error));
            }
            screening.responses.push_back(screened);
            screening.differences.push_back(differences);
            screening.checks.push_back(checks);
        }
        screening.kept = kept_factors(screening.responses, variant);

        for (const auto &row : rows)
            if (row.point.rfind(prefix, 0) == 0) {
                if (row.figure == "qcrit_steps")
                    screening.most_steps = std::max(screening.most_steps, static_cast<int>(row.value));
                else if (row.figure == "qcrit_no_capture")
                    screening.no_capture += static_cast<int>(row.value);
            }
        result.push_back(screening);
    }
    return result;
}

std::string screening_csv(const Cell &cell, const std::vector<VariantScreening> &variants)
{
    std::string text = "cell,variant,response,factor,column,effect,standard_error,rank,kept,one_at_a_time,check\n";
    int count = 0;
    for (const auto &variant : variants) {
        const auto &factors = factor_table(variant.variant);
        for (std::size_t r = 0; r < variant.responses.size(); ++r) {
            const ResponseScreening &screened = variant.responses[r];
            for (std::size_t f = 0; f < factors.size(); ++f) {
                std::ostringstream line;
                line << cell.name << "," << variant_name(variant.variant) << "," << screened.response << ","
                     << factors[f].name << "," << factors[f].column << "," << spice_number(screened.effects[factors[f].column - 1])
                     << "," << spice_number(screened.standard_error) << "," << screened.ranks[factors[f].column - 1] << ","
                     << (screened.kept[factors[f].column - 1] ? "yes" : "no") << "," << spice_number(variant.differences[r][f]) << ","
                     << (variant.checks[r][f].passed ? "pass" : "fail") << "\n";
                text += line.str();
                ++count;
            }
        }
    }
    return text + "end," + std::to_string(count) + ",,,,,,,,,\n";
}

std::vector<std::string> failed_checks(const std::vector<VariantScreening> &variants)
{
    std::vector<std::string> failed;
    for (const auto &variant : variants) {
        const auto &factors = factor_table(variant.variant);
        for (std::size_t r = 0; r < variant.responses.size(); ++r)
            for (std::size_t f = 0; f < factors.size(); ++f)
                if (!variant.checks[r][f].passed)
                    failed.push_back(variant_name(variant.variant) + " " + variant.responses[r].response + " " +
                                     factors[f].name + ": " + variant.checks[r][f].reason);
    }
    return failed;
}

std::string screening_report(const Cell &cell, const std::vector<VariantScreening> &variants, const ScreenOutcome &outcome,
                             const TauRefit &refit, const PaperTables &tables)
{
    std::ostringstream out;
    out << "# Screening of " << cell.name << "\n\n";
    out << "Written by `amtis screen " << cell.name << "` from the session in `build/runs/" << cell.name << "/"
        << outcome.folder.substr(outcome.folder.find_last_of('/') + 1, 16) << "`, " << outcome.points
        << " simulated points, " << (outcome.reused ? "reused from an earlier run" : "session " + fixed(outcome.seconds, 1) + " s")
        << ". Qcrit is struck on " << cell.strike_node << " held high";
    std::string state;
    for (const auto &[pin, level] : cell.strike_state)
        state += (state.empty() ? "" : ", ") + pin + " = " + std::to_string(level);
    out << " (" << state << "), with I1 at ta = " << fixed(nominal_ta, 0) << " ps and tb = " << fixed(nominal_tb, 0)
        << " ps and I2 at tau = " << fixed(tau_of(refit.fit, nominal_ta, nominal_tb), 2) << " ps from the refit below.\n\n";

    for (const auto &variant : variants) {
        const std::string name = variant_name(variant.variant);
        const auto &factors = factor_table(variant.variant);
        const PaperRanks paper = read_paper_ranks(variant.variant == Variant::wide ? tables.wide : tables.narrow);
        out << "## " << (variant.variant == Variant::wide ? "Wide" : "Narrow (10%)") << " variant\n\n";
        out << "Kept factors: " << (variant.kept.empty() ? std::string("none") : "") ;
        for (std::size_t i = 0; i < variant.kept.size(); ++i)
            out << (i ? ", " : "") << variant.kept[i];
        out << ". Qcrit over the 24 runs: " << fixed(variant.qcrit_least, 2) << " fC to " << fixed(variant.qcrit_greatest, 2)
            << " fC. The Qcrit searches took at most " << variant.most_steps << " Brent steps, and "
            << variant.no_capture << " of their steps were no capture (output not upset).\n\n";

        out << "| factor | low | high |";
        for (const auto &screened : variant.responses)
            out << " " << screened.response << " |";
        out << " paper's average rank |\n|---|---|---|";
        for (std::size_t r = 0; r < variant.responses.size(); ++r)
            out << "---|";
        out << "---|\n";
        for (std::size_t f = 0; f < factors.size(); ++f) {
            const FactorColumn &factor = factors[f];
            const bool text = !factor.low_text.empty();
            out << "| " << factor.name << " | " << (text ? factor.low_text : spice_number(factor.low)) << " | "
                << (text ? factor.high_text : spice_number(factor.high)) << " |";
            for (std::size_t r = 0; r < variant.responses.size(); ++r) {
                const ResponseScreening &screened = variant.responses[r];
                const int column = factor.column - 1;
                out << " " << fixed(screened.effects[column], 3) << " (" << screened.ranks[column]
                    << (screened.kept[column] ? ", kept" : "") << "; pair " << fixed(variant.differences[r][f], 3)
                    << (variant.checks[r][f].passed ? "" : ", FAIL") << ") |";
            }
            const std::string matching = paper_factor(factor.name);
            auto found = paper.average.find(matching);
            out << " " << (matching.empty() || found == paper.average.end() ? std::string("none")
                                                                              : matching + " " + fixed(found->second, 2))
                << " |\n";
        }
        out << "| standard error | | |";
        for (const auto &screened : variant.responses)
            out << " " << fixed(screened.standard_error, 4) << " |";
        out << " |\n\n";
    }

    out << "Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept "
           "(above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The "
           "paper's average ranks are those of Table II (wide) and Table IV (10%) of \"Improving Nanoelectronic Designs "
           "Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations\" (Section VI). "
           "They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.\n\n";

    out << "## Qcrit load axis\n\n"
        << "Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.\n\n"
        << "| load (fF) | I1 | I2 |\n|---|---|---|\n";
    for (double load : qcrit_loads()) {
        out << "| " << fixed(load * 1000, 0) << " |";
        for (const auto &shape : shapes) {
            double qcrit = 0;
            bool found = false;
            for (const auto &row : outcome.rows)
                if (row.point == "axis" && row.figure == "qcrit" && row.related_pin == shape && std::fabs(row.load - load) < 1e-9) {
                    qcrit = row.value;
                    found = true;
                }
            if (!found)
                throw Error("Results", "screening results hold no Qcrit of the load axis at " + fixed(load * 1000, 0) + " fF");
            out << " " << fixed(qcrit, 2) << " |";
        }
        out << "\n";
    }
    out << "\n";

    const TauFit paper_fit = paper_tau_fit();
    out << "## Refit of eq. 4\n\n"
        << "tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, " << refit.points << " points.\n\n"
        << "| coefficient | this project | paper (eq. 4) |\n|---|---|---|\n"
        << "| a | " << fixed(refit.fit.a, 5) << " | " << fixed(paper_fit.a, 4) << " |\n"
        << "| b | " << fixed(refit.fit.b, 5) << " | " << fixed(paper_fit.b, 4) << " |\n"
        << "| c | " << fixed(refit.fit.c, 5) << " | " << fixed(paper_fit.c, 3) << " |\n"
        << "| d | " << fixed(refit.fit.d, 5) << " | " << fixed(paper_fit.d, 4) << " |\n\n"
        << "Largest difference in tau over the grid: " << fixed(refit.worst_against_paper, 2)
        << " ps against the paper's fit, " << fixed(refit.worst_against_optimum, 2)
        << " ps against the golden-section optimum of each point. The paper's fit is only compared, never used.\n";
    return out.str();
}

}  // namespace amtis
