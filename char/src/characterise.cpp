// ============================================================================
// characterise.cpp  benches of the characteriser
// ============================================================================
#include "characterise.hpp"

#include <algorithm>
#include <array>
#include <memory>
#include <mutex>
#include <cmath>
#include <cstdio>
#include <set>
#include <stdexcept>

#include "logic.hpp"
#include "search.hpp"

namespace jotile::characterise {

namespace {

constexpr double kNs          = 1e-9;
constexpr double kPf          = 1e-12;
constexpr double kQuickSlew   = 0.05;     // ns, edges that only lead up to a measurement
constexpr double kLightLoad   = 0.001;    // pF, first load of the grid
constexpr double kLead        = 0.3e-9;   // s, quiet time before and after a preparing edge
constexpr double kSkew        = 0.3e-9;   // s, late clock copy in the skewed benches
constexpr double kPushOut     = 1.1;      // delay push-out that ends a setup or pulse
constexpr double kGlitch      = 0.1;      // share of the swing that ends a hold
constexpr double kRail        = 0.1;      // share of the swing an output may stand off its rail
constexpr double kSettle      = 1.2e-9;   // s, after the last edge of a race or pulse
constexpr double kTolerance   = 6e-12;    // s
constexpr double kGuessWindow = 50e-12;   // s, first step out from a search's guess

std::string side_text(const Levels& side) {
    std::string text;
    for (const auto& [pin, level] : side) text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

std::string job_name(const std::string& kind, const std::string& detail) {
    std::string name = kind + (detail.empty() ? "" : "_" + detail);
    for (char& c : name) if (c == '&' || c == '!' || c == ' ') c = c == '!' ? 'n' : '_';
    return name;
}

double slew_of(double first, double second) { return std::fabs(second - first); }

// Energy drawn from VDD over a window, less the standing current of the state
// after it, in joules
double drawn_energy(double vdd, double charge_integral, double standing_current, double window) {
    return -vdd * (charge_integral - standing_current * window);
}

// ---------------------------------------------------------------------------
// Output edge measures
// ---------------------------------------------------------------------------
// Delay, slew and energy of one output edge after an input edge at `edge`
struct EdgeWindow {
    double edge;          // 50 % of the input ramp
    double ramp;
    double end;           // end of the energy window
    double quiet;         // standing current is averaged over [end - quiet, end]
};

std::vector<Measure> edge_measures(const std::string& tag, const std::string& output, int direction, double vdd,
                                   const EdgeWindow& window) {
    const double start = window.edge - window.ramp / 2;
    return {
        crossing(tag + "_mid", output, 0.5 * vdd, direction, start),
        crossing(tag + "_low", output, 0.2 * vdd, direction, start),
        crossing(tag + "_high", output, 0.8 * vdd, direction, start),
    };
}

std::vector<Measure> energy_measures(const std::string& tag, const EdgeWindow& window) {
    const double start = window.edge - window.ramp / 2;
    return {
        integral(tag + "_charge", "Vvdd", start, window.end),
        average(tag + "_standing", "Vvdd", window.end - window.quiet, window.end),
    };
}

void store_edge(EdgeTables& tables, size_t i, size_t j, const std::map<std::string, double>& values,
                const std::string& tag, const std::string& energy_tag, const EdgeWindow& window, double vdd,
                double load_energy, int share) {
    tables.delay.at(i, j) = (values.at(tag + "_mid") - window.edge) / kNs;
    tables.slew.at(i, j) = slew_of(values.at(tag + "_low"), values.at(tag + "_high")) / kNs;
    const double start = window.edge - window.ramp / 2;
    const double joules = drawn_energy(vdd, values.at(energy_tag + "_charge"), values.at(energy_tag + "_standing"),
                                       window.end - start);
    tables.energy.at(i, j) = (joules - load_energy) / share / kPf;
}

EdgeTables grid_tables() {
    return {Table(slew_index(), load_index()), Table(slew_index(), load_index()), Table(slew_index(), load_index())};
}

// ---------------------------------------------------------------------------
// Walks: a list of input vectors, one a step
// ---------------------------------------------------------------------------
struct Walk {
    std::vector<std::string> pins;
    std::vector<Levels> vectors;
};

std::vector<PinWave> walk_waves(const Walk& walk) {
    std::vector<PinWave> waves;
    for (const auto& pin : walk.pins) {
        int toggles = 0;
        for (size_t k = 1; k < walk.vectors.size(); ++k) toggles += walk.vectors[k].at(pin) != walk.vectors[k - 1].at(pin);
        waves.push_back({pin, walk.vectors.front().at(pin) ? 1 : 0, toggles});
    }
    return waves;
}

Setting walk_setting(const Walk& walk, double step, double ramp, double load) {
    Setting setting;
    setting.load = load;
    for (const auto& pin : walk.pins) {
        setting.ramps[pin] = ramp;
        auto& times = setting.times[pin];
        for (size_t k = 1; k < walk.vectors.size(); ++k) {
            if (walk.vectors[k].at(pin) != walk.vectors[k - 1].at(pin)) times.push_back(k * step);
        }
        if (times.empty()) setting.times.erase(pin);
    }
    setting.stop = walk.vectors.size() * step;
    return setting;
}

// Per step k >= 1: supply charge over the step, standing supply current at its
// end, and the charge of every pin that moved into it
struct StepFigures {
    double supply_charge;
    double standing;
    std::map<std::string, double> pin_charge;
};

std::vector<StepFigures> run_walk(Bench& bench, const Walk& walk, double step, double ramp, double load,
                                  double max_step = 0) {
    Setting setting = walk_setting(walk, step, ramp, load);
    setting.max_step = max_step;
    std::vector<Measure> measures;
    for (size_t k = 0; k < walk.vectors.size(); ++k) {
        const double from = k == 0 ? 0.0 : k * step - ramp / 2;
        const double to = (k + 1) * step - (k + 1 < walk.vectors.size() ? ramp / 2 : 0.0);
        const std::string tag = "s" + std::to_string(k);
        measures.push_back(integral(tag + "_supply", "Vvdd", from, to));
        measures.push_back(average(tag + "_standing", "Vvdd", to - 0.25 * step, to));
        if (k == 0) continue;
        for (const auto& pin : walk.pins) {
            if (walk.vectors[k].at(pin) != walk.vectors[k - 1].at(pin)) {
                measures.push_back(integral(tag + "_" + pin, "V" + pin, from, to));
            }
        }
    }
    const auto values = bench.run(setting, measures);
    std::vector<StepFigures> steps;
    for (size_t k = 0; k < walk.vectors.size(); ++k) {
        const std::string tag = "s" + std::to_string(k);
        StepFigures figures{values.at(tag + "_supply"), values.at(tag + "_standing"), {}};
        for (const auto& pin : walk.pins) {
            if (values.count(tag + "_" + pin)) figures.pin_charge[pin] = values.at(tag + "_" + pin);
        }
        steps.push_back(figures);
    }
    return steps;
}

// Capacitance as charge over swing, averaged over every edge of each pin
void store_capacitance(const Walk& walk, const std::vector<StepFigures>& steps, double vdd, CellFigures& figures) {
    std::map<std::string, std::pair<double, int>> rising, falling;
    for (size_t k = 1; k < walk.vectors.size(); ++k) {
        for (const auto& [pin, charge] : steps[k].pin_charge) {
            auto& sum = walk.vectors[k].at(pin) ? rising[pin] : falling[pin];
            sum.first += std::fabs(charge) / vdd;
            ++sum.second;
        }
    }
    for (const auto& pin : walk.pins) {
        if (!rising.count(pin) || !falling.count(pin)) throw std::runtime_error("walk never moves " + pin + " both ways");
        figures.capacitance[pin] = {rising[pin].first / rising[pin].second / kPf,
                                    falling[pin].first / falling[pin].second / kPf};
    }
}

// Leakage of each listed state, as power from VDD, averaged over its visits
void store_leakage(const std::vector<std::string>& whens, const std::vector<StepFigures>& steps, double vdd,
                   CellFigures& figures) {
    std::map<std::string, std::pair<double, int>> sums;
    std::vector<std::string> order;
    for (size_t k = 0; k < steps.size(); ++k) {
        if (whens[k].empty()) continue;
        if (!sums.count(whens[k])) order.push_back(whens[k]);
        sums[whens[k]].first += -vdd * steps[k].standing;
        ++sums[whens[k]].second;
    }
    for (const auto& when : order) figures.leakage.push_back({when, sums[when].first / sums[when].second});
}

double stop_after(double last_edge, double settle) { return last_edge + settle; }

// Leakage needs each state held long: internal nodes that only leakage
// charges settle over tens of nanoseconds, and a short hold reads their
// charging current as leakage.
constexpr double kLeakageHold = 1e-6;
constexpr double kLeakageStep = 5e-9;

void leakage_walk(const Context& context, const CellRow& row, const Walk& walk, const std::vector<std::string>& whens,
                  CellFigures& figures, std::mutex& lock, int& transients) {
    Bench bench(context, row, "leakage", walk_waves(walk));
    const auto steps = run_walk(bench, walk, kLeakageHold, ramp_of(kQuickSlew) * kNs, kLightLoad * kPf, kLeakageStep);
    transients += bench.transients();
    std::lock_guard<std::mutex> guard(lock);
    store_leakage(whens, steps, context.corner.vdd, figures);
}

std::string table_note(const std::string& name, const Table& table) {
    std::string text = name + " ns:";
    char value[32];
    for (double entry : table.values) {
        std::snprintf(value, sizeof value, " %.4f", entry);
        text += value;
    }
    return text;
}

}  // namespace

// ===========================================================================
// Shared
// ===========================================================================
double settle_time(const Corner& corner, double ramp, double load_farad) {
    return ramp + 0.8e-9 + corner.settle_ns_per_pf * kNs * (load_farad / kPf);
}

double grid_guess(const Table& table, size_t i, size_t j) {
    if (i == 0 && j == 0) throw std::runtime_error("the first grid point has no neighbour to guess from");
    if (i == 0) return table.at(0, j - 1);
    if (j == 0) return table.at(i - 1, 0);
    return table.at(i, j - 1) + table.at(i - 1, j) - table.at(i - 1, j - 1);
}

Table larger_of(const Table& first, const Table& second) {
    if (first.index1 != second.index1 || first.index2 != second.index2 || first.values.size() != second.values.size()) {
        throw std::runtime_error("tables of different grids cannot be merged");
    }
    Table larger = first;
    for (size_t k = 0; k < larger.values.size(); ++k) larger.values[k] = std::max(first.values[k], second.values[k]);
    return larger;
}

void take_slowest(const std::vector<SideRun>& runs, EdgeTables& rise, EdgeTables& fall) {
    if (runs.empty()) throw std::runtime_error("an arc with no side state");
    rise = runs.front().rise;
    fall = runs.front().fall;
    for (const auto& run : runs) {
        for (size_t k = 0; k < rise.delay.values.size(); ++k) {
            if (run.rise.delay.values[k] > rise.delay.values[k]) {
                rise.delay.values[k] = run.rise.delay.values[k];
                rise.slew.values[k] = run.rise.slew.values[k];
                rise.energy.values[k] = run.rise.energy.values[k];
            }
            if (run.fall.delay.values[k] > fall.delay.values[k]) {
                fall.delay.values[k] = run.fall.delay.values[k];
                fall.slew.values[k] = run.fall.slew.values[k];
                fall.energy.values[k] = run.fall.energy.values[k];
            }
        }
    }
}

std::vector<std::pair<Levels, int>> sensitising_states(const CellRow& row, const std::string& output,
                                                       const std::string& input) {
    const Output* found = nullptr;
    for (const auto& one : row.outputs) if (one.pin == output) found = &one;
    if (!found) throw std::runtime_error(row.name + " has no output " + output);
    std::vector<std::string> others;
    for (const auto& pin : row.inputs) if (pin != input) others.push_back(pin);
    std::vector<std::pair<Levels, int>> states;
    for (unsigned code = 0; code < (1u << others.size()); ++code) {
        Levels levels;
        for (size_t k = 0; k < others.size(); ++k) levels[others[k]] = (code >> k) & 1u;
        Levels low = levels, high = levels;
        low[input] = false;
        high[input] = true;
        const bool out_low = evaluate(found->function, low);
        const bool out_high = evaluate(found->function, high);
        if (out_low != out_high) states.push_back({levels, out_high ? 1 : -1});
    }
    return states;
}

// ===========================================================================
// Combinational cells
// ===========================================================================
namespace {

SideRun comb_side(const Context& context, const CellRow& row, const std::string& output, const std::string& input,
                  const Levels& side, int sense, int& transients) {
    std::vector<PinWave> waves;
    for (const auto& pin : row.inputs) waves.push_back({pin, pin == input ? 0 : (side.at(pin) ? 1 : 0), pin == input ? 2 : 0});
    Bench bench(context, row, job_name("arc_" + input + "_" + output, side_text(side)), waves, true);
    const double vdd = context.corner.vdd;

    SideRun run{side, grid_tables(), grid_tables()};
    for (size_t i = 0; i < slew_index().size(); ++i) {
        for (size_t j = 0; j < load_index().size(); ++j) {
            const double ramp = ramp_of(slew_index()[i]) * kNs;
            const double load = load_index()[j] * kPf;
            const double settle = settle_time(context.corner, ramp, load);
            const double first = ramp / 2 + kLead;
            const double second = first + settle;
            const double stop = stop_after(second, settle);

            Setting setting;
            setting.load = load;
            for (const auto& pin : row.inputs) setting.ramps[pin] = pin == input ? ramp : ramp_of(kQuickSlew) * kNs;
            setting.times[input] = {first, second};
            setting.stop = stop;

            const EdgeWindow up{first, ramp, second - ramp / 2, 0.1 * settle};
            const EdgeWindow down{second, ramp, stop, 0.1 * settle};
            auto measures = edge_measures("a", output, sense, vdd, up);
            for (auto& m : edge_measures("b", output, -sense, vdd, down)) measures.push_back(m);
            for (auto& m : energy_measures("ea", up)) measures.push_back(m);
            for (auto& m : energy_measures("eb", down)) measures.push_back(m);
            const auto values = bench.run(setting, measures);

            const double load_energy = load * vdd * vdd;
            EdgeTables& first_edge = sense > 0 ? run.rise : run.fall;
            EdgeTables& second_edge = sense > 0 ? run.fall : run.rise;
            store_edge(first_edge, i, j, values, "a", "ea", up, vdd, sense > 0 ? load_energy : 0.0, 1);
            store_edge(second_edge, i, j, values, "b", "eb", down, vdd, sense > 0 ? 0.0 : load_energy, 1);
        }
    }
    transients += bench.transients();
    return run;
}

void comb_jobs(const Context& context, const CellRow& row, CellFigures& figures, std::mutex& lock, std::vector<Job>& jobs) {
    // Arcs: one job a side state, merged into the slowest when the last ends
    for (const auto& output : row.outputs) {
        for (const auto& input : row.inputs) {
            const auto states = sensitising_states(row, output.pin, input);
            if (states.empty()) continue;
            std::set<int> senses;
            for (const auto& state : states) senses.insert(state.second);
            for (int sense : senses) {
                std::vector<Levels> sides;
                std::string when;
                for (const auto& state : states) {
                    if (state.second != sense) continue;
                    sides.push_back(state.first);
                    when += (when.empty() ? "" : "|") + std::string("(") + side_text(state.first) + ")";
                }
                if (senses.size() == 1) when.clear();
                auto runs = std::make_shared<std::vector<SideRun>>();
                auto left = std::make_shared<int>(static_cast<int>(sides.size()));
                const std::string out = output.pin;
                for (const auto& side : sides) {
                    jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
                        SideRun run = comb_side(context, row, out, input, side, sense, transients);
                        std::lock_guard<std::mutex> guard(lock);
                        runs->push_back(run);
                        if (--*left > 0) return;
                        TimingArc arc;
                        arc.output = out;
                        arc.related = input;
                        arc.type = "combinational";
                        arc.sense = sense > 0 ? "positive_unate" : "negative_unate";
                        arc.when = when;
                        // Jobs end in any order; near-equal delays must pick the same state each time
                        std::sort(runs->begin(), runs->end(), [](const SideRun& a, const SideRun& b) {
                            return side_text(a.side) < side_text(b.side);
                        });
                        take_slowest(*runs, arc.rise, arc.fall);
                        figures.arcs.push_back(arc);
                    });
                }
            }
        }
    }

