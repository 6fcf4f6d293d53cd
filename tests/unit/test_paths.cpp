#include "common/config.h"
#include "measure/settings.h"
#include "paths/chains.h"
#include "paths/paths_bench.h"
#include "report/paths_report.h"
#include "spice/circuits.h"
#include "spice/deck.h"
#include "spice/ngspice.h"
#include "spice/runfolder.h"

#include "expect_error.h"
#include "project_paths.h"
#include "scratch.h"
#include "signoff_environment.h"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <string>

using namespace amtis;

namespace {

const std::string sample = "benches/paths/sample.toml";
const std::string inverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string isolation = "sky130_fd_sc_hd__lpflow_inputiso1p_1";

Project project() { return load_project(source_folder()); }

// a description under a scratch folder, read against the project
PathsDescription read_text_description(const std::string &text)
{
    const std::string path = scratch_folder("paths") + "/paths.toml";
    write_text(path, text);
    return read_paths(project(), path);
}

const std::string wire_text = "[wire.w]\nlayer = \"met1\"\nlength_um = 100\nsegments = 2\nohm_per_um = 1.0\nff_per_um = 0.2\n\n";

std::string chain_text(const std::string &stage, const std::string &extra = "")
{
    return "[[chain]]\nname = \"c\"\ninput_transition = 0.1\nload = 0.01\n" + extra + "stages = [" + stage + "]\n";
}

const std::string inverter_stage = "{ cell = \"" + inverter + "\", from = \"A\", wire = \"w\" }";

PathTiming timing(double sta, double spice)
{
    PathTiming path;
    path.sta_arrival = sta;
    path.spice_arrival = spice;
    path.sta_slew = sta;
    path.spice_slew = spice;
    return path;
}

// the committed sample library of tt_025C_1v80, under a folder of its own
std::string sample_liberty()
{
    return source_folder() + "/liberty/sample/amtis_lpflow__tt_025C_1v80.lib";
}

}  // namespace

// the worst error is the one largest in magnitude, in either order, and a negative one counts by its size

TEST(Paths, WorstOfEitherOrder)
{
    EXPECT_EQ(worst_of({3.0, -5.0}), 1u);
    EXPECT_EQ(worst_of({-5.0, 3.0}), 0u);
    EXPECT_EQ(worst_of({2.0, 9.0}), 1u);
    EXPECT_EQ(worst_of({9.0, 2.0}), 0u);
    EXPECT_EQ(worst_of({5.0, -5.0}), 0u);
    EXPECT_EQ(worst_of({}), 0u);
}

TEST(Paths, NegativeErrorLargerThanPositiveIsWorst)
{
    const std::vector<PathTiming> paths{timing(1.06, 1.0), timing(0.92, 1.0), timing(1.03, 1.0)};
    std::vector<double> errors;
    for (const auto &path : paths)
        errors.push_back(path.arrival_error());
    EXPECT_NEAR(errors[0], 6.0, 1e-9);
    EXPECT_NEAR(errors[1], -8.0, 1e-9);
    EXPECT_EQ(worst_of(errors), 1u);
    EXPECT_NEAR(std::fabs(errors[worst_of(errors)]), 8.0, 1e-9);
    // OpenSTA slower than ngspice is a positive error, faster a negative one
    EXPECT_GT(timing(1.1, 1.0).arrival_error(), 0);
    EXPECT_LT(timing(1.0, 1.1).slew_error(), 0);
}

// the sample's chains, their stages and the edge at their ends

