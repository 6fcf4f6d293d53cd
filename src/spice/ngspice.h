#pragma once

#include <map>
#include <set>
#include <string>
#include <vector>

#include <cstdio>
#include <sys/types.h>

namespace amtis {

std::string ngspice_version();

// a number as the commands take it, nine significant digits
std::string spice_number(double value);

// ngspice in pipe mode, fed one command batch at a time
// the allocator that every ngspice session preloads, found by CMake (libjemalloc.so.2)
extern const char *const ngspice_allocator;

class Session {
public:
    // starts ngspice in folder; every command goes to folder/session.sp and all output to folder/session.log
    Session(const std::string &folder, const std::string &title);
    ~Session();
    Session(const Session &) = delete;
    Session &operator=(const Session &) = delete;

    // runs the commands and returns their output; an ngspice error, a failed measurement
    // (other than those named in may_fail) or an exit fails with the first offending line
    std::string run(const std::string &commands, const std::set<std::string> &may_fail = {});

    // an analysis command, whose "Doing analysis at TEMP" line must give temperature; its wall time
    // goes to the log as "amtis: analysis took S s"
    std::string analyse(const std::string &command, double temperature);
    // a line "amtis: TEXT" in the log, which ngspice never prints, to tell what the next analysis is
    void note(const std::string &text);

    // "name = value" lines of an output
    static std::map<std::string, double> values(const std::string &output);
    // names of the measurements that failed in an output
    static std::set<std::string> failed_measurements(const std::string &output);

    // circuits loaded so far, by title, with the number that setcirc takes
    std::map<std::string, int> circuits();

    void close();
    double seconds() const;

private:
    std::string folder_;
    pid_t child_ = -1;
    int to_child_ = -1;
    int from_child_ = -1;
    FILE *log_ = nullptr;
    bool log_line_open_ = false;       // the log's last line has no newline yet
    FILE *script_ = nullptr;
    long sync_ = 0;
    double started_ = 0;
};

// first line of a log that reports an error, or an empty string
std::string first_error_line(const std::string &output, const std::set<std::string> &may_fail = {});

// checks every analysis line of an output against the temperature
void check_temperature(const std::string &output, double temperature);

}  // namespace amtis
