#pragma once

#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>

// a fresh folder under the system's temporary directory
inline std::string scratch_folder(const std::string &name)
{
    std::string pattern = (std::filesystem::temp_directory_path() / ("amtis-" + name + "-XXXXXX")).string();
    if (!mkdtemp(pattern.data()))
        throw std::runtime_error("cannot make a scratch folder for " + name);
    return pattern;
}