TEST(Paths, SampleDescription)
{
    const PathsDescription paths = read_paths(project(), source_folder() + "/" + sample);
    ASSERT_EQ(paths.chains.size(), 2u);
    const Chain &data = paths.chains[0], &enable = paths.chains[1];
    EXPECT_EQ(data.name, "iso_a");
    ASSERT_EQ(data.stages.size(), 4u);
    EXPECT_EQ(data.stages[0].cell, isolation);
    EXPECT_EQ(data.stages[0].arc.side.at("SLEEP"), 0);
    EXPECT_EQ(enable.stages[0].arc.from, "SLEEP");
    EXPECT_EQ(enable.stages[0].arc.side.at("A"), 0);
    // X = A | SLEEP: both arcs are positive unate, so three inverters turn a rising input into a falling end
    EXPECT_EQ(data.end_edge("rise"), "fall");
    EXPECT_EQ(data.end_edge("fall"), "rise");
    EXPECT_EQ(enable.end_edge("rise"), "fall");
    // a negative-unate first stage turns the end over
    Chain inverted = data;
    inverted.stages[0].arc.sense = "negative_unate";
    EXPECT_EQ(inverted.end_edge("rise"), "rise");
    inverted.stages[0].arc.sense = "non_unate";
    expect_error([&] { inverted.end_edge("rise"); }, "Paths", "only unate arcs");
    expect_error([&] { data.end_edge("high"); }, "Paths", "neither rise nor fall");
    const WireKind &wire = paths.wires.at("li1_20");
    EXPECT_NEAR(wire.resistance(), 1435.2, 1e-9);
    EXPECT_NEAR(wire.capacitance(), 2.998, 1e-9);
}

// the full library's chains pass through every combinational arc of every described cell but the latch,
// whose arcs come with its part
TEST(Paths, LibraryDescriptionTimesEveryArc)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/benches/paths/lpflow.toml");
    for (const auto &cell : p.cells) {
        if (!cell.latch_enable.empty())
            continue;
        for (const auto &arc : cell.timing_arcs()) {
            bool timed = false;
            for (const auto &chain : paths.chains)
                for (const auto &stage : chain.stages)
                    timed = timed || (stage.cell == cell.name && stage.arc.from == arc.from);
            EXPECT_TRUE(timed) << cell.name << " " << arc.from << " to " << arc.to;
        }
    }
}

TEST(Paths, DescriptionRefusals)
{
    EXPECT_NO_THROW(read_text_description(wire_text + chain_text(inverter_stage)));
    const std::map<std::string, std::string> cases{
        {wire_text + chain_text("{ cell = \"sky130_fd_sc_hd__nokit_1\", from = \"A\", wire = \"w\" }"), "does not hold"},
        {wire_text + chain_text("{ cell = \"" + inverter + "\", from = \"A\", wire = \"v\" }"), "names wire v"},
        {wire_text + chain_text("{ cell = \"" + inverter + "\", from = \"Y\", wire = \"w\" }"), "has no arc from Y"},
        {wire_text + chain_text("{ cell = \"" + inverter + "\", from = \"A\", wire = \"w\", side = 1 }"), "unknown key side"},
        {wire_text + "[[chain]]\nname = \"c\"\ninput_transition = 0.1\nstages = [" + inverter_stage + "]\n", "has no load"},
        {wire_text + "[[chain]]\nname = \"c\"\ninput_transition = -0.1\nload = 0.01\nstages = [" + inverter_stage + "]\n",
         "input_transition is not a positive number"},
        {wire_text + "[[chain]]\nname = \"c\"\ninput_transition = \"fast\"\nload = 0.01\nstages = [" + inverter_stage + "]\n",
         "input_transition is not a positive number"},
        {wire_text + chain_text(inverter_stage) + chain_text(inverter_stage), "named twice"},
        {wire_text + "[[chain]]\nname = \"c\"\ninput_transition = 0.1\nload = 0.01\nstages = []\n", "has no stages"},
        {"[wire.w]\nlayer = \"met1\"\nlength_um = 100\nsegments = 0\nohm_per_um = 1.0\nff_per_um = 0.2\n" + chain_text(inverter_stage),
         "segments is not a whole number"},
        {"[wire.w]\nlayer = \"met1\"\nlength_um = 100\nsegments = 2\nff_per_um = 0.2\n" + chain_text(inverter_stage), "has no ohm_per_um"},
        {chain_text(inverter_stage), "no [wire.NAME]"},
        {wire_text, "no [[chain]]"},
        {wire_text + "[[chain]\n", "paths.toml"},
    };
    for (const auto &[text, part] : cases)
        expect_error([&] { read_text_description(text); }, "PathsDescription", part);
    expect_error([&] { read_paths(project(), scratch_folder("paths") + "/missing.toml"); }, "PathsDescription", "missing.toml");
}