    // Pin capacitance and leakage: every input moved up and down under every side state
    jobs.push_back([&context, &row, &figures, &lock](int& transients) {
        Walk walk{row.inputs, {}};
        for (const auto& input : row.inputs) {
            std::vector<std::string> others;
            for (const auto& pin : row.inputs) if (pin != input) others.push_back(pin);
            for (unsigned code = 0; code < (1u << others.size()); ++code) {
                Levels levels;
                for (size_t k = 0; k < others.size(); ++k) levels[others[k]] = (code >> k) & 1u;
                for (bool level : {false, true, false}) {
                    levels[input] = level;
                    walk.vectors.push_back(levels);
                }
            }
        }
        Bench bench(context, row, "pins", walk_waves(walk));
        const double step = 3e-9;
        const auto steps = run_walk(bench, walk, step, ramp_of(kQuickSlew) * kNs, kLightLoad * kPf);
        transients += bench.transients();
        std::lock_guard<std::mutex> guard(lock);
        store_capacitance(walk, steps, context.corner.vdd, figures);
    });

    // Leakage of every input vector, in Gray code order
    jobs.push_back([&context, &row, &figures, &lock](int& transients) {
        Walk walk{row.inputs, {}};
        std::vector<std::string> whens;
        for (unsigned k = 0; k < (1u << row.inputs.size()); ++k) {
            const unsigned code = k ^ (k >> 1);
            Levels levels;
            for (size_t bit = 0; bit < row.inputs.size(); ++bit) levels[row.inputs[bit]] = (code >> bit) & 1u;
            walk.vectors.push_back(levels);
            whens.push_back(side_text(levels));
        }
        leakage_walk(context, row, walk, whens, figures, lock, transients);
    });
}

}  // namespace

