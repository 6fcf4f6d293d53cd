#pragma once

#include "common/config.h"
#include "measure/table.h"
#include "spice/runfolder.h"

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <tuple>
#include <vector>

namespace amtis {

class Session;
class Circuits;
class Striker;

// VDD that a bench is written with, before its supply sources are altered
constexpr double bench_vdd = 1.8;

// thresholds as fractions of the swing, from the kit Liberty of the process
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.2, slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2, slew_upper_fall = 0.8;
    double slew_derate = 1.0;
    double max_transition = 1.5;    // ns, the library's default_max_transition
};

struct Settings {
    int instances = 0;              // load instances in one transient; 0 takes the process's starting load axis
    int start_points = 8;
    int max_points = 18;
    double slew_low = 0.01;         // ns
    double load_low = 0.0005;       // pF
    double interpolation_relative = 0.02;
    double interpolation_absolute = 0.001;   // ns
    double max_step = 0.1;          // ns, row transients, chosen against a 1 ps run
    double top_slew_max_step = 0.02;          // ns, rows at max_transition, which max_capacitance is read from
    double capacitance_max_step = 0.02;       // ns, pin capacitance transients
    double start_delay = 0.05;      // ns before the first edge
    double settle_base = 0.5;       // ns of hold after a ramp, plus hold_transitions transitions
    int hold_transitions = 4;
    bool hold_from_reached = true;  // transitions reached at the point, else the slope of the searches
    int settle_retries = 3;         // reruns of a row that did not settle, each with the hold doubled
    double capacitance_slew = 0.1;  // ns
    double capacitance_load = 0.005;          // pF
    double search_start = 0.1;      // pF, first upper end of the max_capacitance search
    int max_expansions = 6;
    int max_steps = 12;
    double load_tolerance = 0.0001;            // pF
    double transition_tolerance = 0.001;       // ns
    double rail_fraction = 0.1;
    double settle_fraction = 0.02;
    double max_capacitance_relative = 0.02;   // table value against the search

    std::string text() const;
};

// one table row of an arc (its from pin and slew) on the loads given, for entries simulated at a corner
struct DirectRow {
    std::string from;
    double slew = 0;
    std::vector<double> loads;

    bool operator==(const DirectRow &other) const { return from == other.from && slew == other.slew && loads == other.loads; }
};

// the pulse vector of a source held at level for the whole run (held_pulse), for alter
std::string dc_pulse(double level);

// the loads of a row in ascending order, dealt in turn to the fewest transients of at most instances
// loads, so that each transient spans the row from its lightest to its heaviest loads and its time
// steps follow the same edges as a whole row would
std::vector<std::vector<double>> load_chunks(std::vector<double> loads, int instances);

// the index of a process and the hold slope its training found (ns per pF)
struct ProcessIndex {
    std::vector<double> slews, loads;
    double slope = 0;
};

// points geometric from low to entry and from entry to high, so the entry is one of them and each
// side takes its share of the intervals by its span in log
std::vector<double> start_axis(double low, double entry, double high, int points);
// a load axis that reaches top: where its last load lies below top, top is added as a point
std::vector<double> reaching_top(std::vector<double> loads, double top);
// the index that a process's refinement starts from: the grid the description names for the process,
// its load axis reaching top_load, or else start_axis on both axes around the inversion entry
ProcessIndex start_index(const Cell &cell, const std::string &process, const Settings &settings, double top_slew,
                         double top_load);
// load instances of a process circuit: settings.instances where set, else one for each load of the
// process's named grid, or start_points where none is named
int row_instances(const Cell &cell, const std::string &process, const Settings &settings);
// the points of searched with the greatest value, the earlier of equals; least picks the least
std::size_t pick_extreme(const std::vector<double> &values, bool greatest);

struct EdgeValues {
    double cell_rise = 0, cell_fall = 0;
    double rise_transition = 0, fall_transition = 0;   // ns, Liberty values (measured over derate)
};

// the least load of each output over its arcs
std::map<std::string, double> least_per_output(const std::vector<std::pair<std::string, double>> &loads);
// the greatest of the max_capacitance values of the points, which the load index reaches
double index_top(const std::vector<double> &loads);
// the greater of the two output transitions, which the max_capacitance search holds to the limit
double worse_transition(const EdgeValues &edge);
// load at which a row's worse transition reaches limit, linear between index points; the last load
// stands where its transition is within tolerance below the limit
double load_at_transition(const std::vector<double> &loads, const std::vector<double> &transitions, double limit,
                          double tolerance);