// the SPEF file of a chain read back: every net's resistors add up to its wire's resistance and its
// capacitors to its wire's capacitance, in ohm and F

TEST(Paths, SpefReadBackGivesEveryWire)
{
    const PathsDescription paths = read_paths(project(), source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    const auto elements = read_spef(chain_spef(paths, chain, "top"), "top.spef");
    std::size_t expected = 0;
    for (std::size_t k = 0; k < chain.stages.size(); ++k) {
        const WireKind &wire = paths.wires.at(chain.stages[k].wire);
        expected += 2 * wire.segments;
        const std::string net = stage_net(chain, k);
        const std::string driver = stage_instance(k) + ":" + chain.stages[k].arc.to;
        double r = 0, c = 0;
        for (const auto &element : elements) {
            const bool mine = element.from == driver || element.from.rfind(net + ":", 0) == 0 ||
                              (k + 1 < chain.stages.size() && element.from == stage_instance(k + 1) + ":A") ||
                              (k + 1 == chain.stages.size() && element.from == chain_output());
            if (!mine)
                continue;
            (element.kind == 'R' ? r : c) += element.value;
        }
        EXPECT_NEAR(r, wire.resistance(), 1e-6 * wire.resistance()) << net;
        EXPECT_NEAR(c, wire.capacitance() * 1e-15, 1e-6 * wire.capacitance() * 1e-15) << net;
    }
    EXPECT_EQ(elements.size(), expected);
    EXPECT_EQ(spice_node("u1:A"), "u1_a");
    EXPECT_EQ(spice_node("n1:2"), "n1_2");
    EXPECT_EQ(spice_node("y"), "y");
}

TEST(Paths, SpefUnits)
{
    const std::string head = "*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 PF\n*R_UNIT 1 KOHM\n";
    const auto elements = read_spef(head + "*D_NET n 0.002\n*CONN\n*I u0:X O\n*I u1:A I\n*CAP\n1 u1:A 0.002\n*RES\n1 u0:X u1:A 1.5\n*END\n", "u");
    ASSERT_EQ(elements.size(), 2u);
    EXPECT_EQ(elements[0].kind, 'C');
    EXPECT_NEAR(elements[0].value, 2e-15, 1e-24);
    EXPECT_EQ(elements[1].kind, 'R');
    EXPECT_NEAR(elements[1].value, 1500, 1e-9);
}

TEST(Paths, GarbledSpefFails)
{
    const PathsDescription paths = read_paths(project(), source_folder() + "/" + sample);
    const std::string good = chain_spef(paths, paths.chains[0], "top");
    ASSERT_NO_THROW(read_spef(good, "good"));
    auto with = [&](const std::string &from, const std::string &to) {
        std::string text = good;
        const auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        return text.replace(at, from.size(), to);
    };
    const std::map<std::string, std::string> cases{
        {with("1 u0:X n1:1 ", "1 u0:X n1:1 abc"), "is not a number"},
        {with("1 u0:X n1:1 ", "1 u0:X "), "a resistor is an index, two nodes and a value"},
        {with("1 n1:1 ", "1 n1:1 u1:A "), "coupling capacitor"},
        {with("*CAP\n", "*CAPX\n"), "a connection is *I or *P"},
        {with("*RES\n", "*RESX\n"), "unknown keyword *RESX"},
        {with("*DIVIDER /\n", "*DIVIDER /\n*NAME_MAP\n"), "unknown keyword *NAME_MAP"},
        {with("*C_UNIT 1 FF\n", ""), "a capacitor before *C_UNIT"},
        {with("*C_UNIT 1 FF\n", "*C_UNIT 1 MF\n"), "unknown unit MF"},
        {with("*SPEF \"IEEE 1481-1998\"\n", ""), "no *SPEF line"},
        {good.substr(0, good.rfind("*END")), "ends inside *D_NET"},
        {with("*END\n", ""), "before the *END"},
        {with("*RES\n1 u0:X", "*RES\n1 u0:X n1:1 -3\n2 u0:X"), "not positive"},
    };
    for (const auto &[text, part] : cases)
        expect_error([&] { read_spef(text, "garbled"); }, "Spef", part);
}

// OpenSTA's log and report

TEST(Paths, StaLogReading)
{
    const std::string log = "OpenSTA 3.1.0\nFound 1 unannotated drivers.\n a\nFound 0 partially unannotated drivers.\n";
    EXPECT_TRUE(sta_complaints(log).empty());
    EXPECT_EQ(unannotated_drivers(log), std::vector<std::string>{"a"});
    EXPECT_EQ(unannotated_drivers("Found 2 unannotated drivers.\n a\n u1/Y\nFound 0 partially unannotated drivers.\n"),
              (std::vector<std::string>{"a", "u1/Y"}));
    expect_error([] { unannotated_drivers("OpenSTA 3.1.0\n"); }, "Sta", "no report_parasitic_annotation");
    const auto complaints = sta_complaints(log + "Warning 1650: x.spef line 80, net ghost not found.\n  error: no\nErrors are fine\n");
    ASSERT_EQ(complaints.size(), 3u);
    EXPECT_EQ(complaints[0], "Warning 1650: x.spef line 80, net ghost not found.");
}

TEST(Paths, StaReportReading)
{
    auto report = [](const std::string &pin, const std::string &slew, int checks = 1) {
        std::string one = "{\"type\": \"unconstrained\", \"source_path\": [{\"pin\": \"a\", \"arrival\": 0.0, \"slew\": 1e-10}, "
                          "{\"pin\": \"" + pin + "\", \"arrival\": 2.756e-10, \"slew\": " + slew + "}]}";
        std::string text = "{\"checks\": [";
        for (int k = 0; k < checks; ++k)
            text += (k ? "," : "") + one;
        return text + "]}";
    };
    const StaEnd end = read_sta_path(report("y", "3.776e-11"), "y", "r");
    EXPECT_NEAR(end.arrival, 0.2756, 1e-12);
    EXPECT_NEAR(end.slew, 0.03776, 1e-12);
    expect_error([&] { read_sta_path(report("u3/Y", "3.776e-11"), "y", "r"); }, "Sta", "not at port y");
    expect_error([&] { read_sta_path(report("y", "3.776e-11", 2), "y", "r"); }, "Sta", "holds 2 paths");
    expect_error([&] { read_sta_path(report("y", "3.776e-11", 0), "y", "r"); }, "Sta", "holds 0 paths");
    expect_error([&] { read_sta_path(report("y", "0"), "y", "r"); }, "Sta", "not a positive number");
    expect_error([&] { read_sta_path("{\"checks\": [", "y", "r"); }, "Sta", "is not JSON");
    expect_error([&] { read_sta_path("{\"paths\": []}", "y", "r"); }, "Sta", "is not a report_checks report");
}

TEST(Paths, CsvReadBack)
{
    PathTiming path = timing(0.8784, 0.88818);
    path.chain = "iso_a";
    path.edge = "rise";
    path.end_edge = "fall";
    const std::string folder = scratch_folder("paths-csv");
    write_text(folder + "/c.csv", paths_csv("tt_025C_1v80", {path}));
    std::string corner;
    const auto read = read_paths_csv(folder + "/c.csv", corner);
    EXPECT_EQ(corner, "tt_025C_1v80");
    ASSERT_EQ(read.size(), 1u);
    EXPECT_EQ(read[0].end_edge, "fall");
    EXPECT_NEAR(read[0].arrival_error(), path.arrival_error(), 1e-3);
    const std::string text = paths_csv("tt_025C_1v80", {path});
    for (const auto &[garbled, part] : std::map<std::string, std::string>{
             {text.substr(0, text.find("end,")), "has no end line"},
             {text.substr(0, text.find("end,")) + "end,2\n", "ends with 2 rows"},
             {text.substr(text.find('\n') + 1), "has no header line"},
             {text.substr(0, text.find("iso_a")) + "iso_a,rise\nend,1\n", "is not ten fields"}}) {
        write_text(folder + "/g.csv", garbled);
        std::string none;
        expect_error([&] { read_paths_csv(folder + "/g.csv", none); }, "PathsCsv", part);
    }
}

// OpenSTA on the sample chain: both edges timed; a Liberty without the inverter, a SPEF line it cannot
// parse and a SPEF net it does not know each fail, the last two by OpenSTA's own warning or error

TEST(Sta, SampleChainTimesBothEdges)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    const std::string folder = scratch_folder("sta-chain");
    const auto ends = sta_chain(p, chain, sample_liberty(), chain_verilog(p, chain, "path_iso_a"),
                                chain_spef(paths, chain, "path_iso_a"), folder);
    ASSERT_EQ(ends.size(), 2u);
    EXPECT_GT(ends.at("rise").arrival, 0.1);
    EXPECT_GT(ends.at("fall").slew, 0.005);
}