// ===========================================================================
// Latches and registers
// ===========================================================================
namespace {

constexpr double kMasterSettle = 0.6e-9;   // s, data ahead of a register's capturing edge
constexpr double kSlaveLoad    = 0.5e-9;   // s, after the edge that loads a register's slave

struct LatchPins {
    std::vector<std::string> data;
    std::vector<std::string> clocks;
    std::vector<std::string> outputs;
    bool is_register = false;
};

LatchPins latch_pins(const CellRow& row) {
    LatchPins pins;
    for (const auto& copy : row.copies) { pins.data.push_back(copy.data); pins.clocks.push_back(copy.clock); }
    for (const auto& output : row.outputs) pins.outputs.push_back(output.pin);
    pins.is_register = row.kind == Kind::Register;
    return pins;
}

std::string constraint_type(const LatchPins& pins, const std::string& kind) {
    return kind + (pins.is_register ? "_rising" : "_falling");
}

double data_ahead(const LatchPins& pins) { return pins.is_register ? kMasterSettle : kLead; }

// A register starts with its clocks low and its master open. The operating
// point can leave the closed slave at either bit, so one quick rising edge
// loads it with the master's bit first. After that edge the clocks are high,
// as a latch's are at time 0, and the latch's sequence runs from loading_time.
PinWave clock_wave(const LatchPins& pins, const std::string& pin, int toggles) {
    return pins.is_register ? PinWave{pin, 0, toggles + 1} : PinWave{pin, 1, toggles};
}

double quick_ramp() { return ramp_of(kQuickSlew) * kNs; }

double loading_edge() { return quick_ramp() / 2 + kLead; }

double loading_time(const LatchPins& pins) {
    return pins.is_register ? loading_edge() + quick_ramp() / 2 + kSlaveLoad : 0.0;
}

// An edge put before a pin's others, with a ramp of its own
void insert_edge(Setting& setting, const std::string& pin, double time, double ramp) {
    auto& times = setting.times[pin];
    times.insert(times.begin(), time);
    auto& ramps = setting.edge_ramps[pin];
    ramps.insert(ramps.begin(), ramp);
}

void add_loading_edge(const LatchPins& pins, Setting& setting) {
    if (!pins.is_register) return;
    for (const auto& pin : pins.clocks) insert_edge(setting, pin, loading_edge(), quick_ramp());
}

bool is_in(const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) != list.end();
}

