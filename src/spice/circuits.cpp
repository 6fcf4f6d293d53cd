#include "spice/circuits.h"

#include "common/model.h"
#include "spice/ngspice.h"

#include <cstdio>
#include <sstream>

namespace amtis {

Circuits::Circuits(Session &session, double loaded_vdd) : session_(session), loaded_vdd_(loaded_vdd) {}

std::string Circuits::title_of(const std::string &kind, const std::string &cell, const std::string &process) const
{
    for (const auto &[title, number] : session_.circuits()) {
        std::istringstream words(title);
        std::string star, amtis, title_kind, name, title_process;
        words >> star >> amtis >> title_kind >> name >> title_process;
        if (amtis == "amtis" && title_kind == kind && name == cell && title_process == process)
            return title;
    }
    return "";
}

bool Circuits::has(const std::string &kind, const std::string &cell, const std::string &process) const
{
    return !title_of(kind, cell, process).empty();
}

std::string Circuits::find(const std::string &kind, const std::string &cell, const std::string &process) const
{
    const std::string title = title_of(kind, cell, process);
    if (title.empty())
        throw Error("Circuit", "session has no " + kind + " circuit of " + cell + " for process " + process);
    return title;
}

void Circuits::select(const std::string &title, double vdd, double temp, const std::vector<std::string> &vdd_sources)
{
    if (title == selected_ && vdd == vdd_ && temp == temp_)
        return;

    // a source or a reset renumbers the circuits in setcirc's listing, so the number is looked up every time
    const auto listing = session_.circuits();
    auto found = listing.find(title);
    if (found == listing.end())
        throw Error("Circuit", "setcirc no longer lists " + title);
    const std::string output = session_.run("setcirc " + std::to_string(found->second));
    if (output.find(title) == std::string::npos)
        throw Error("Circuit", "setcirc " + std::to_string(found->second) + " did not select " + title);
    selected_ = title;

    // VDD by alter on the sources, never alterparam and reset: ngspice 45 keeps the deck for a
    // reset of the circuit loaded or reset last only, and resets that one whichever is selected
    auto supply = vdd_of_.find(title);
    const double current = supply == vdd_of_.end() ? loaded_vdd_ : supply->second;
    if (current != vdd) {
        std::string commands;
        for (const auto &source : vdd_sources)
            commands += "alter " + source + " dc = " + spice_number(vdd) + "\n";
        session_.run(commands);
        vdd_of_[title] = vdd;
    }
    session_.run("set temp=" + spice_number(temp));
    vdd_ = vdd;
    temp_ = temp;
}

}  // namespace amtis