TEST(Sta, LibertyMissingCellFails)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    const std::string folder = scratch_folder("sta-nocell");
    std::string text = read_text(sample_liberty());
    const auto start = text.find("cell (\"" + inverter + "\")");
    ASSERT_NE(start, std::string::npos);
    std::size_t at = text.find('{', start);
    int depth = 0;
    do {
        depth += text[at] == '{' ? 1 : text[at] == '}' ? -1 : 0;
        ++at;
    } while (depth > 0);
    text.erase(start, at - start);
    write_text(folder + "/nocell.lib", text);
    expect_error([&] { sta_chain(p, chain, folder + "/nocell.lib", chain_verilog(p, chain, "path_iso_a"), chain_spef(paths, chain, "path_iso_a"), folder); },
                 "Sta", "not found");
}

TEST(Sta, GarbledSpefLineFails)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    std::string spef = chain_spef(paths, chain, "path_iso_a");
    spef.replace(spef.find("*CAP\n"), 5, "*CAPX\n");
    expect_error([&] { sta_chain(p, chain, sample_liberty(), chain_verilog(p, chain, "path_iso_a"), spef, scratch_folder("sta-garbled")); },
                 "Sta", "syntax error");
}

TEST(Sta, WarningFailsTheBench)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    const std::string spef = chain_spef(paths, chain, "path_iso_a") + "*D_NET ghost 1.0\n*CONN\n*I u9:A I\n*CAP\n1 u9:A 1.0\n*END\n";
    expect_error([&] { sta_chain(p, chain, sample_liberty(), chain_verilog(p, chain, "path_iso_a"), spef, scratch_folder("sta-warning")); },
                 "Sta", "OpenSTA says 'Warning");
}

