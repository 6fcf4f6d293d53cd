#include "measure/characteriser.h"

#include "spice/circuits.h"
#include "spice/ngspice.h"
#include "strike/pulse.h"
#include "strike/qcrit.h"

#include <array>
#include <chrono>

namespace amtis {

Striker &Characteriser::striker(std::size_t group)
{
    if (strikers_.empty()) {
        if (cell_.strike_node.empty())
            throw Error("CellDescription", cell_.name + " has no strike node to search Qcrit on");
        for (const auto &each : qcrit_groups())
            strikers_.push_back(std::make_unique<Striker>(cell_, each.kind, group_instances(each).shapes, each.limits, session_,
                                                          *circuits_));
    }
    return *strikers_.at(group);
}

void Characteriser::qcrit_point(const Corner &point, const std::vector<double> &starts, std::vector<ResultRow> &rows)
{
    const QcritInstances instances = qcrit_instances();
    const auto start = std::chrono::steady_clock::now();
    session_.note("Qcrit at " + point.name);
    std::vector<QcritResult> found;
    std::size_t transients = 0;
    const auto &groups = qcrit_groups();
    for (std::size_t g = 0; g < groups.size(); ++g) {
        const QcritInstances group = group_instances(groups[g]);
        std::vector<double> group_starts;
        if (!starts.empty())
            group_starts.assign(starts.begin() + static_cast<std::ptrdiff_t>(found.size()),
                                starts.begin() + static_cast<std::ptrdiff_t>(found.size() + group.loads.size()));
        const auto searched = striker(g).qcrit(point, group.loads, group.pulses, group_starts);
        transients += searched.front().log.size();
        found.insert(found.end(), searched.begin(), searched.end());
    }
    if (found.size() != instances.shapes.size())
        throw Error("Pulse", "the Qcrit groups hold " + std::to_string(found.size()) + " of " +
                                 std::to_string(instances.shapes.size()) + " instances");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    for (std::size_t k = 0; k < found.size(); ++k)
        rows.push_back({point.name, "qcrit", cell_.strike_node, instances.shapes[k], 0, instances.loads[k], found[k].qcrit});
    rows.push_back({point.name, "time_qcrit", "", "", static_cast<double>(transients), 0, seconds});
}

std::vector<ResultRow> Characteriser::qcrit_rows()
{
    // spans of each process's points, for the neighbour distance
    std::map<std::string, std::array<double, 4>> ranges;   // lowest and highest VDD, lowest and highest T
    for (const auto &point : points_) {
        auto found = ranges.find(point.process);
        if (found == ranges.end()) {
            ranges[point.process] = {point.vdd, point.vdd, point.temp, point.temp};
            continue;
        }
        auto &r = found->second;
        r = {std::min(r[0], point.vdd), std::max(r[1], point.vdd), std::min(r[2], point.temp), std::max(r[3], point.temp)};
    }
    std::map<std::string, std::pair<double, double>> spans;
    for (const auto &[process, r] : ranges)
        spans[process] = {r[1] > r[0] ? r[1] - r[0] : 1.0, r[3] > r[2] ? r[3] - r[2] : 1.0};

    std::vector<ResultRow> rows;
    std::vector<Corner> searched;
    std::vector<std::vector<double>> values;
    for (const auto &point : points_) {
        const auto &[vdd_span, temp_span] = spans.at(point.process);
        const std::size_t near = nearest_point(point, searched, vdd_span, temp_span);
        const std::vector<double> starts = near < searched.size() ? values[near] : std::vector<double>{};
        std::vector<ResultRow> point_rows;
        qcrit_point(point, starts, point_rows);
        std::vector<double> found;
        for (const auto &row : point_rows)
            if (row.figure == "qcrit")
                found.push_back(row.value);
        searched.push_back(point);
        values.push_back(found);
        rows.insert(rows.end(), point_rows.begin(), point_rows.end());
    }
    return rows;
}

std::vector<ResultRow> Characteriser::qcrit_rows_from(const std::vector<double> &starts)
{
    if (starts.size() != qcrit_instances().shapes.size())
        throw Error("Characterise", cell_.name + ": " + std::to_string(starts.size()) + " Qcrit starts for " +
                                        std::to_string(qcrit_instances().shapes.size()) + " instances");
    std::vector<ResultRow> rows;
    for (const auto &point : points_)
        qcrit_point(point, starts, rows);
    return rows;
}

}  // namespace amtis
