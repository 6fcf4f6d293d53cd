#include "spice/ngspice.h"

#include "common/model.h"

#include <array>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <poll.h>
#include <regex>
#include <signal.h>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace amtis {

namespace {

double now()
{
    return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count();
}

std::string lower(std::string text)
{
    for (auto &c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string how_it_ended(int status)
{
    if (WIFSIGNALED(status)) {
        const int number = WTERMSIG(status);
        const char *name = sigabbrev_np(number);
        return "was killed by signal " + std::to_string(number) + (name ? " (SIG" + std::string(name) + ")" : "");
    }
    return "exited with status " + std::to_string(WEXITSTATUS(status));
}

}  // namespace

std::string spice_number(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string ngspice_version()
{
    FILE *pipe = popen("ngspice -v 2>&1", "r");
    if (!pipe)
        throw Error("Ngspice", "cannot start ngspice -v");
    std::string text;
    std::array<char, 512> buffer;
    while (fgets(buffer.data(), buffer.size(), pipe))
        text += buffer.data();
    const int status = pclose(pipe);
    std::smatch match;
    static const std::regex pattern(R"(ngspice-(\S*))");
    if (status != 0 || !std::regex_search(text, match, pattern))
        throw Error("Ngspice", "ngspice is missing or printed no version: " + text.substr(0, 200));

    // the engine relies on ngspice 45: alter on the supply sources, and reset reloading only the last deck
    const std::string version = match[0];
    static const std::regex release(R"((\d+)(?:\.\d+)*)");
    const std::string number = match[1];
    std::smatch parts;
    if (!std::regex_match(number, parts, release))
        throw Error("NgspiceVersion", "ngspice printed the garbled version '" + version + "'; the engine needs ngspice 45");
    if (parts[1] != "45")
        throw Error("NgspiceVersion", "found " + version + ", but the engine needs ngspice 45");
    return version;
}

std::string first_error_line(const std::string &output, const std::set<std::string> &may_fail)
{
    std::istringstream lines(output);
    std::string line;
    std::string pending_measure;
    while (std::getline(lines, line)) {
        const std::string text = lower(line);
        if (text.rfind("ngspice ", 0) == 0 && text.find(" -> ") != std::string::npos)
            continue;
        const bool measure = text.find("measure") != std::string::npos || text.find(" failed!") != std::string::npos;
        if (measure && !may_fail.empty()) {
            bool expected = false;
            for (const auto &name : may_fail) {
                const std::string key = lower(name);
                if (text.find(" " + key + " ") != std::string::npos)
                    expected = true;
            }
            if (expected)
                continue;
        }
        if (text.find("error") != std::string::npos || text.find(" failed!") != std::string::npos ||
            text.find("timestep too small") != std::string::npos || text.find("fatal") != std::string::npos ||
            text.find("is not available") != std::string::npos || text.find("no such vector") != std::string::npos)
            return line;
    }
    return "";
}

void check_temperature(const std::string &output, double temperature)
{
    static const std::regex pattern(R"(Doing analysis at TEMP = ([-+0-9.eE]+))");
    bool seen = false;
    for (auto it = std::sregex_iterator(output.begin(), output.end(), pattern); it != std::sregex_iterator(); ++it) {
        seen = true;
        const double value = std::stod((*it)[1]);
        if (std::fabs(value - temperature) > 1e-6) {
            std::ostringstream message;
            message << "analysis ran at " << value << " C, not " << temperature << " C";
            throw Error("Temperature", message.str());
        }
    }
    if (!seen)
        throw Error("Temperature", "no \"Doing analysis at TEMP\" line for a run meant for " + std::to_string(temperature) + " C");
}

Session::Session(const std::string &folder, const std::string &title) : folder_(folder)
{
    log_ = std::fopen((folder + "/session.log").c_str(), "w");
    script_ = std::fopen((folder + "/session.sp").c_str(), "w");
    if (!log_ || !script_)
        throw Error("RunFolder", "cannot write the session files in " + folder);
    std::fprintf(script_, "%s\n.control\n", title.c_str());
    // ngspice reads every command through readline, which walks its whole history for each new line; late
    // in the training sessions of the CI run of e083928, 40% of 20 sampled seconds went there. This
    // readline keeps no history
    FILE *inputrc = std::fopen((folder + "/inputrc").c_str(), "w");
    if (!inputrc || std::fputs("# written by amtis: no readline history in an ngspice session\nset history-size 0\n", inputrc) < 0 ||
        std::fclose(inputrc) != 0)
        throw Error("RunFolder", "cannot write the readline settings in " + folder);

    int input[2], output[2];
    if (pipe(input) != 0 || pipe(output) != 0)
        throw Error("Ngspice", std::string("pipe: ") + std::strerror(errno));
    child_ = fork();
    if (child_ < 0)
        throw Error("Ngspice", std::string("fork: ") + std::strerror(errno));
    if (child_ == 0) {
        dup2(input[0], 0);
        dup2(output[1], 1);
        dup2(output[1], 2);
        ::close(input[1]);
        ::close(output[0]);
        if (chdir(folder.c_str()) != 0)
            _exit(127);
        // the allocator changes no value of a run; with glibc's, every circuit that a session loads takes
        // longer than the one before (5.9, 17, 32, 47, 55, 74 and 88 s for the seven circuits of a
        // screening session, against 2.9 to 16.7 s with jemalloc)
        setenv("LD_PRELOAD", ngspice_allocator, 1);
        setenv("INPUTRC", "inputrc", 1);
        execlp("ngspice", "ngspice", "-p", static_cast<char *>(nullptr));
        _exit(127);
    }
    ::close(input[0]);
    ::close(output[1]);
    to_child_ = input[1];
    from_child_ = output[0];
    signal(SIGPIPE, SIG_IGN);
    started_ = now();
    note(std::string("ngspice runs with LD_PRELOAD=") + ngspice_allocator);
}

Session::~Session()
{
    try {
        close();
    } catch (...) {
    }
}

double Session::seconds() const { return now() - started_; }

std::string Session::run(const std::string &commands, const std::set<std::string> &may_fail)
{
    if (child_ < 0)
        throw Error("Ngspice", "session in " + folder_ + " is closed");
    std::fputs(commands.c_str(), script_);
    if (!commands.empty() && commands.back() != '\n')
        std::fputc('\n', script_);
    std::fflush(script_);

    const std::string marker = "@@amtis " + std::to_string(++sync_);
    std::string pending = commands;
    if (!pending.empty() && pending.back() != '\n')
        pending += '\n';
    pending += "echo " + marker + "\n";

    // write and read together, so that neither pipe can fill and stall the other side
    std::string output;
    size_t written = 0;
    const std::string end_line = "\n" + marker + "\n";
    for (;;) {
        struct pollfd fds[2];
        int count = 0;
        fds[count++] = {from_child_, POLLIN, 0};
        if (written < pending.size())
            fds[count++] = {to_child_, POLLOUT, 0};
        if (poll(fds, count, -1) < 0) {
            if (errno == EINTR)
                continue;
            throw Error("Ngspice", std::string("poll: ") + std::strerror(errno));
        }
        if (count > 1 && (fds[1].revents & (POLLOUT | POLLERR | POLLHUP))) {
            const ssize_t n = write(to_child_, pending.data() + written, pending.size() - written);
            if (n < 0)
                throw Error("Ngspice", "ngspice stopped reading commands in " + folder_);
            written += static_cast<size_t>(n);
        }
        if (fds[0].revents & (POLLIN | POLLHUP | POLLERR)) {
            char buffer[65536];
            const ssize_t n = read(from_child_, buffer, sizeof buffer);
            if (n <= 0) {
                std::fwrite(output.data(), 1, output.size(), log_);
                std::fflush(log_);
                int status = 0;
                waitpid(child_, &status, 0);
                child_ = -1;
                std::string line = first_error_line(output, may_fail);
                throw Error("Ngspice", "ngspice " + how_it_ended(status) + " in " + folder_ + (line.empty() ? "" : ": " + line));
            }
            output.append(buffer, static_cast<size_t>(n));
            if (output.size() >= end_line.size() - 1 &&
                (output.find(end_line) != std::string::npos || output.rfind(marker + "\n", 0) == 0))
                break;
        }
    }
    std::fwrite(output.data(), 1, output.size(), log_);
    std::fflush(log_);
    if (!output.empty())
        log_line_open_ = output.back() != '\n';

    const std::string line = first_error_line(output, may_fail);
    if (!line.empty())
        throw Error("Ngspice", folder_ + ": " + line);
    return output;
}

std::string Session::analyse(const std::string &command, double temperature)
{
    const double start = now();
    const std::string output = run(command);
    note("analysis took " + std::to_string(now() - start) + " s");
    check_temperature(output, temperature);
    return output;
}

void Session::note(const std::string &text)
{
    if (!log_)
        throw Error("Ngspice", "session in " + folder_ + " is closed");
    // a batch's output can end on ngspice's prompt, so the line is started afresh
    std::fprintf(log_, "%samtis: %s\n", log_line_open_ ? "\n" : "", text.c_str());
    std::fflush(log_);
    log_line_open_ = false;
}

std::map<std::string, double> Session::values(const std::string &output)
{
    static const std::regex pattern(R"(^\s*(\S+)\s+=\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\b)");
    std::map<std::string, double> found;
    std::istringstream lines(output);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, pattern))
            found[lower(match[1])] = std::stod(match[2]);
    return found;
}

std::set<std::string> Session::failed_measurements(const std::string &output)
{
    static const std::regex pattern(R"(^\s*meas(?:ure)?\s+\S+\s+(\S+)\s.*failed!)", std::regex::icase);
    std::set<std::string> names;
    std::istringstream lines(output);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, pattern))
            names.insert(lower(match[1]));
    return names;
}

