#pragma once

#include "common/config.h"
#include "measure/settings.h"
#include "paths/chains.h"
#include "signoff/pending.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

// one chain timed for one input edge, by OpenSTA and by ngspice
struct PathTiming {
    std::string chain;
    std::string edge;           // of the input: rise or fall
    std::string end_edge;       // at the chain's end
    double sta_arrival = 0;     // ns
    double spice_arrival = 0;   // ns, from the input's crossing to the end's
    double sta_slew = 0;        // ns, in the library's slew units
    double spice_slew = 0;

    // (OpenSTA - ngspice) / ngspice, in percent
    double arrival_error() const;
    double slew_error() const;
};

// index of the value largest in magnitude, the earlier of equals; values.size() when empty
std::size_t worst_of(const std::vector<double> &values);

// arrival and slew at the chain's end as OpenSTA reports them, ns
struct StaEnd {
    double arrival = 0;
    double slew = 0;
};

// the lines of an OpenSTA log that are a warning or an error; the bench fails on any
std::vector<std::string> sta_complaints(const std::string &log);

// the end of the one path of a report_checks -format json report; a report with no path, with more
// than one, with its last point not on the port, or garbled is Error("Sta")
StaEnd read_sta_path(const std::string &json_text, const std::string &port, const std::string &name);

// the drivers that report_parasitic_annotation -report_unannotated lists; a log without its lines is Error("Sta")
std::vector<std::string> unannotated_drivers(const std::string &log);

// the input ramp's timing in a chain's transient, ns
struct RampTimes {
    double rise_at = 0;         // start of the rising ramp
    double fall_at = 0;         // start of the falling ramp
    double rise_ramp = 0;       // full swing, from the slew, its thresholds and the slew derate
    double fall_ramp = 0;
    double stop = 0;
};
RampTimes ramp_times(const Chain &chain, const Thresholds &thresholds, double longest_arrival);

// the chain's circuit for a session: the cells from netlist on the models of header, every element of
// the SPEF file, the input ramp and the load, from benches/paths/chain.cir
std::string chain_circuit(const Project &project, const Chain &chain, const std::vector<SpefElement> &wires, const Corner &corner,
                          const RampTimes &ramp, const std::string &header, const std::string &netlist);

// OpenSTA on the chain's Verilog and SPEF text, written into folder with the script from
// benches/paths/chain.tcl: the end of the path for a rising and a falling input, by edge. A non-zero
// exit, any warning or error line, a driver other than the input port without parasitics, or a
// report that is not one path to the output port is Error("Sta").
std::map<std::string, StaEnd> sta_chain(const Project &project, const Chain &chain, const std::string &liberty,
                                        const std::string &verilog, const std::string &spef, const std::string &folder);

// ngspice on the chains' circuits, one session in folder, each circuit sourced from folder/FILE as
// sources gives them by chain name: the delay from the input's crossing to the end's and the end
// slew in the library's units, by chain and input edge
struct SpiceEnd {
    double delay = 0;           // ns
    double slew = 0;            // ns
};
std::map<std::string, std::map<std::string, SpiceEnd>> simulate_chains(const Project &project, const std::vector<const Chain *> &chains,
                                                                         const std::map<std::string, std::string> &sources,
                                                                         const std::map<std::string, RampTimes> &ramps,
                                                                         const Corner &corner, const Thresholds &thresholds,
                                                                         const std::string &folder);

// figures of the bench at one corner
struct PathsOutcome {
    std::vector<PathTiming> paths;
    double worst_pct = 0;       // largest magnitude of an arrival error
    double worst_slew_pct = 0;  // largest magnitude of an end-slew error
};

// the paths bench at the signoff corner of the environment: every chain of the description whose
// cells the corner's library holds, timed by OpenSTA on lib_dir/CORNER/*.lib and simulated from
// SIGNOFF_HEADER and SIGNOFF_NETLIST in SIGNOFF_DIR; a chain with a cell left out of the library
// needs the cell's pending row CONFIG:liberty:CELL/CORNER/present or *:liberty:..., else
// Error("PathsBench"). Writes out_dir/CORNER.csv and prints worst_pct, worst_slew_pct and paths.
PathsOutcome paths_bench(const Project &project, const std::string &description, const std::string &lib_dir,
                         const std::string &config, const std::string &pending, const std::string &out_dir);

// the CSV that paths_bench writes, and the rows it holds
std::string paths_csv(const std::string &corner, const std::vector<PathTiming> &paths);
std::vector<PathTiming> read_paths_csv(const std::string &path, std::string &corner);

}  // namespace amtis