// Delay tables from data while open, and from the rising clock
void latch_delay(const Context& context, const CellRow& row, bool from_clock, std::vector<TimingArc>& arcs,
                 int& transients) {
    const LatchPins pins = latch_pins(row);
    std::vector<PinWave> waves;
    for (const auto& pin : pins.data) waves.push_back({pin, 0, 2});
    for (const auto& pin : pins.clocks) waves.push_back(from_clock ? clock_wave(pins, pin, 4) : PinWave{pin, 1, 0});
    Bench bench(context, row, from_clock ? "clock_to_q" : "data_to_q", waves, true);
    const double vdd = context.corner.vdd;
    const int share = static_cast<int>(pins.outputs.size());

    std::map<std::string, EdgeTables> rise, fall;
    for (const auto& q : pins.outputs) { rise[q] = grid_tables(); fall[q] = grid_tables(); }

    for (size_t i = 0; i < slew_index().size(); ++i) {
        for (size_t j = 0; j < load_index().size(); ++j) {
            const double ramp = ramp_of(slew_index()[i]) * kNs;
            const double quick = ramp_of(kQuickSlew) * kNs;
            const double load = load_index()[j] * kPf;
            const double settle = settle_time(context.corner, ramp, load);
            Setting setting;
            setting.load = load;
            double up, down, rise_end;
            if (from_clock) {
                const double close1 = loading_time(pins) + ramp / 2 + kLead;
                const double data1 = close1 + ramp / 2 + kLead + quick / 2;
                up = data1 + quick / 2 + data_ahead(pins) + ramp / 2;
                const double close2 = up + settle;
                const double data2 = close2 + ramp / 2 + kLead + quick / 2;
                down = data2 + quick / 2 + data_ahead(pins) + ramp / 2;
                for (const auto& pin : pins.data) { setting.times[pin] = {data1, data2}; setting.ramps[pin] = quick; }
                for (const auto& pin : pins.clocks) { setting.times[pin] = {close1, up, close2, down}; setting.ramps[pin] = ramp; }
                add_loading_edge(pins, setting);
                setting.stop = stop_after(down, settle);
                rise_end = close2 - ramp / 2;
            } else {
                up = ramp / 2 + kLead;
                down = up + settle;
                for (const auto& pin : pins.data) { setting.times[pin] = {up, down}; setting.ramps[pin] = ramp; }
                for (const auto& pin : pins.clocks) setting.ramps[pin] = quick;
                setting.stop = stop_after(down, settle);
                rise_end = down - ramp / 2;
            }

            // The rising window ends where the next preparing edge begins
            const EdgeWindow rising{up, ramp, rise_end, 0.1 * settle};
            const EdgeWindow falling{down, ramp, setting.stop, 0.1 * settle};
            std::vector<Measure> measures;
            for (size_t k = 0; k < pins.outputs.size(); ++k) {
                for (auto& m : edge_measures("r" + std::to_string(k), pins.outputs[k], 1, vdd, rising)) measures.push_back(m);
                for (auto& m : edge_measures("f" + std::to_string(k), pins.outputs[k], -1, vdd, falling)) measures.push_back(m);
            }
            for (auto& m : energy_measures("er", rising)) measures.push_back(m);
            for (auto& m : energy_measures("ef", falling)) measures.push_back(m);
            const auto values = bench.run(setting, measures);

            const double load_energy = share * load * vdd * vdd;
            for (size_t k = 0; k < pins.outputs.size(); ++k) {
                store_edge(rise[pins.outputs[k]], i, j, values, "r" + std::to_string(k), "er", rising, vdd, load_energy, share);
                store_edge(fall[pins.outputs[k]], i, j, values, "f" + std::to_string(k), "ef", falling, vdd, 0.0, share);
            }
        }
    }
    transients += bench.transients();

    // Copies switch together, so every data or clock pin gets the same tables
    for (const auto& q : pins.outputs) {
        for (const auto& related : from_clock ? pins.clocks : pins.data) {
            TimingArc arc;
            arc.output = q;
            arc.related = related;
            arc.type = from_clock ? "rising_edge" : "combinational";
            arc.sense = from_clock ? "non_unate" : "positive_unate";
            arc.rise = rise[q];
            arc.fall = fall[q];
            arc.energy_share = share;
            arcs.push_back(arc);
        }
    }
}

// A race between data and the closing clock edge, falling for a latch and
// rising for a register. `late_data` moves at close - lead; the other data
// pins move at close - early. `early_clock` moves at close; the other clocks
// move at close + skew.
struct Race {
    std::vector<std::string> late_data;
    std::string early_clock;
    double skew = 0;
    bool hold = false;          // data moves after the edge and must not be taken
};

class RaceBench {
public:
    // A register's hold bench starts with the late data's bit in the slave,
    // so that the edge must write the bit ahead of it. With the slave already
    // at the kept bit, a half-written master would still read as held.
    RaceBench(const Context& context, const CellRow& row, const std::string& task, int data_edge, bool hold = false)
        : pins_(latch_pins(row)), edge_(data_edge), vdd_(context.corner.vdd), writes_old_(hold && pins_.is_register),
          bench_(context, row, task, waves(latch_pins(row), data_edge, writes_old_)) {}

    int transients() const { return bench_.transients(); }

    // Whether the outputs move in a race: always in a setup, and in a register's hold
    bool switching(const Race& race) const { return !race.hold || writes_old_; }

