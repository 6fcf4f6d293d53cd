#pragma once

#include "measure/index.h"
#include "spice/runfolder.h"

#include <chrono>
#include <map>
#include <memory>
#include <string>
#include <tuple>
#include <vector>

namespace amtis {

class Session;
class Circuits;
class Striker;

// the pulse vector of a source held at level for the whole run (held_pulse), for alter
std::string dc_pulse(double level);
// a level within fraction of vdd of a rail (the DC rail check and the settle check)
bool near_rail(double level, double rail, double vdd, double fraction);

// wall time and transients of a step, as a row of the results (slew holds the transients)
class StepClock {
public:
    explicit StepClock(const int &transients) : transients_(transients), first_(transients), start_(std::chrono::steady_clock::now()) {}
    void row(const std::string &point, const std::string &figure, std::vector<ResultRow> &rows) const
    {
        const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
        rows.push_back({point, figure, "", "", static_cast<double>(transients_ - first_), 0, seconds});
    }

private:
    const int &transients_;
    int first_;
    std::chrono::steady_clock::time_point start_;
};

// one cell in one session, at the points given
class Characteriser {
public:
    Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings, Session &session);
    // sharing the circuit selection with other stages of the same session
    Characteriser(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings, Session &session,
                  Circuits *circuits);
    ~Characteriser();

    // DC: every output within rail_fraction of its rail in every input state, at tt, 1.80 V, 25 C
    void rail_check(std::vector<ResultRow> &rows);
    // direct mode: max_capacitance searched and the index refined at every point
    std::vector<ResultRow> run();
    // training grid: searched at its lowest and highest VDD, refined at the slowest and the fastest of them,
    // max_capacitance of every point read from its transition table
    std::vector<ResultRow> train();
    // every point on a given index, hold after each edge from slope (ns per pF)
    std::vector<ResultRow> on_index(const std::vector<double> &slews, const std::vector<double> &loads, double slope);
    // every point on the index of its process
    std::vector<ResultRow> on_index(const std::map<std::string, ProcessIndex> &indexes);
    // single rows (arc's from pin, slew) on the given loads at every point, and the pin capacitance if asked
    std::vector<ResultRow> rows_at(const std::vector<DirectRow> &requests, double slope, bool capacitance);

    // one transient of an arc at one slew, one instance per load; a row that does not settle is run
    // again with the hold doubled, up to settle_retries times, and taken from one more run with the
    // hold that settled doubled
    std::vector<EdgeValues> row(const Arc &arc, double slew, const std::vector<double> &loads, double hold);
    // charge over swing of an input pin, rise and fall, pF
    PinCapacitance capacitance(const std::string &pin);
    // load at which the worse output transition of the arc reaches max_transition at the largest slew
    double max_capacitance(const Arc &arc, double &ns_per_pf);

    // Qcrit of the strike node at every point for every instance of qcrit_instances(), all in one
    // transient a step, in the order of the points: the first point of a process is searched from
    // [0, 100 fC], every other from the values of its nearest point already searched (nearest_point
    // over the spans of the process's points). Rows: qcrit (pin, pulse shape as related_pin, load,
    // fC), and time_qcrit of each point.
    std::vector<ResultRow> qcrit_rows();
    // the same at every point, each instance searched from its own start (fC)
    std::vector<ResultRow> qcrit_rows_from(const std::vector<double> &starts);

    void select(const Corner &point);
    // rows run as more than one transient, because they held more loads than the circuit's instances
    int split_rows() const { return split_rows_; }
    // hold after each edge of a row whose largest load is load, from the slope of the searches
    double hold_for(double load) const;
    // hold of a row of the arc at the current point: the largest transition reached there at the
    // row's largest load, or hold_for before any row reached it
    double hold_for_row(size_t arc_index, const std::vector<double> &loads) const;

    // the slowest and the fastest training point of a process and the index top: one row at the top
    // slew ranks the lowest and the highest VDD of every temperature, and max_capacitance is searched at
    // the fastest, and at any other point of the highest VDD that reaches past the top found
    struct Extremes {
        Corner slowest, fastest;
        double top_load = 0;
    };
    Extremes find_extremes(const std::string &process, const std::vector<Corner> &points, std::vector<ResultRow> &rows);

private:
    void train_process(const std::string &process, const std::vector<Corner> &points, std::vector<ResultRow> &rows);
    std::vector<EdgeValues> row_once(const Arc &arc, double slew, const std::vector<double> &loads, double hold);
    const Corner &current() const { return current_; }
    int instances() const;
    double rank_transition(const Corner &point, double load);
    std::vector<Arc> timing_arcs() const;
    double search_point(const Corner &point, std::vector<ResultRow> &rows, const std::string &figure);
    void fill(const Corner &point, size_t arc_index, const std::vector<double> &row_slews, const std::vector<double> &row_loads);
    double slope_at(const Corner &point) const;
    // refines the index and returns an interpolation_miss row for every entry still missing with a full axis
    std::vector<ResultRow> refine_index(const std::vector<Corner> &points, std::vector<double> &slews,
                                        std::vector<double> &loads);
    void table_rows(const Corner &point, const std::vector<double> &slews, const std::vector<double> &loads,
                    std::vector<ResultRow> &rows);
    std::map<std::string, double> table_max_capacitance(const Corner &point, const std::vector<double> &loads);
    void capacitance_rows(const Corner &point, std::vector<ResultRow> &rows);

    const Project &project_;
    const Cell &cell_;
    std::vector<Corner> points_;
    std::map<std::string, Thresholds> thresholds_;
    Settings settings_;
    Session &session_;
    std::unique_ptr<Circuits> owned_;
    Circuits *circuits_ = nullptr;
    std::vector<std::unique_ptr<Striker>> strikers_;     // one for each Qcrit group
    Striker &striker(std::size_t group);
    void qcrit_point(const Corner &point, const std::vector<double> &starts, std::vector<ResultRow> &rows);
    Corner current_;
    double ns_per_pf_ = 0;
    int transients_ = 0;
    double slope_ = 0;                              // ns per pF at a point that was not searched
    std::map<std::string, double> slopes_;          // by searched point
    std::map<std::tuple<std::string, size_t, double, double>, EdgeValues> cache_;
    std::map<std::tuple<std::string, size_t, double>, double> reached_;     // worse transition by (point, arc, load)
    int split_rows_ = 0;                            // rows run as more than one transient
};

}  // namespace amtis
