// ============================================================================
// bench.hpp  one cell in one ngspice session
// ============================================================================
#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "cells.hpp"
#include "session.hpp"

namespace jotile::characterise {

struct Context {
    Corner corner;
    std::string pdk_root;
    std::string decks;        // folder of the deck templates
    std::string netlists;     // folder of CELL.spice
    std::string work;         // run folders go below
};

// An input pin's waveform: its level at time 0 and how many times it toggles.
struct PinWave {
    std::string pin;
    int start;
    int toggles;
};

// Values of one transient: toggle times (s) and ramp (s) of every pin, the
// load on every output (F) and the stop time (s).
struct Setting {
    std::map<std::string, std::vector<double>> times;
    std::map<std::string, double> ramps;
    std::map<std::string, std::vector<double>> edge_ramps;   // per toggle where set above 0, else ramps
    double load = 1e-15;
    double stop = 0;
    double max_step = 0;      // 0: from the stop time
};

struct Measure {
    std::string name;
    std::string command;      // the meas line
};

// Measures on node voltages, in volts and seconds
Measure crossing(const std::string& name, const std::string& node, double volts, int direction, double after);
Measure value_at(const std::string& name, const std::string& node, double time);
Measure extreme(const std::string& name, const std::string& kind, const std::string& node, double from, double to);
Measure integral(const std::string& name, const std::string& source, double from, double to);
Measure average(const std::string& name, const std::string& source, double from, double to);

// Ports of the .subckt in a netlist file, in order
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell);

std::string fill_template(const std::string& path, const std::map<std::string, std::string>& fields);

class Bench {
public:
    // A fine bench controls the truncation error tightly (trtol=0.15), for
    // delays and slews; searches and walks run at the default.
    Bench(const Context& context, const CellRow& row, const std::string& task, const std::vector<PinWave>& waves,
          bool fine = false);

    std::map<std::string, double> run(const Setting& setting, const std::vector<Measure>& measures);
    int transients() const { return session_->transients(); }
    double vdd() const { return context_.corner.vdd; }

    // The deck as written, for tests
    static std::string deck(const Context& context, const CellRow& row, const std::string& task,
                            const std::vector<PinWave>& waves, const std::vector<std::string>& ports, bool fine);

private:
    Context context_;
    std::string task_;
    std::vector<PinWave> waves_;
    std::vector<std::string> outputs_;
    std::unique_ptr<Session> session_;
};

}  // namespace jotile::characterise
