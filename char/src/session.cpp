// ============================================================================
// session.cpp  ngspice in pipe mode and its printed values
// ============================================================================
#include "session.hpp"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cstdlib>
#include <cmath>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <map>
#include <mutex>
#include <poll.h>
#include <regex>
#include <sys/wait.h>
#include <unistd.h>

extern char** environ;

namespace jotile::characterise {

namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// Printed values
// ---------------------------------------------------------------------------
std::map<std::string, double> read_values(const std::vector<std::string>& lines,
                                          const std::vector<std::string>& names) {
    static const std::regex value_line(R"(^value:\s+(\w+)\s+(\S+)\s*$)");
    static const std::regex error_line(R"(\berror\b|\bfailed\b|\baborted\b|too small)", std::regex::icase);
    auto listed = [](const std::vector<std::string>& list, const std::string& name) {
        for (const auto& item : list) if (item == name) return true;
        return false;
    };

    std::map<std::string, double> values;
    for (const auto& raw : lines) {
        std::string line = raw;
        while (!line.empty() && (line.back() == '\r' || line.back() == ' ')) line.pop_back();
        std::smatch match;
        if (std::regex_match(line, match, value_line)) {
            const std::string name = match[1];
            if (!listed(names, name)) throw SpiceError("ngspice: unexpected value " + name);
            if (values.count(name)) throw SpiceError("ngspice: " + name + " given twice");
            const std::string text = match[2];
            char* end = nullptr;
            const double number = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0') throw SpiceError("ngspice: " + name + " is no number: " + text);
            if (!std::isfinite(number)) throw SpiceError("ngspice: " + name + " is " + text);
            values[name] = number;
            continue;
        }
        if (line.rfind("value:", 0) == 0) throw SpiceError("ngspice: garbled line '" + line + "'");
        if (std::regex_search(line, error_line)) throw SpiceError("ngspice: " + line);
    }
    for (const auto& name : names) {
        if (!values.count(name)) throw SpiceError("ngspice output lacks " + name);
    }
    return values;
}

// ---------------------------------------------------------------------------
// Usage
// ---------------------------------------------------------------------------
Usage read_usage(const std::vector<std::string>& lines) {
    static const std::regex figure_line(R"(^\s*(Transient analysis time|Matrix load time|Transient timepoints|)"
                                        R"(Rejected timepoints|Transient iterations)\s*=\s*(.*)$)");
    static const std::regex plain_number(R"(-?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)");
    Usage usage;
    std::map<std::string, double> found;
    for (const auto& raw : lines) {
        std::string line = raw;
        while (!line.empty() && (line.back() == '\r' || line.back() == ' ')) line.pop_back();
        std::smatch match;
        if (!std::regex_match(line, match, figure_line)) {
            if (line.find(" = ") != std::string::npos || line.find("rror") != std::string::npos) {
                throw SpiceError("rusage: garbled line '" + line + "'");
            }
            continue;
        }
        const std::string name = match[1], text = match[2];
        if (!std::regex_match(text, plain_number)) throw SpiceError("rusage: " + name + " is no number: " + text);
        char* end = nullptr;
        const double number = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(number) || number < 0) {
            throw SpiceError("rusage: " + name + " is no number: " + text);
        }
        if (found.count(name)) throw SpiceError("rusage: " + name + " given twice");
        found[name] = number;
    }
    for (const char* name : {"Transient analysis time", "Matrix load time", "Transient timepoints",
                             "Rejected timepoints", "Transient iterations"}) {
        if (!found.count(name)) throw SpiceError(std::string("rusage lacks ") + name);
    }
    usage.analysis_s = found["Transient analysis time"];
    usage.load_s = found["Matrix load time"];
    usage.points = static_cast<long>(found["Transient timepoints"]);
    usage.rejected = static_cast<long>(found["Rejected timepoints"]);
    usage.iterations = static_cast<long>(found["Transient iterations"]);
    return usage;
}

namespace {

std::mutex profiles_lock;
std::vector<SessionProfile> profiles;

double now_s() {
    return std::chrono::duration<double>(std::chrono::steady_clock::now().time_since_epoch()).count();
}

}  // namespace

std::vector<SessionProfile> session_profiles() {
    std::lock_guard<std::mutex> guard(profiles_lock);
    return profiles;
}