// a wire of one section driven by a straight ramp, its elements from a SPEF file: the 50% delay from
// the ramp to the far end against the Elmore delay in closed form. R = 1000 ohm and C = 10 fF give
// RC = 10 ps; for a ramp of T = 500 ps the output lags the input by RC (1 - exp(-(T/2 + d)/RC)),
// which is RC to within exp(-25).

TEST(Ngspice, OneSectionWireAgainstElmore)
{
    const std::string spef = "*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"
                             "*D_NET n1 10\n*CONN\n*I u0:X O\n*P y O\n*CAP\n1 y 10\n*RES\n1 u0:X y 1000\n*END\n";
    const auto elements = read_spef(spef, "one.spef");
    std::string deck = "* amtis path wire tt\nv_in u0_x 0 pwl(0 0 0.1n 0 0.6n 1.8 10n 1.8)\n";
    for (const auto &element : elements)
        deck += element.kind == 'R' ? "r1 " + spice_node(element.from) + " " + spice_node(element.to) + " " + spice_number(element.value) + "\n"
                                    : "c1 " + spice_node(element.from) + " 0 " + spice_number(element.value) + "\n";
    deck += ".end\n";
    const std::string folder = scratch_folder("elmore");
    write_text(folder + "/wire.cir", deck);
    Session session(folder, "* amtis elmore session");
    session.run("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\nsource wire.cir\n");
    session.analyse("tran 0.1p 2n 0 0.1p", 27);
    const auto values = Session::values(session.run("meas tran d trig v(u0_x) val=0.9 rise=1 targ v(y) val=0.9 rise=1\n"));
    session.close();
    const double elmore = 1000 * 10e-15;
    ASSERT_TRUE(values.count("d"));
    EXPECT_NEAR(values.at("d"), elmore, 0.01 * elmore) << "ngspice " << values.at("d") << " s against " << elmore << " s";
    std::printf("one section of 1000 ohm and 10 fF: ngspice %.4f ps, Elmore %.4f ps\n", values.at("d") * 1e12, elmore * 1e12);
}

