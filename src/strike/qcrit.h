#pragma once

#include "common/config.h"
#include "spice/deck.h"

#include <functional>
#include <string>
#include <vector>

namespace amtis {

class Session;
class Circuits;

// a strike current pulse: I1 (eq. 2) with ta and tb, or I2 (eq. 3) with tau, times in ps
struct StrikePulse {
    std::string shape;
    double ta = 0, tb = 0, tau = 0;
};

struct QcritLimits {
    double start = 100;         // fC, first upper end of the bracket
    int expansions = 6;         // doublings of the upper end, so 6.4 pC at most
    double tolerance = 0.05;    // fC, bracket width at the end
    int steps = 12;             // Brent steps after the bracket
    double max_step = 0.002;    // ns, never more than tb / 2 or tau / 10
    double strike_start = 0.02; // ns
    double stop = 0;            // ns after strike_start; 0 takes ten times the longest time constant, 0.5 ns at least
};

struct QcritStep {
    double charge = 0;          // fC
    double margin = 0;          // V, least output voltage less the threshold; below zero is an upset
};

struct QcritResult {
    double qcrit = 0;           // fC
    int steps = 0;              // Brent steps after the bracket
    int no_capture = 0;         // steps that did not upset the output
    std::vector<QcritStep> log;
};

// the output voltage below which a strike counts as an upset
double qcrit_threshold(double vdd);

// margins of every instance for the charges given, one transient for all of them
using StrikeMargins = std::function<std::vector<double>(const std::vector<double> &charges)>;

// Qcrit of count instances searched side by side: zero charge must not upset (QcritBracket), the
// upper end doubles from limits.start until the output is upset (QcritBracket past the last
// doubling), then Brent's method narrows every bracket to limits.tolerance
std::vector<QcritResult> search_qcrit(const StrikeMargins &margins, std::size_t count, const QcritLimits &limits);

// Qcrit of each instance searched from its start s, a value already found nearby: both ends of
// [0.95 s, 1.05 s] are simulated, and an end that does not hold the crossing is widened by
// doubling its distance from s, the other end moving to it, until it does. A low end that reaches
// zero charge must not upset (QcritBracket), nor may a high end pass limits.start times
// 2^limits.expansions without one (QcritBracket). A start of zero or less is searched as
// search_qcrit does. Brent's method then narrows every bracket to limits.tolerance.
std::vector<QcritResult> search_qcrit_from(const StrikeMargins &margins, const std::vector<double> &starts,
                                           const QcritLimits &limits);

// the point of searched nearest to point, each axis over its span (V, C), the earlier of equals;
// searched.size() when none is of point's process
std::size_t nearest_point(const Corner &point, const std::vector<Corner> &searched, double vdd_span, double temp_span);

// the two pulses of every Qcrit run: I1 with ta = 100 ps and tb = 5 ps, and I2 with tau of the
// project's refit of eq. 4 at the same ta and tb
const std::vector<StrikePulse> &nominal_pulses();

// the instances of a Qcrit circuit: every load of the Qcrit axis, and on each both nominal pulses
struct QcritInstances {
    std::vector<std::string> shapes;
    std::vector<double> loads;          // pF
    std::vector<StrikePulse> pulses;
};
QcritInstances qcrit_instances();

// loads of the Qcrit axis searched in a circuit of their own, with their own step and stop
struct QcritGroup {
    std::string kind;           // the circuit's kind in its title
    std::vector<double> loads;  // pF
    QcritLimits limits;
};
// the groups that training, validation and corner sessions search, in the order of the load axis:
// 2 to 20 fF at a 2 ps step to 0.35 ns after the strike, and 50 fF, whose Qcrit moves by 0.034 fC
// from a 1 ps run at a 2 ps step, at 1 ps to 0.45 ns
const std::vector<QcritGroup> &qcrit_groups();
// the instances of qcrit_instances() on the loads of a group, in the same order
QcritInstances group_instances(const QcritGroup &group);

// a strike circuit of one process, titled "* amtis KIND CELL PROCESS": one instance for each shape
// given, in that order, each pulse starting at strike_start (ns); on the kit's .lib section of the
// process and the cell's netlist, or with models, a header file of models to include, and netlist
Bench make_strike_bench(const Project &project, const Cell &cell, const std::string &kind, const std::string &process,
                        double vdd, const std::vector<std::string> &shapes, double strike_start,
                        const std::string &models = "", const std::string &netlist = "");

// the Qcrit load axis, pF
const std::vector<double> &qcrit_loads();

// strikes on the cell's strike circuits in a session that has loaded them
class Striker {
public:
    Striker(const Cell &cell, const std::string &kind, const std::vector<std::string> &shapes, const QcritLimits &limits,
            Session &session, Circuits &circuits);

    // instance k struck with pulses[k] on loads[k] (pF); with starts, each searched from its own
    // start (search_qcrit_from)
    std::vector<QcritResult> qcrit(const Corner &point, const std::vector<double> &loads,
                                   const std::vector<StrikePulse> &pulses, const std::vector<double> &starts = {});

    // least output voltage less the threshold of every instance at the charges given (fC), one transient
    std::vector<double> margins(const Corner &point, const std::vector<double> &loads, const std::vector<StrikePulse> &pulses,
                                const std::vector<double> &charges);

    // charge of one pulse as ngspice integrates the injected current, fC
    double injected_charge(const Corner &point, std::size_t instance, double load, const StrikePulse &pulse, double charge);

    // capacitance of the struck output held high, from the AC admittance integrated from VDD/2 to VDD, pF
    double output_capacitance(const Corner &point);

private:
    void select(const Corner &point);
    void prepare(const std::vector<double> &loads, const std::vector<StrikePulse> &pulses);
    std::string transient(const std::vector<StrikePulse> &pulses) const;
    std::vector<double> run_margins(const Corner &point, const std::string &analysis, const std::vector<double> &charges);

    const Cell &cell_;
    std::string kind_;
    std::vector<std::string> shapes_;
    QcritLimits limits_;
    Session &session_;
    Circuits &circuits_;
};

}  // namespace amtis