// ---------------------------------------------------------------------------
// Session
// ---------------------------------------------------------------------------
Session::Session(const std::string& folder, const std::string& deck, const std::string& pdk_root,
                 int answer_limit_s)
    : folder_(folder), answer_limit_s_(answer_limit_s), started_(now_s()) {
    fs::create_directories(folder);
    const std::string osdi = pdk_root + "/ihp-sg13g2/libs.tech/ngspice/osdi/";
    for (const char* file : {"psp103.osdi", "psp103_nqs.osdi"}) {
        if (!fs::is_regular_file(osdi + file)) throw SpiceError("missing " + osdi + file);
    }
    std::ofstream(folder + "/.spiceinit") << "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                           << "osdi " << osdi << "psp103.osdi\n"
                                           << "osdi " << osdi << "psp103_nqs.osdi\n";
    std::ofstream(folder + "/bench.sp") << deck;
    transcript_ = std::fopen((folder + "/ngspice.txt").c_str(), "w");

    // Everything the child needs is made before the fork, because other
    // worker threads may hold the allocator's lock at that moment. Pipes are
    // close-on-exec so that no other session's ngspice keeps them open.
    std::string program;
    const char* path = std::getenv("PATH");
    std::string dirs = path ? path : "";
    for (size_t start = 0; program.empty() && start <= dirs.size();) {
        const size_t end = std::min(dirs.find(':', start), dirs.size());
        const std::string candidate = dirs.substr(start, end - start) + "/ngspice";
        if (end > start && access(candidate.c_str(), X_OK) == 0) program = candidate;
        start = end + 1;
    }
    if (program.empty()) throw SpiceError("ngspice is not on PATH");
    std::vector<std::string> environment;
    for (char** entry = environ; *entry; ++entry) {
        if (std::strncmp(*entry, "HOME=", 5) != 0) environment.push_back(*entry);
    }
    environment.push_back("HOME=" + folder);
    std::vector<char*> envp;
    for (auto& entry : environment) envp.push_back(entry.data());
    envp.push_back(nullptr);
    std::string name = "ngspice", mode = "-p", file = "bench.sp";
    char* argv[] = {name.data(), mode.data(), file.data(), nullptr};

    int down[2], up[2];
    if (pipe2(down, O_CLOEXEC) != 0 || pipe2(up, O_CLOEXEC) != 0) {
        throw SpiceError("pipe: " + std::string(std::strerror(errno)));
    }
    child_ = fork();
    if (child_ < 0) throw SpiceError("fork: " + std::string(std::strerror(errno)));
    if (child_ == 0) {
        dup2(down[0], 0);
        dup2(up[1], 1);
        dup2(up[1], 2);
        if (chdir(folder.c_str()) != 0) _exit(126);
        execve(program.c_str(), argv, envp.data());
        _exit(127);
    }
    close(down[0]);
    close(up[1]);
    to_child_ = down[1];
    from_child_ = up[0];
    signal(SIGPIPE, SIG_IGN);
}

Session::~Session() {
    // The counters run on across transients, because no run resets the circuit
    if (transients_ > 0 && to_child_ >= 0) {
        SessionProfile profile{folder_, transients_, now_s() - started_, {}, ""};
        try {
            profile.usage = read_usage(command({"rusage trantime loadtime tranpoints rejected traniter"}));
        } catch (const SpiceError& error) {
            profile.error = error.what();
        }
        std::lock_guard<std::mutex> guard(profiles_lock);
        profiles.push_back(profile);
    }
    if (to_child_ >= 0) {
        const char quit[] = "quit\n";
        ssize_t ignored = write(to_child_, quit, sizeof quit - 1);
        (void)ignored;
        close(to_child_);
    }
    if (child_ > 0) {
        int status = 0;
        for (int wait = 0; wait < 200; ++wait) {
            if (waitpid(child_, &status, WNOHANG) == child_) { child_ = -1; break; }
            usleep(10000);
        }
        if (child_ > 0) { kill(child_, SIGKILL); waitpid(child_, &status, 0); }
    }
    if (from_child_ >= 0) close(from_child_);
    if (transcript_) std::fclose(transcript_);
}

std::vector<std::string> Session::command(const std::vector<std::string>& lines) {
    const std::string mark = "endofcommand" + std::to_string(++marks_);
    std::string text;
    for (const auto& line : lines) text += line + "\n";
    text += "echo " + mark + "\n";
    if (transcript_) std::fputs(text.c_str(), transcript_);

    size_t sent = 0;
    while (sent < text.size()) {
        const ssize_t done = write(to_child_, text.data() + sent, text.size() - sent);
        if (done <= 0) throw SpiceError(folder_ + ": ngspice has exited");
        sent += static_cast<size_t>(done);
    }

    std::vector<std::string> output;
    char buffer[4096];
    for (;;) {
        size_t newline;
        while ((newline = pending_.find('\n')) != std::string::npos) {
            std::string line = pending_.substr(0, newline);
            pending_.erase(0, newline + 1);
            if (transcript_) std::fprintf(transcript_, "%s\n", line.c_str());
            if (line == mark) {
                if (transcript_) std::fflush(transcript_);
                return output;
            }
            output.push_back(line);
        }
        pollfd waiting{from_child_, POLLIN, 0};
        const int ready = poll(&waiting, 1, answer_limit_s_ * 1000);
        if (ready == 0) throw SpiceError(folder_ + ": ngspice gave no answer in " + std::to_string(answer_limit_s_) + " s");
        if (ready < 0 && errno == EINTR) continue;
        const ssize_t got = read(from_child_, buffer, sizeof buffer);
        if (got <= 0) {
            std::string tail;
            for (size_t k = output.size() > 5 ? output.size() - 5 : 0; k < output.size(); ++k) tail += output[k] + " | ";
            throw SpiceError(folder_ + ": ngspice exited: " + tail);
        }
        pending_.append(buffer, static_cast<size_t>(got));
    }
}

}  // namespace jotile::characterise
