// ============================================================================
// session.hpp  ngspice in pipe mode and its printed values
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <sys/types.h>
#include <vector>

namespace jotile::characterise {

struct SpiceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Values printed as "value: NAME NUMBER". Every name must be there exactly once
// with a finite number. An error line, a failed measure, a garbled line or a
// stray name throws.
std::map<std::string, double> read_values(const std::vector<std::string>& lines,
                                          const std::vector<std::string>& names);

// ngspice's rusage counters, summed over every transient of a session
struct Usage {
    double analysis_s = 0;     // transient analysis time
    double load_s = 0;         // matrix load time, the model evaluation
    long points = 0;           // time points tried
    long rejected = 0;         // time points rejected by the truncation error
    long iterations = 0;       // Newton iterations
};

// Reads the lines of "rusage trantime loadtime tranpoints rejected traniter".
// A missing, doubled or garbled figure throws.
Usage read_usage(const std::vector<std::string>& lines);

// One line a session for the profile: task, runs, wall time and usage
struct SessionProfile {
    std::string task;
    int transients = 0;
    double wall_s = 0;
    Usage usage;
    std::string error;        // why the usage could not be read, else empty
};

// Profiles of every session closed so far, in the order they closed
std::vector<SessionProfile> session_profiles();

// One ngspice process serving many transients of one deck. Runs in its own
// folder with a .spiceinit that loads the kit's OSDI models on one thread.
class Session {
public:
    Session(const std::string& folder, const std::string& deck, const std::string& pdk_root,
            int answer_limit_s = 600);
    ~Session();
    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    std::vector<std::string> command(const std::vector<std::string>& lines);
    int transients() const { return transients_; }
    void count_transient() { ++transients_; }

private:
    std::string folder_;
    pid_t child_ = -1;
    int to_child_ = -1;
    int from_child_ = -1;
    int answer_limit_s_;
    int marks_ = 0;
    int transients_ = 0;
    double started_ = 0;
    std::string pending_;
    FILE* transcript_ = nullptr;
};

}  // namespace jotile::characterise
