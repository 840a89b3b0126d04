// ============================================================================
// bench.cpp  one cell in one ngspice session
// ============================================================================
#include "bench.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace jotile::characterise {

namespace {

std::string number(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string time_param(const std::string& pin, int k) { return "t_" + lower(pin) + "_" + std::to_string(k); }
std::string ramp_param(const std::string& pin) { return "r_" + lower(pin); }
std::string ramp_param(const std::string& pin, int k) { return "r_" + lower(pin) + "_" + std::to_string(k); }

std::string edge_word(int direction) { return direction > 0 ? "rise=1" : "fall=1"; }

}  // namespace

// ---------------------------------------------------------------------------
// Measures
// ---------------------------------------------------------------------------
Measure crossing(const std::string& name, const std::string& node, double volts, int direction, double after) {
    return {name, "meas tran " + name + " when v(" + node + ")=" + number(volts) + " " + edge_word(direction) +
                      " td=" + number(after)};
}

Measure value_at(const std::string& name, const std::string& node, double time) {
    return {name, "meas tran " + name + " find v(" + node + ") at=" + number(time)};
}

Measure extreme(const std::string& name, const std::string& kind, const std::string& node, double from, double to) {
    return {name, "meas tran " + name + " " + kind + " v(" + node + ") from=" + number(from) + " to=" + number(to)};
}

Measure integral(const std::string& name, const std::string& source, double from, double to) {
    return {name, "meas tran " + name + " integ i(" + source + ") from=" + number(from) + " to=" + number(to)};
}

Measure average(const std::string& name, const std::string& source, double from, double to) {
    return {name, "meas tran " + name + " avg i(" + source + ") from=" + number(from) + " to=" + number(to)};
}

// ---------------------------------------------------------------------------
// Netlist and template
// ---------------------------------------------------------------------------
std::vector<std::string> subckt_ports(const std::string& path, const std::string& cell) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::string line;
    std::string header;
    bool inside = false;
    while (std::getline(file, line)) {
        if (!inside) {
            std::istringstream words(line);
            std::string first, name;
            words >> first >> name;
            if (lower(first) == ".subckt" && name == cell) { header = line; inside = true; }
        } else if (!line.empty() && line[0] == '+') {
            header += " " + line.substr(1);
        } else {
            break;
        }
    }
    if (!inside) throw std::runtime_error(path + " holds no .subckt " + cell);
    std::istringstream words(header);
    std::vector<std::string> ports;
    std::string word;
    words >> word >> word;
    while (words >> word) {
        if (word.find('=') != std::string::npos) break;
        ports.push_back(word);
    }
    if (ports.empty()) throw std::runtime_error(path + ": .subckt " + cell + " has no ports");
    return ports;
}

std::string fill_template(const std::string& path, const std::map<std::string, std::string>& fields) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    std::string text = buffer.str();
    for (const auto& [key, value] : fields) {
        const std::string mark = "@" + key + "@";
        for (size_t at = text.find(mark); at != std::string::npos; at = text.find(mark, at + value.size())) {
            text.replace(at, mark.size(), value);
        }
    }
    std::smatch left;
    if (std::regex_search(text, left, std::regex("@[A-Z_]+@"))) {
        throw std::runtime_error(path + ": no value for " + left.str());
    }
    return text;
}

