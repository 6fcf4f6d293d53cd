#include "signoff/environment.h"

#include "spice/ngspice.h"

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

namespace amtis {

std::string signoff_variable(const char *name)
{
    const char *value = std::getenv(name);
    if (!value || !*value)
        throw Error("Signoff", std::string(name) + " is not set");
    return value;
}

double signoff_number(const char *name)
{
    const std::string text = signoff_variable(name);
    char *end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (*end != '\0' || !std::isfinite(value))
        throw Error("Signoff", std::string(name) + " '" + text + "' is not a number");
    return value;
}

std::string signoff_file(const char *name)
{
    const std::string path = std::filesystem::absolute(signoff_variable(name)).string();
    if (!std::ifstream(path))
        throw Error("Signoff", std::string(name) + " names a missing file " + path);
    return path;
}

Corner signoff_corner()
{
    Corner corner;
    corner.name = signoff_variable("SIGNOFF_CORNER");
    corner.process = signoff_variable("SIGNOFF_PROCESS");
    corner.vdd = signoff_number("SIGNOFF_VDD");
    corner.temp = signoff_number("SIGNOFF_TEMP");
    if (!(corner.vdd > 0))
        throw Error("Signoff", "SIGNOFF_VDD " + spice_number(corner.vdd) + " is not positive");
    return corner;
}

}  // namespace amtis