// the bench's deck of chain iso_a, from its SPEF file, against the deck written out apart in
// tests/cases/paths/iso_a_tt.sp, both on the kit's tt models at 1.80 V and 25 C in one session:
// both edges' delays and end slews within 0.5%

TEST(Ngspice, PathsChainAgainstSeparateDeck)
{
    const Project p = project();
    const PathsDescription paths = read_paths(p, source_folder() + "/" + sample);
    const Chain &chain = paths.chains[0];
    const Corner corner{"tt_025C_1v80", "tt", 1.80, 25};
    const Thresholds thresholds = kit_thresholds(p, {corner}).at("tt");
    const std::string folder = scratch_folder("paths-separate");
    write_text(folder + "/header.spice", ".lib \"" + p.kit.models() + "\" tt\n.temp 25\n");
    const auto elements = read_spef(chain_spef(paths, chain, "path_iso_a"), "path_iso_a.spef");
    // the ramp times that the separate deck takes: up at 0.1 ns, down at 4.1666667 ns, each 0.1666667 ns
    RampTimes ramp = ramp_times(chain, thresholds, 0.5);
    ASSERT_NEAR(ramp.rise_ramp, 0.1 / 0.6, 1e-9);
    ramp.fall_at = 4.1666667;
    ramp.stop = 8.3333333;
    write_text(folder + "/generated.cir", chain_circuit(p, chain, elements, corner, ramp, folder + "/header.spice", p.kit.netlist()));
    std::string separate = read_text(source_folder() + "/tests/cases/paths/iso_a_tt.sp");
    separate.replace(separate.find("\"MODELS\""), 8, "\"" + p.kit.models() + "\"");
    separate.replace(separate.find("\"NETLIST\""), 9, "\"" + p.kit.netlist() + "\"");
    write_text(folder + "/separate.cir", separate);

    Chain other = chain;
    other.name = "separate";
    const std::vector<const Chain *> chains{&chain, &other};
    const auto ends = simulate_chains(p, chains, {{chain.name, "generated.cir"}, {"separate", "separate.cir"}},
                                      {{chain.name, ramp}, {"separate", ramp}}, corner, thresholds, folder);
    for (const char *edge : {"rise", "fall"}) {
        const SpiceEnd &generated = ends.at(chain.name).at(edge), &apart = ends.at("separate").at(edge);
        EXPECT_NEAR(generated.delay, apart.delay, 0.005 * apart.delay) << edge;
        EXPECT_NEAR(generated.slew, apart.slew, 0.005 * apart.slew) << edge;
        std::printf("iso_a %s at tt, 1.80 V, 25 C: delay %.5f ns from the SPEF, %.5f ns from the separate deck; end slew %.5f and %.5f ns\n", edge,
                    generated.delay, apart.delay, generated.slew, apart.slew);
    }
}

// the whole bench at tt_025C_1v80 on the committed sample library, and the same with the inverter
// left out of the library, which must fail without its pending row and leave both chains out with it