// max_capacitance read from the table held to the searched value
void check_table_max_capacitance(const std::string &where, double table, double searched, double relative);
// a level within fraction of vdd of a rail (the DC rail check and the settle check)
bool near_rail(double level, double rail, double vdd, double fraction);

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

// thresholds of every process of the points and of tt, from the kit Liberty the description names
std::map<std::string, Thresholds> kit_thresholds(const Project &project, const std::vector<Corner> &points);

// body in a fresh session in folder, after deck.sp and the circuit files (name, text) are written;
// its rows go to results.csv, and a failed session is renamed HASH.failed and its error rethrown
// naming that folder; a folder that another run holds fails at once as RunFolderLocked
std::vector<ResultRow> run_in_folder(const RunFolder &folder, const std::string &header, const std::string &deck,
                                     const std::vector<std::pair<std::string, std::string>> &files,
                                     const std::function<std::vector<ResultRow>(Session &)> &body, double &seconds);

// the thresholds and arcs lines of a hashed plan
std::string thresholds_and_arcs(const Cell &cell, const std::map<std::string, Thresholds> &thresholds);

// size and modification time of the model, corner and netlist files a session of the cell reads
std::string kit_stamps(const Project &project, const Cell &cell);

// generated text of the session header, whose hash keys the run folder; with strike, a Qcrit
// circuit of each process follows its timing circuit
std::string session_header(const Project &project, const Cell &cell, const std::string &stage,
                           const std::vector<std::string> &processes, bool strike = false);

struct CharacteriseOutcome {
    std::string folder;
    bool reused = false;
    double seconds = 0;
    std::vector<ResultRow> rows;
};

// the characterise stage of one cell: reuses a complete folder, else runs a fresh session;
// a failed session is renamed HASH.failed and rethrown with its first offending line
CharacteriseOutcome characterise(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                 const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                 const std::string &runs);

// the run folder that characterise would use, without running anything
RunFolder characterise_folder(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                              const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                              const std::string &runs);

// a session in folder with one circuit for each process, loaded in the order given
std::unique_ptr<Session> open_session(const Project &project, const Cell &cell, const std::string &stage,
                                      const std::vector<std::string> &processes, const Settings &settings,
                                      const std::string &folder);

// the training points of the processes, process by process in the order given
std::vector<Corner> training_points(const std::vector<Process> &processes);
// the rows of the points, and those under the name own if one is given
std::vector<ResultRow> rows_at(const std::vector<ResultRow> &rows, const std::vector<Corner> &points, const std::string &own = "");
// the rows of a training session that belong to the process: its points' and its own (ns_per_pf)
std::vector<ResultRow> process_rows(const std::vector<ResultRow> &rows, const Process &process);

// the training grids of the processes in the cell's one session, every process circuit loaded once,
// then Qcrit at every training point (qcrit_rows), and the folder it uses
CharacteriseOutcome train(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                          const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs);
RunFolder train_folder(const Project &project, const Cell &cell, const std::vector<Process> &processes,
                       const std::map<std::string, Thresholds> &thresholds, const Settings &settings, const std::string &runs);

// direct runs at points on the fixed index of each point's process (validation), and Qcrit at each, in one session
CharacteriseOutcome validate_runs(const Project &project, const Cell &cell, const std::vector<Corner> &points,
                                  const std::map<std::string, ProcessIndex> &indexes,
                                  const std::map<std::string, Thresholds> &thresholds, const Settings &settings,
                                  const std::string &runs);

// table rows at a corner on the loads of their entries marked direct; with qcrit_starts (fC, one for
// each instance of qcrit_instances()), Qcrit searched at the corner from them as well
CharacteriseOutcome corner_rows(const Project &project, const Cell &cell, const Corner &corner,
                                const std::vector<DirectRow> &requests, double slope, bool capacitance, const std::map<std::string, Thresholds> &thresholds,
                                const Settings &settings, const std::string &runs, const std::vector<double> &qcrit_starts = {});

// the rail check alone, in a session of its own
void rail_stage(const Project &project, const Cell &cell, const std::map<std::string, Thresholds> &thresholds,
                const Settings &settings, const std::string &runs);

// CellResult of a point, from the rows of a characterise session
CellResult collect(const Cell &cell, const Corner &corner, const std::vector<ResultRow> &rows);

}  // namespace amtis
