#pragma once

#include <array>
#include <cstdio>
#include <string>
#include <sys/wait.h>

// exit status and the merged output of a shell command
struct Outcome {
    int status = -1;
    std::string text;
};

inline Outcome run_command(const std::string &command)
{
    Outcome outcome;
    FILE *pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe) {
        outcome.text = "popen failed";
        return outcome;
    }
    std::array<char, 512> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        outcome.text += buffer.data();
    const int status = pclose(pipe);
    outcome.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return outcome;
}