    // Lead of the data before the closing clock: positive for a setup, and
    // for a hold the time after it (then negative leads)
    Setting setting(const Race& race, double lead, double data_ramp, double clock_ramp, double early) const {
        Setting setting;
        setting.load = kLightLoad * kPf;
        const double data_lead = race.hold ? -lead : lead;

        // A register's master opens again, on a quick edge, once its slave holds the old bit
        const double reopen = loading_time(pins_) + quick_ramp() / 2 + kLead;
        const double begin = pins_.is_register ? reopen + quick_ramp() / 2 : 0.0;
        double close = begin + std::max({data_lead, early, 0.0}) + std::max(data_ramp, clock_ramp) / 2 + kLead;
        const double old_bit = begin + data_ramp / 2 + kLead;
        if (writes_old_) close = std::max(close, old_bit + early + data_ramp + kLead);
        for (const auto& pin : pins_.data) {
            setting.ramps[pin] = data_ramp;
            const bool late = is_in(race.late_data, pin);
            setting.times[pin] = {close - (late ? data_lead : early)};
            if (writes_old_) setting.times[pin].insert(setting.times[pin].begin(), old_bit);
        }
        for (const auto& pin : pins_.clocks) {
            setting.ramps[pin] = clock_ramp;
            setting.times[pin] = {pin == race.early_clock ? close : close + race.skew};
            if (pins_.is_register) insert_edge(setting, pin, reopen, quick_ramp());
        }
        add_loading_edge(pins_, setting);
        const double last = std::max(close + race.skew, close - data_lead);
        setting.stop = last + std::max(data_ramp, clock_ramp) / 2 + kSettle;
        return setting;
    }

    // A latch's delay runs from the late data, a register's from the last
    // clock edge of the race
    double origin(const Setting& setting, const Race& race) const {
        double time = 0;
        if (pins_.is_register) {
            for (const auto& pin : pins_.clocks) time = std::max(time, setting.times.at(pin).back());
            return time;
        }
        for (const auto& pin : pins_.data) if (is_in(race.late_data, pin)) time = setting.times.at(pin).front();
        return time;
    }

    // Each output's 50 % crossing after the first data move, from the origin
    double reference_delay(const Setting& setting, const Race& race) {
        double first = 1e9;
        for (const auto& pin : pins_.data) {
            first = std::min(first, setting.times.at(pin).front() - setting.ramps.at(pin) / 2);
        }
        const double late = origin(setting, race);
        std::vector<Measure> measures;
        for (size_t k = 0; k < pins_.outputs.size(); ++k) {
            measures.push_back(crossing("q" + std::to_string(k), pins_.outputs[k], 0.5 * vdd_, written_bit(race) ? 1 : -1, first));
        }
        const auto values = bench_.run(setting, measures);
        double delay = 0;
        for (const auto& [name, time] : values) delay = std::max(delay, time - late);
        return delay;
    }

    // Setup: the new bit is at every output by the origin plus the pushed-out
    // delay, and stays. Hold: the old bit stays, and no output moves off it by
    // more than kGlitch of the swing after the clock starts to move.
    bool passes(const Setting& setting, const Race& race, double reference) {
        const double high = written_bit(race) ? vdd_ : 0.0;      // rail of the bit the edge must leave
        std::vector<Measure> measures;
        const double late = origin(setting, race);
        const double falling = setting.times.at(race.early_clock).back() - setting.ramps.at(race.early_clock) / 2;
        for (size_t k = 0; k < pins_.outputs.size(); ++k) {
            const std::string q = pins_.outputs[k];
            const std::string tag = "q" + std::to_string(k);
            measures.push_back(value_at(tag + "_end", q, setting.stop - 1e-12));
            if (!switching(race)) {
                measures.push_back(extreme(tag + "_max", "max", q, falling, setting.stop));
                measures.push_back(extreme(tag + "_min", "min", q, falling, setting.stop));
            } else {
                measures.push_back(value_at(tag + "_due", q, late + kPushOut * reference));
            }
        }
        const auto values = bench_.run(setting, measures);
        for (size_t k = 0; k < pins_.outputs.size(); ++k) {
            const std::string tag = "q" + std::to_string(k);
            if (!switching(race)) {
                const double old_rail = high;
                if (std::fabs(values.at(tag + "_end") - old_rail) > kRail * vdd_) return false;
                const double moved = std::max(std::fabs(values.at(tag + "_max") - old_rail),
                                              std::fabs(values.at(tag + "_min") - old_rail));
                if (moved > kGlitch * vdd_) return false;
            } else {
                if (std::fabs(values.at(tag + "_end") - high) > kRail * vdd_) return false;
                if (std::fabs(values.at(tag + "_due") - high) > 0.5 * vdd_) return false;
            }
        }
        return true;
    }

private:
    // The data's bit after the race for a setup, before it for a hold
    bool written_bit(const Race& race) const { return race.hold ? !edge_ : edge_; }

    static std::vector<PinWave> waves(const LatchPins& pins, int data_edge, bool writes_old) {
        std::vector<PinWave> list;
        for (const auto& pin : pins.data) {
            list.push_back(writes_old ? PinWave{pin, data_edge ? 1 : 0, 2} : PinWave{pin, data_edge ? 0 : 1, 1});
        }
        for (const auto& pin : pins.clocks) list.push_back(pins.is_register ? PinWave{pin, 0, 3} : PinWave{pin, 1, 1});
        return list;
    }

    LatchPins pins_;
    int edge_;
    double vdd_;
    bool writes_old_;
    Bench bench_;
};

// Search range of one constraint grid point: leads from `unsafe` (data well
// after the edge) to `safe` (well before it)
struct RacePoint {
    double data_ramp;
    double clock_ramp;
    double safe;
    double unsafe;
    double early;
};

RacePoint race_point(size_t i, size_t j) {
    RacePoint point;
    point.data_ramp = ramp_of(constraint_index()[i]) * kNs;
    point.clock_ramp = ramp_of(constraint_index()[j]) * kNs;
    point.safe = 0.6e-9 + 0.5 * point.clock_ramp + 0.5 * point.data_ramp;
    point.unsafe = -(0.3e-9 + 0.5 * point.clock_ramp + 0.5 * point.data_ramp);
    point.early = point.safe + 0.2e-9;
    return point;
}

// Halvings that bring the range within the tolerance, fixed before the search
int search_steps(double width) { return halvings(width, kTolerance); }

// The delay that a setup may push out, from the safe end
double race_reference(RaceBench& bench, const Race& race, const RacePoint& point) {
    if (!bench.switching(race)) return 0;
    return bench.reference_delay(bench.setting(race, point.safe, point.data_ramp, point.clock_ramp, point.early), race);
}

bool race_passes(RaceBench& bench, const Race& race, const RacePoint& point, double reference, double lead) {
    return bench.passes(bench.setting(race, lead, point.data_ramp, point.clock_ramp, point.early), race, reference);
}

// Least passing lead: a setup before the edge, a hold after it. A guess (s)
// starts the search near it.
double race_search(RaceBench& bench, const Race& race, const RacePoint& point, const double* guess = nullptr) {
    const double reference = race_reference(bench, race, point);
    auto passes = [&](double lead) { return race_passes(bench, race, point, reference, lead); };
    const double failing = race.hold ? point.unsafe - 0.3e-9 : point.unsafe;
    if (guess) return guided_search(passes, failing, point.safe, *guess, kGuessWindow, kTolerance).value;
    return bracket_search(passes, failing, point.safe, search_steps(point.safe - failing), kTolerance).value;
}