std::map<std::string, int> Session::circuits()
{
    const std::string output = run("setcirc");
    static const std::regex pattern(R"(^(?:Current)?\s*(\d+)\s+(.*\S)\s*$)");
    std::map<std::string, int> found;
    std::istringstream lines(output);
    std::string line;
    std::smatch match;
    while (std::getline(lines, line))
        if (std::regex_search(line, match, pattern))
            found[match[2]] = std::stoi(match[1]);
    return found;
}

void Session::close()
{
    if (child_ < 0)
        return;
    const std::string last = "quit\n";
    std::fputs(last.c_str(), script_);
    std::fputs(".endc\n.end\n", script_);
    std::fclose(script_);
    script_ = nullptr;
    const bool sent = write(to_child_, last.data(), last.size()) == static_cast<ssize_t>(last.size());
    ::close(to_child_);
    char buffer[4096];
    ssize_t n;
    while ((n = read(from_child_, buffer, sizeof buffer)) > 0)
        std::fwrite(buffer, 1, static_cast<size_t>(n), log_);
    ::close(from_child_);
    int status = 0;
    waitpid(child_, &status, 0);
    child_ = -1;
    std::fclose(log_);
    log_ = nullptr;
    if (!sent || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("Ngspice", "ngspice " + how_it_ended(status) + " in " + folder_ + (sent ? " after quit" : " before quit"));
}

}  // namespace amtis
