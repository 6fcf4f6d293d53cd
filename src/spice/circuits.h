#pragma once

#include "spice/ngspice.h"

#include <map>
#include <string>
#include <vector>

namespace amtis {

// the circuits of one session by title ("* amtis KIND CELL PROCESS"), shared by every stage that
// runs in the session so that each knows which circuit is selected
class Circuits {
public:
    Circuits(Session &session, double loaded_vdd);

    // title of a loaded circuit; a missing one is Error("Circuit")
    std::string find(const std::string &kind, const std::string &cell, const std::string &process) const;
    bool has(const std::string &kind, const std::string &cell, const std::string &process) const;

    // setcirc, then the DC value of every source at VDD when its VDD changes, then set temp
    void select(const std::string &title, double vdd, double temp, const std::vector<std::string> &vdd_sources);

private:
    std::string title_of(const std::string &kind, const std::string &cell, const std::string &process) const;

    Session &session_;
    double loaded_vdd_;
    std::map<std::string, double> vdd_of_;  // VDD each circuit's sources were last altered to
    std::string selected_;
    double vdd_ = 0, temp_ = 0;
};

}  // namespace amtis