// ---------------------------------------------------------------------------
// Bench
// ---------------------------------------------------------------------------
std::string Bench::deck(const Context& context, const CellRow& row, const std::string& task,
                        const std::vector<PinWave>& waves, const std::vector<std::string>& ports, bool fine) {
    std::string params, sources, loads;
    for (const auto& wave : waves) {
        const std::string level0 = wave.start ? "{vdd}" : "0";
        const std::string level1 = wave.start ? "0" : "{vdd}";
        const std::string ramp = ramp_param(wave.pin);
        params += ".param " + ramp + "=50p";
        std::string points = "0 " + level0;
        for (int k = 1; k <= wave.toggles; ++k) {
            const std::string time = time_param(wave.pin, k);
            const std::string edge_ramp = ramp_param(wave.pin, k);
            params += " " + time + "=" + std::to_string(k) + "n " + edge_ramp + "=50p";
            const bool high_before = (wave.start + k - 1) % 2 == 1;
            points += " {" + time + "-" + edge_ramp + "/2} " + (high_before ? "{vdd}" : "0");
            points += " {" + time + "+" + edge_ramp + "/2} " + (high_before ? "0" : "{vdd}");
        }
        (void)level1;
        params += "\n";
        sources += "V" + wave.pin + " " + wave.pin + " 0 pwl(" + points + ")\n";
    }
    for (const auto& output : row.outputs) {
        loads += "Cload_" + output.pin + " " + output.pin + " 0 {load}\n";
    }

    std::string port_nodes;
    for (const auto& port : ports) {
        bool known = port == "VDD" || port == "VSS";
        for (const auto& wave : waves) known = known || wave.pin == port;
        for (const auto& output : row.outputs) known = known || output.pin == port;
        if (!known) throw std::runtime_error(row.name + ": port " + port + " is neither a supply, a driven input nor an output");
        port_nodes += (port_nodes.empty() ? "" : " ") + port;
    }
    for (const auto& wave : waves) {
        if (std::find(ports.begin(), ports.end(), wave.pin) == ports.end()) {
            throw std::runtime_error(row.name + ": " + wave.pin + " is not a port of the netlist");
        }
    }

    return fill_template(context.decks + "/cell.sp", {
        {"CELL", row.name},
        {"TASK", task},
        {"CORNER", context.corner.name},
        {"MODELS", context.pdk_root + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"},
        {"SECTION", context.corner.section},
        {"TEMP", number(context.corner.temp)},
        {"VDD", number(context.corner.vdd)},
        {"PARAMS", params},
        {"NETLIST", context.netlists + "/" + row.name + ".spice"},
        {"SOURCES", sources},
        {"PORTS", port_nodes},
        {"LOADS", loads},
        {"OPTIONS", fine ? " trtol=0.15" : ""},
    });
}

Bench::Bench(const Context& context, const CellRow& row, const std::string& task, const std::vector<PinWave>& waves,
             bool fine)
    : context_(context), task_(row.name + "/" + task), waves_(waves) {
    for (const auto& output : row.outputs) outputs_.push_back(output.pin);
    const auto ports = subckt_ports(context.netlists + "/" + row.name + ".spice", row.name);
    const std::string text = deck(context, row, task, waves, ports, fine);
    session_ = std::make_unique<Session>(context.work + "/" + row.name + "/" + task, text, context.pdk_root);
}

std::map<std::string, double> Bench::run(const Setting& setting, const std::vector<Measure>& measures) {
    // Sources and loads are changed in place with alter. alterparam and reset
    // would parse the deck and the model library again before every run.
    std::vector<std::string> lines;
    const double vdd = context_.corner.vdd;
    for (const auto& wave : waves_) {
        const auto ramp = setting.ramps.find(wave.pin);
        if (ramp == setting.ramps.end() || !(ramp->second > 0)) throw std::runtime_error("no ramp for " + wave.pin);
        std::string points = "0 " + number(wave.start ? vdd : 0.0);
        if (wave.toggles > 0) {
            const auto times = setting.times.find(wave.pin);
            if (times == setting.times.end() || static_cast<int>(times->second.size()) != wave.toggles) {
                throw std::runtime_error("wrong count of toggle times for " + wave.pin);
            }
            const auto own = setting.edge_ramps.find(wave.pin);
            if (own != setting.edge_ramps.end() && own->second.size() > static_cast<size_t>(wave.toggles)) {
                throw std::runtime_error("more edge ramps than toggles for " + wave.pin);
            }
            double last = 0;
            for (int k = 0; k < wave.toggles; ++k) {
                const double time = times->second[k];
                double edge_ramp = ramp->second;
                if (own != setting.edge_ramps.end() && static_cast<size_t>(k) < own->second.size() && own->second[k] > 0) {
                    edge_ramp = own->second[k];
                }
                if (time - edge_ramp / 2 <= last) {
                    throw std::runtime_error(wave.pin + ": toggle " + std::to_string(k + 1) + " overlaps the one before");
                }
                last = time + edge_ramp / 2;
                const bool high_before = (wave.start + k) % 2 == 1;
                points += " " + number(time - edge_ramp / 2) + " " + number(high_before ? vdd : 0.0);
                points += " " + number(time + edge_ramp / 2) + " " + number(high_before ? 0.0 : vdd);
            }
            if (last >= setting.stop) throw std::runtime_error(wave.pin + ": toggles past the stop time");
        }
        lines.push_back("alter @v" + lower(wave.pin) + "[pwl] = [ " + points + " ]");
    }
    for (const auto& output : outputs_) lines.push_back("alter cload_" + lower(output) + " = " + number(setting.load));
    const double longest = setting.max_step > 0 ? setting.max_step : std::clamp(setting.stop / 100, 1e-12, 50e-12);
    lines.push_back("tran " + number(longest / 4) + " " + number(setting.stop) + " 0 " + number(longest));
    std::vector<std::string> names;
    for (const auto& measure : measures) lines.push_back(measure.command);
    for (const auto& measure : measures) {
        lines.push_back("echo value: " + measure.name + " $&" + measure.name);
        names.push_back(measure.name);
    }
    lines.push_back("destroy all");
    const auto output = session_->command(lines);
    session_->count_transient();
    try {
        return read_values(output, names);
    } catch (const SpiceError& error) {
        throw SpiceError(task_ + ": " + error.what());
    }
}

}  // namespace jotile::characterise
