#pragma once

#include <map>
#include <string>

namespace amtis {

// Liberty function syntax: ! ' & * | + ^, parentheses, 0 and 1, juxtaposition as and
bool evaluate_function(const std::string &function, const std::map<std::string, int> &levels);

}  // namespace amtis