// Setup or hold over the constraint grid, in ns. Each point after the first
// starts from a guess made of its neighbours.
Table race_table(RaceBench& bench, const Race& race) {
    Table table(constraint_index(), constraint_index());
    for (size_t i = 0; i < constraint_index().size(); ++i) {
        for (size_t j = 0; j < constraint_index().size(); ++j) {
            if (i == 0 && j == 0) {
                table.at(i, j) = race_search(bench, race, race_point(i, j)) / kNs;
                continue;
            }
            const double guess = grid_guess(table, i, j) * kNs;
            table.at(i, j) = race_search(bench, race, race_point(i, j), &guess) / kNs;
        }
    }
    return table;
}

// The pulse widths of a clock pin, added when first asked for
PulseWidth& pulse_entry(CellFigures& figures, const std::string& pin) {
    for (auto& one : figures.pulses) if (one.pin == pin) return one;
    figures.pulses.push_back({pin, Table(), Table()});
    return figures.pulses.back();
}

// The constraint of a data and clock pin, added when first asked for
Constraint& constraint_entry(CellFigures& figures, const std::string& data, const std::string& clock,
                             const std::string& type) {
    for (auto& one : figures.constraints) {
        if (one.pin == data && one.related == clock && one.type == type) return one;
    }
    figures.constraints.push_back({data, clock, type, Table(), Table()});
    return figures.constraints.back();
}

// Clock waves of a pulse bench: a high pulse of a latch or register, or the
// low pulse of a register
PinWave pulse_wave(const LatchPins& pins, const std::string& pin, bool high) {
    return clock_wave(pins, pin, high ? 3 : 2);
}

// Least clock pulse that writes. High: clocks fall, data moves, then one high
// pulse. Low (registers): data moves while the clocks are high, then one low
// pulse, and the output follows its rising end.
double pulse_width(const Context& context, const CellRow& row, Bench& bench, int data_edge, bool high_pulse,
                   double clock_ramp, bool& edge_bound) {
    const LatchPins pins = latch_pins(row);
    const double vdd = context.corner.vdd;
    const double quick = ramp_of(kQuickSlew) * kNs;
    const double begin = loading_time(pins);
    const double close = begin + clock_ramp / 2 + kLead;
    const double data = (high_pulse ? close + clock_ramp / 2 + kLead : begin) + quick / 2;
    const double open = data + quick / 2 + (high_pulse ? data_ahead(pins) : kLead) + clock_ramp / 2;
    auto setting = [&](double width) {
        Setting s;
        s.load = kLightLoad * kPf;
        for (const auto& pin : pins.data) { s.ramps[pin] = quick; s.times[pin] = {data}; }
        for (const auto& pin : pins.clocks) {
            s.ramps[pin] = clock_ramp;
            s.times[pin] = high_pulse ? std::vector<double>{close, open, open + width} : std::vector<double>{open, open + width};
        }
        add_loading_edge(pins, s);
        s.stop = open + width + clock_ramp / 2 + kSettle;
        return s;
    };
    auto output_edge = [&](double width) { return high_pulse ? open : open + width; };
    const double high = data_edge ? vdd : 0.0;
    const double wide = clock_ramp + 2e-9;
    const Setting reference_setting = setting(wide);
    std::vector<Measure> reference_measures;
    for (size_t k = 0; k < pins.outputs.size(); ++k) {
        reference_measures.push_back(crossing("q" + std::to_string(k), pins.outputs[k], 0.5 * vdd, data_edge ? 1 : -1,
                                              output_edge(wide) - clock_ramp / 2));
    }
    double reference = 0;
    for (const auto& [name, time] : bench.run(reference_setting, reference_measures)) {
        reference = std::max(reference, time - output_edge(wide));
    }

    auto passes = [&](double width) {
        const Setting s = setting(width);
        std::vector<Measure> measures;
        for (size_t k = 0; k < pins.outputs.size(); ++k) {
            measures.push_back(value_at("q" + std::to_string(k) + "_end", pins.outputs[k], s.stop - 1e-12));
            measures.push_back(value_at("q" + std::to_string(k) + "_due", pins.outputs[k],
                                        output_edge(width) + kPushOut * reference));
        }
        const auto values = bench.run(s, measures);
        for (size_t k = 0; k < pins.outputs.size(); ++k) {
            if (std::fabs(values.at("q" + std::to_string(k) + "_end") - high) > kRail * vdd) return false;
            if (std::fabs(values.at("q" + std::to_string(k) + "_due") - high) > 0.5 * vdd) return false;
        }
        return true;
    };

    // A straight ramp cannot make a pulse shorter than itself; where that
    // shortest pulse writes, the ramp is the limit.
    const double shortest = 1.02 * clock_ramp;
    edge_bound = passes(shortest);
    if (edge_bound) return shortest;
    return bracket_search(passes, shortest, wide, search_steps(wide - shortest), kTolerance).value;
}

// Clock-to-output with one clock copy late, against all copies together
std::string skewed_clock_report(const Context& context, const CellRow& row, int& transients) {
    const LatchPins pins = latch_pins(row);
    const double vdd = context.corner.vdd;
    std::vector<PinWave> waves;
    for (const auto& pin : pins.data) waves.push_back({pin, 0, 1});
    for (const auto& pin : pins.clocks) waves.push_back(clock_wave(pins, pin, 2));
    std::string text;
    for (int data_edge : {1, 0}) {
        std::vector<PinWave> edge_waves = waves;
        for (auto& wave : edge_waves) if (is_in(pins.data, wave.pin)) wave.start = data_edge ? 0 : 1;
        Bench bench(context, row, std::string("skewed_clock_") + (data_edge ? "rise" : "fall"), edge_waves, true);
        const double ramp = ramp_of(slew_index()[1]) * kNs;
        const double quick = ramp_of(kQuickSlew) * kNs;
        const double load = load_index()[1] * kPf;
        for (int late = -1; late < static_cast<int>(pins.clocks.size()); ++late) {
            Setting s;
            s.load = load;
            const double close = loading_time(pins) + ramp / 2 + kLead;
            const double data = close + ramp / 2 + kLead + quick / 2;
            const double open = data + quick / 2 + data_ahead(pins) + ramp / 2 + kSkew;
            for (const auto& pin : pins.data) { s.ramps[pin] = quick; s.times[pin] = {data}; }
            for (size_t k = 0; k < pins.clocks.size(); ++k) {
                s.ramps[pins.clocks[k]] = ramp;
                const bool is_late = late < 0 || static_cast<int>(k) == late;
                s.times[pins.clocks[k]] = {close, is_late ? open : open - kSkew};
            }
            add_loading_edge(pins, s);
            s.stop = open + settle_time(context.corner, ramp, load);
            std::vector<Measure> measures;
            for (size_t k = 0; k < pins.outputs.size(); ++k) {
                measures.push_back(crossing("q" + std::to_string(k), pins.outputs[k], 0.5 * vdd, data_edge ? 1 : -1,
                                            data - quick / 2));
            }
            const auto values = bench.run(s, measures);
            char line[200];
            std::string delays;
            for (size_t k = 0; k < pins.outputs.size(); ++k) {
                std::snprintf(line, sizeof line, " %s %.1f ps", pins.outputs[k].c_str(),
                              (values.at("q" + std::to_string(k)) - open) / 1e-12);
                delays += line;
            }
            std::snprintf(line, sizeof line, "clock_to_q %s %s late:%s\n", data_edge ? "rise" : "fall",
                          late < 0 ? "none" : pins.clocks[late].c_str(), delays.c_str());
            text += line;
        }
        transients += bench.transients();
    }
    return text;
}

