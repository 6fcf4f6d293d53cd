#include "common/config.h"
#include "measure/characterise.h"
#include "spice/ngspice.h"
#include "scratch.h"
#include <gtest/gtest.h>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
using namespace amtis;
namespace {
double now2() { return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count(); }
std::vector<double> list2(const char *name)
{
    std::vector<double> v; const char *t = std::getenv(name); if (!t) return v;
    std::string s = t; size_t a = 0;
    while (a < s.size()) { size_t b = s.find(',', a); if (b == std::string::npos) b = s.size(); v.push_back(std::stod(s.substr(a, b - a))); a = b + 1; }
    return v;
}
}
// rows at hold = base + m * T (T measured first) for each m and step; reference is the first (m, step)
TEST(Experiment, HoldCost)
{
    const Project p = load_project(AMTIS_SOURCE_DIR);
    const Cell &cell = p.cell(std::getenv("XCELL"));
    const double vdd = std::stod(std::getenv("XVDD")), temp = std::stod(std::getenv("XTEMP"));
    const Corner point{point_name("tt", vdd, temp), "tt", vdd, temp};
    const auto slews = list2("XSLEWS"), loads = list2("XLOADS"), steps = list2("XSTEPS"), mults = list2("XMULTS");
    const std::string folder = scratch_folder("experiment2");
    Settings base;
    auto session = open_session(p, cell, "test", {"tt"}, base, folder);
    const auto thresholds = kit_thresholds(p, {point});
    double T = 0;
    for (const auto &arc : cell.arcs)
        for (double slew : slews) {
            std::vector<EdgeValues> ref;
            for (double m : mults)
                for (double step : steps) {
                    Settings s; s.max_step = step;
                    Characteriser c(p, cell, {point}, thresholds, s, *session);
                    c.select(point);
                    if (T == 0) {
                        auto e = c.row(arc, slew, loads, 30.0);
                        for (auto &x : e) T = std::max({T, x.rise_transition, x.fall_transition});
                    }
                    const double hold = base.settle_base + m * std::max(T, 0.15);
                    const double t0 = now2();
                    std::vector<EdgeValues> e;
                    try { e = c.row(arc, slew, loads, hold); } catch (const Error &err) { std::printf("ERR m %.1f %s\n", m, err.what()); continue; }
                    const double t1 = now2();
                    if (ref.empty()) ref = e;
                    int bad = 0; double worst = 0; std::string what;
                    for (size_t k = 0; k < e.size(); ++k) {
                        const double a[4] = {e[k].cell_rise, e[k].cell_fall, e[k].rise_transition, e[k].fall_transition};
                        const double b[4] = {ref[k].cell_rise, ref[k].cell_fall, ref[k].rise_transition, ref[k].fall_transition};
                        for (int q = 0; q < 4; ++q) {
                            const double tol = std::max(0.002 * std::fabs(b[q]), 0.0001);
                            const double r = std::fabs(a[q] - b[q]) / tol;
                            if (r > 1) ++bad;
                            if (r > worst) { worst = r; char w[128]; std::snprintf(w, sizeof w, "k%zu q%d %.5f vs %.5f", k, q, a[q], b[q]); what = w; }
                        }
                    }
                    std::printf("ROW %s %s slew %.4f step %.0fps mult %.1f hold %.2f time %.3fs T %.3f bad %d worst %.2f %s\n", arc.from.c_str(), point.name.c_str(), slew, step * 1000, m, hold, t1 - t0, T, bad, worst, what.c_str());
                    std::fflush(stdout);
                }
        }
    session->close();
}
