#pragma once

#include "common/model.h"

#include <string>

namespace amtis {

// what signoff gives a bench command in its environment; a variable that is not set, a number that is
// not one and a file that is missing are Error("Signoff")
std::string signoff_variable(const char *name);
double signoff_number(const char *name);
// the file a variable names, made absolute, since ngspice reads the includes from the session folder
std::string signoff_file(const char *name);

// the signoff corner: SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP
Corner signoff_corner();

}  // namespace amtis