// Steps of the passive energy walk, as (data, clock), and where each edge is read
struct QuietWalk {
    struct DataEdges {
        int clock;
        size_t rise;
        size_t fall;
    };
    std::vector<std::pair<int, int>> steps;
    std::vector<size_t> clock_rise;
    std::vector<size_t> clock_fall;
    std::vector<DataEdges> data;
};

// A register's second step loads its slave and is not read
QuietWalk quiet_walk(bool is_register) {
    if (is_register) {
        return {{{0, 0}, {0, 1}, {0, 0}, {0, 1}, {0, 0}, {1, 0}, {0, 0}, {0, 1}, {1, 1}, {0, 1}},
                {3, 7}, {2, 4}, {{0, 5, 6}, {1, 8, 9}}};
    }
    return {{{0, 1}, {0, 0}, {0, 1}, {0, 0}, {1, 0}, {0, 0}}, {2}, {1, 3}, {{0, 4, 5}}};
}

void latch_jobs(const Context& context, const CellRow& row, CellFigures& figures, std::mutex& lock, std::vector<Job>& jobs) {
    const LatchPins pins = latch_pins(row);

    // Delay tables; a register has no arc from its data
    for (bool from_clock : {false, true}) {
        if (pins.is_register && !from_clock) continue;
        jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
            std::vector<TimingArc> arcs;
            latch_delay(context, row, from_clock, arcs, transients);
            std::lock_guard<std::mutex> guard(lock);
            for (auto& arc : arcs) figures.arcs.push_back(arc);
        });
    }

    // Setup with the copies together. Then, for every data pin against every
    // clock pin, the copies skewed: that clock closes first and the other
    // clocks kSkew later, the other data early. Where the skewed copies store
    // at the aligned setup, the skewed setup is no longer and the aligned one
    // is written; elsewhere the skewed setup is searched and the larger one
    // written. The first grid point is searched in every case for the report.
    for (int edge : {1, 0}) {
        jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
            const std::string edge_name = edge ? "rise" : "fall";
            RaceBench bench(context, row, "setup_" + edge_name, edge);
            const Race aligned{pins.data, pins.clocks.front(), 0.0, false};
            const Table table = race_table(bench, aligned);
            std::map<std::string, Table> written;
            std::vector<std::string> notes;
            notes.push_back(table_note("setup aligned " + edge_name, table));
            for (const auto& data : pins.data) {
                for (const auto& clock : pins.clocks) {
                    Table constraint = table;
                    if (pins.data.size() > 1) {
                        const Race skewed{{data}, clock, kSkew, false};
                        Table skewed_table = table;
                        int searched = 0;
                        for (size_t i = 0; i < constraint_index().size(); ++i) {
                            for (size_t j = 0; j < constraint_index().size(); ++j) {
                                const RacePoint point = race_point(i, j);
                                const bool first = i == 0 && j == 0;
                                if (!first) {
                                    const double reference = race_reference(bench, skewed, point);
                                    if (race_passes(bench, skewed, point, reference, table.at(i, j) * kNs)) continue;
                                }
                                // Off the first point the aligned setup has just failed, so the skewed one lies above it
                                const double guess = (table.at(i, j) * kNs) + kGuessWindow;
                                const double found = race_search(bench, skewed, point, first ? nullptr : &guess) / kNs;
                                searched += !first;
                                skewed_table.at(i, j) = found;
                                if (first) {
                                    char line[200];
                                    std::snprintf(line, sizeof line,
                                                  "setup %s %s to %s, other clocks %.0f ps later: %.1f ps, aligned %.1f ps",
                                                  data.c_str(), edge_name.c_str(), clock.c_str(), kSkew / 1e-12,
                                                  found * 1e3, table.at(0, 0) * 1e3);
                                    notes.push_back(line);
                                }
                            }
                        }
                        notes.push_back("setup " + data + " " + edge_name + " to " + clock + ": skewed copies searched at " +
                                        std::to_string(searched) + " of 15 further points");
                        constraint = larger_of(table, skewed_table);
                    }
                    written[data + "/" + clock] = constraint;
                }
            }
            transients += bench.transients();
            std::lock_guard<std::mutex> guard(lock);
            for (const auto& [key, constraint] : written) {
                const std::string data = key.substr(0, key.find('/'));
                const std::string clock = key.substr(key.find('/') + 1);
                Constraint& found = constraint_entry(figures, data, clock, constraint_type(pins, "setup"));
                (edge ? found.rise : found.fall) = constraint;
            }
            for (const auto& note : notes) figures.notes.push_back(note);
        });
    }

    // Hold with the copies together, for every data pin against every clock pin
    for (int edge : {1, 0}) {
        jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
            const std::string edge_name = edge ? "rise" : "fall";
            RaceBench bench(context, row, "hold_" + edge_name, edge, true);
            const Race aligned{pins.data, pins.clocks.front(), 0.0, true};
            const Table table = race_table(bench, aligned);
            transients += bench.transients();
            std::lock_guard<std::mutex> guard(lock);
            figures.notes.push_back(table_note("hold aligned " + edge_name, table));
            for (const auto& data : pins.data) {
                for (const auto& clock : pins.clocks) {
                    Constraint& found = constraint_entry(figures, data, clock, constraint_type(pins, "hold"));
                    (edge ? found.rise : found.fall) = table;
                }
            }
        });
    }

    // Least high pulse of the clocks, and a register's least low pulse, for
    // either bit written
    const std::vector<bool> pulse_levels = pins.is_register ? std::vector<bool>{true, false} : std::vector<bool>{true};
    for (bool high_pulse : pulse_levels) {
        jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
            std::vector<Table> tables;
            int bound = 0;
            for (int edge : {1, 0}) {
                std::vector<PinWave> waves;
                for (const auto& pin : pins.data) waves.push_back({pin, edge ? 0 : 1, 1});
                for (const auto& pin : pins.clocks) waves.push_back(pulse_wave(pins, pin, high_pulse));
                Bench bench(context, row, std::string(high_pulse ? "pulse_" : "pulse_low_") + (edge ? "rise" : "fall"), waves);
                Table table(constraint_index(), {});
                for (size_t i = 0; i < constraint_index().size(); ++i) {
                    bool edge_bound = false;
                    table.at(i) = pulse_width(context, row, bench, edge, high_pulse, ramp_of(constraint_index()[i]) * kNs,
                                              edge_bound) / kNs;
                    bound += edge_bound;
                }
                tables.push_back(table);
                transients += bench.transients();
            }
            const Table widest = larger_of(tables[0], tables[1]);
            std::lock_guard<std::mutex> guard(lock);
            for (const auto& clock : pins.clocks) {
                PulseWidth& pulse = pulse_entry(figures, clock);
                (high_pulse ? pulse.high : pulse.low) = widest;
            }
            if (bound) {
                figures.notes.push_back(std::string(high_pulse ? "high" : "low") + " pulse width: " + std::to_string(bound) +
                                        " of 8 searches end at the ramp, which already writes");
            }
        });
    }

    // Pin capacitance, leakage and the clock and data energy with quiet outputs
    jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
        Walk walk;
        for (const auto& pin : pins.data) walk.pins.push_back(pin);
        for (const auto& pin : pins.clocks) walk.pins.push_back(pin);
        // data, clock, stored bit (-1: not known yet), as the walk goes
        const std::vector<std::array<int, 3>> latch_plan = {
            {0, 1, 0}, {1, 1, 1}, {0, 1, 0}, {0, 0, 0}, {1, 0, 0}, {0, 0, 0}, {0, 1, 0},
            {1, 1, 1}, {1, 0, 1}, {0, 0, 1}, {1, 0, 1}, {0, 0, 1}, {0, 1, 0},
        };
        const std::vector<std::array<int, 3>> register_plan = {
            {0, 0, -1}, {0, 1, 0}, {1, 1, 0}, {1, 0, 0}, {1, 1, 1}, {0, 1, 1}, {0, 0, 1},
            {1, 0, 1}, {0, 0, 1}, {0, 1, 0}, {0, 0, 0}, {1, 0, 0}, {0, 0, 0},
        };
        std::vector<std::string> whens;
        for (const auto& [data, clock, stored] : pins.is_register ? register_plan : latch_plan) {
            Levels levels;
            for (const auto& pin : pins.data) levels[pin] = data;
            for (const auto& pin : pins.clocks) levels[pin] = clock;
            walk.vectors.push_back(levels);
            std::string when;
            for (const auto& pin : pins.data) when += (when.empty() ? "" : "&") + std::string(data ? "" : "!") + pin;
            for (const auto& pin : pins.clocks) when += std::string("&") + (clock ? "" : "!") + pin;
            when += std::string("&") + (stored ? "" : "!") + pins.outputs.front();
            whens.push_back(stored < 0 ? "" : when);
        }
        Bench bench(context, row, "pins", walk_waves(walk));
        const double step = 3e-9;
        const auto steps = run_walk(bench, walk, step, ramp_of(kQuickSlew) * kNs, kLightLoad * kPf);
        leakage_walk(context, row, walk, whens, figures, lock, transients);

        // Passive energy over the slew grid: clocks toggle with the bit equal
        // to the data, then data toggles while the clocks hold still. A
        // register's data moves with its master open and again with it closed.
        const QuietWalk plan = quiet_walk(pins.is_register);
        Walk quiet;
        quiet.pins = walk.pins;
        for (const auto& [data, clock] : plan.steps) {
            Levels levels;
            for (const auto& pin : pins.data) levels[pin] = data;
            for (const auto& pin : pins.clocks) levels[pin] = clock;
            quiet.vectors.push_back(levels);
        }
        Bench passive_bench(context, row, "passive", walk_waves(quiet));
        Table clock_rise(slew_index(), {}), clock_fall(slew_index(), {});
        std::vector<std::pair<Table, Table>> data_tables(plan.data.size(), {Table(slew_index(), {}), Table(slew_index(), {})});
        const double vdd = context.corner.vdd;
        const double copies = static_cast<double>(pins.clocks.size());
        for (size_t i = 0; i < slew_index().size(); ++i) {
            const double ramp = ramp_of(slew_index()[i]) * kNs;
            const double quiet_step = ramp + 3e-9;
            const auto figures_of = run_walk(passive_bench, quiet, quiet_step, ramp, kLightLoad * kPf);
            auto energy = [&](const std::vector<size_t>& indices) {
                double sum = 0;
                for (size_t k : indices) sum += drawn_energy(vdd, figures_of[k].supply_charge, figures_of[k].standing, quiet_step);
                return sum / indices.size() / copies / kPf;
            };
            clock_fall.at(i) = energy(plan.clock_fall);
            clock_rise.at(i) = energy(plan.clock_rise);
            for (size_t d = 0; d < plan.data.size(); ++d) {
                data_tables[d].first.at(i) = energy({plan.data[d].rise});
                data_tables[d].second.at(i) = energy({plan.data[d].fall});
            }
        }
        transients += bench.transients() + passive_bench.transients();

        std::lock_guard<std::mutex> guard(lock);
        store_capacitance(walk, steps, vdd, figures);
        for (const auto& pin : pins.clocks) figures.passive.push_back({pin, "", clock_rise, clock_fall});
        for (size_t d = 0; d < plan.data.size(); ++d) {
            std::string when;
            for (const auto& pin : pins.clocks) when += (when.empty() ? "" : "&") + std::string(plan.data[d].clock ? "" : "!") + pin;
            for (const auto& pin : pins.data) figures.passive.push_back({pin, when, data_tables[d].first, data_tables[d].second});
        }
    });

    if (pins.clocks.size() > 1) {
        jobs.push_back([=, &context, &row, &figures, &lock](int& transients) {
            const std::string text = skewed_clock_report(context, row, transients);
            std::lock_guard<std::mutex> guard(lock);
            figures.notes.push_back(text);
        });
    }
}

}  // namespace

std::vector<Job> cell_jobs(const Context& context, const CellRow& row, CellFigures& figures, std::mutex& lock) {
    std::vector<Job> jobs;
    if (row.kind == Kind::Combinational) comb_jobs(context, row, figures, lock, jobs);
    if (row.kind == Kind::Latch || row.kind == Kind::Register) latch_jobs(context, row, figures, lock, jobs);
    return jobs;
}

}  // namespace jotile::characterise