TEST(Ngspice, PathsBenchAtOneCorner)
{
    const Project p = project();
    const std::string folder = scratch_folder("paths-bench");
    make_dirs(folder + "/lib/tt_025C_1v80");
    write_text(folder + "/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.lib", read_text(sample_liberty()));
    write_text(folder + "/pending", "# none\n");
    SignoffEnvironment environment(p, folder);
    const PathsOutcome outcome = paths_bench(p, sample, folder + "/lib", "sample", folder + "/pending", folder + "/out");
    EXPECT_EQ(outcome.paths.size(), 4u);
    EXPECT_TRUE(std::filesystem::exists(folder + "/out/tt_025C_1v80.csv"));
    std::string corner;
    EXPECT_EQ(read_paths_csv(folder + "/out/tt_025C_1v80.csv", corner).size(), 4u);

    // the inverter left out of the library
    std::string text = read_text(sample_liberty());
    text.replace(text.find("cell (\"" + inverter + "\")"), 7 + inverter.size() + 2, "cell (\"sky130_fd_sc_hd__lpflow_gone_2\")");
    write_text(folder + "/lib/tt_025C_1v80/amtis_lpflow__tt_025C_1v80.lib", text);
    expect_error([&] { paths_bench(p, sample, folder + "/lib", "sample", folder + "/pending", folder + "/out"); }, "PathsBench",
                 "no row sample:liberty:" + inverter + "/tt_025C_1v80/present");
    write_text(folder + "/pending", "*:liberty:" + inverter + "/*/present  left out in this test\n");
    expect_error([&] { paths_bench(p, sample, folder + "/lib", "sample", folder + "/pending", folder + "/out"); }, "PathsBench",
                 "no chain");
    SignoffEnvironment::unset();
    expect_error([&] { paths_bench(p, sample, folder + "/lib", "sample", folder + "/pending", folder + "/out"); }, "Signoff", "is not set");
}

// the library report's paths table: the path_error item of signoff's report and a file at every corner

TEST(PathsReport, ReadsEveryCorner)
{
    const Project p = project();
    const std::string folder = scratch_folder("paths-report");
    const std::string item = "{\"name\": \"path_error\", \"status\": \"pass\", \"text\": \"3.346 (at most 10)\"}";
    write_text(folder + "/report.json", "{\"checks\": {\"spec\": {\"items\": [" + item + "]}}}");
    PathTiming path = timing(0.8784, 0.88818);
    path.chain = "iso_a";
    path.edge = "rise";
    path.end_edge = "fall";
    make_dirs(folder + "/paths");
    for (const auto &corner : p.corners)
        write_text(folder + "/paths/" + corner.name + ".csv", paths_csv(corner.name, {path}));
    const PathsReport report = read_paths_report(p, folder + "/report.json", folder + "/paths");
    ASSERT_EQ(report.corners.size(), p.corners.size());
    EXPECT_EQ(report.status, "pass");
    const std::string section = paths_section(report);
    EXPECT_NE(section.find("| tt_025C_1v80 | iso_a | rise | fall | 0.8784 ns | 0.8882 ns | -1.10% |"), std::string::npos) << section;

    // a corner without its file, a file of another corner, and no item
    std::filesystem::remove(folder + "/paths/ss_100C_1v60.csv");
    expect_error([&] { read_paths_report(p, folder + "/report.json", folder + "/paths"); }, "Report", "left no");
    write_text(folder + "/paths/ss_100C_1v60.csv", paths_csv("ss_n40C_1v44", {path}));
    expect_error([&] { read_paths_report(p, folder + "/report.json", folder + "/paths"); }, "Report", "holds corner ss_n40C_1v44");
    write_text(folder + "/paths/ss_100C_1v60.csv", paths_csv("ss_100C_1v60", {path}));
    write_text(folder + "/report.json", "{\"checks\": {\"spec\": {\"items\": [{\"name\": \"qcrit_error\", \"status\": \"pass\", \"text\": \"x\"}]}}}");
    expect_error([&] { read_paths_report(p, folder + "/report.json", folder + "/paths"); }, "Report", "no path_error item");
}
