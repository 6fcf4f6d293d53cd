#pragma once

#include <string>

// written by CMake into the build folder
std::string source_folder();
std::string amtis_binary();
std::string cmake_command();
