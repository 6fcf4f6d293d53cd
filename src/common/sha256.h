#pragma once

#include <string>

namespace amtis {

std::string sha256_hex(const std::string &data);

}  // namespace amtis
