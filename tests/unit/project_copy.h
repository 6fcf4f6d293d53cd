#pragma once

#include "spice/runfolder.h"

#include "scratch.h"
#include "project_paths.h"

#include <filesystem>
#include <stdexcept>
#include <string>

// the cell description, locked limits and decks under a fresh root, with from replaced by to in the description
inline std::string copy_project_with(const std::string &from, const std::string &to)
{
    namespace fs = std::filesystem;
    const fs::path source = source_folder(), root = scratch_folder("config");
    fs::create_directories(root / "cells");
    fs::create_directories(root / "signoff");
    fs::copy(source / "signoff/lpflow.limits.toml", root / "signoff/lpflow.limits.toml");
    fs::copy(source / "decks", root / "decks", fs::copy_options::recursive);

    std::string description = amtis::read_text((source / "cells/lpflow.toml").string());
    const std::size_t at = description.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("cells/lpflow.toml holds no '" + from + "'");
    description.replace(at, from.size(), to);
    amtis::write_text((root / "cells/lpflow.toml").string(), description);
    return root.string();
}
