#pragma once

#include "common/config.h"
#include "spice/runfolder.h"

#include <cstdlib>
#include <string>

// signoff's environment of a bench command at tt_025C_1v80 under folder: the kit's tt models as the
// header, the kit's netlist and folder/signoff as the run folder; unset again when it goes
class SignoffEnvironment {
public:
    SignoffEnvironment(const amtis::Project &project, const std::string &folder)
    {
        amtis::write_text(folder + "/header.sp", "* models of tt_025C_1v80\n.lib \"" + project.kit.models() +
                                                     "\" tt\n.option seed=1\n.temp 25\n.param vdd=1.8\n");
        setenv("SIGNOFF_CORNER", "tt_025C_1v80", 1);
        setenv("SIGNOFF_PROCESS", "tt", 1);
        setenv("SIGNOFF_VDD", "1.8", 1);
        setenv("SIGNOFF_TEMP", "25", 1);
        setenv("SIGNOFF_HEADER", (folder + "/header.sp").c_str(), 1);
        setenv("SIGNOFF_NETLIST", project.kit.netlist().c_str(), 1);
        setenv("SIGNOFF_DIR", (folder + "/signoff").c_str(), 1);
    }
    ~SignoffEnvironment() { unset(); }
    SignoffEnvironment(const SignoffEnvironment &) = delete;
    SignoffEnvironment &operator=(const SignoffEnvironment &) = delete;

    static void unset()
    {
        for (const char *name : {"SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                 "SIGNOFF_NETLIST", "SIGNOFF_DIR"})
            unsetenv(name);
    }
};
