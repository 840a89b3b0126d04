// ============================================================================
// test_char.cpp  characteriser parts at and past their limits
// ============================================================================
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench.hpp"
#include "characterise.hpp"
#include "liberty.hpp"
#include "logic.hpp"
#include "search.hpp"
#include "session.hpp"
#include "harness.hpp"

using namespace jotile::characterise;
namespace fs = std::filesystem;

using jotile::testing::cases;
using jotile::testing::failed;
using jotile::testing::run;

namespace {

template <typename Error>
std::string throws(const std::function<void()>& body, const std::string& words = "") {
    try {
        body();
    } catch (const Error& error) {
        if (!words.empty() && std::string(error.what()).find(words) == std::string::npos) {
            return std::string("threw without '") + words + "': " + error.what();
        }
        return "";
    }
    return "did not throw";
}

std::string temporary(const std::string& name, const std::string& text) {
    const fs::path folder = fs::temp_directory_path() / "jotile_char_tests";
    fs::create_directories(folder);
    std::ofstream(folder / name) << text;
    return (folder / name).string();
}

// ---------------------------------------------------------------------------
// Searches
// ---------------------------------------------------------------------------
void searches() {
    const double limit = 0.1234e-9;
    auto above = [&](double lead) { return lead >= limit; };

    run("search finds the limit from its passing side", [&]() -> std::string {
        const auto found = bracket_search(above, -1e-9, 1e-9, 10, 2.5e-12);
        if (found.value < limit || found.value - limit > 2.5e-12) return "value " + std::to_string(found.value);
        if (found.failing >= limit) return "failing end passes";
        return "";
    });
    run("search with both ends passing fails", [&]() {
        return throws<SearchError>([&]() { bracket_search(above, 0.5e-9, 1e-9, 10, 1e-12); }, "does not fail");
    });
    run("search with both ends failing fails", [&]() {
        return throws<SearchError>([&]() { bracket_search(above, -1e-9, 0.1e-9, 10, 1e-12); }, "does not pass");
    });
    run("search one step short of its tolerance fails", [&]() {
        // 2 ns over 2^9 steps leaves 3.9 ps, over 2^10 leaves 1.95 ps
        return throws<SearchError>([&]() { bracket_search(above, -1e-9, 1e-9, 9, 2e-12); }, "tolerance");
    });
    run("search just within its tolerance passes", [&]() -> std::string {
        bracket_search(above, -1e-9, 1e-9, 10, 2e-12);
        return "";
    });
    run("guided search finds a limit inside its window", [&]() -> std::string {
        const auto found = guided_search(above, -1e-9, 1e-9, 0.13e-9, 50e-12, 6e-12);
        if (found.value < limit || found.value - limit > 6e-12) return "value " + std::to_string(found.value);
        return found.runs == 6 ? "" : "runs " + std::to_string(found.runs);
    });
    run("guided search with no limit below its guess fails", [&]() {
        auto never = [](double) { return true; };
        return throws<SearchError>([&]() { guided_search(never, -1e-9, 1e-9, 0.2e-9, 50e-12, 6e-12); }, "does not fail");
    });
    run("guided search with no limit above its guess fails", [&]() {
        auto never = [](double) { return false; };
        return throws<SearchError>([&]() { guided_search(never, -1e-9, 1e-9, 0.2e-9, 50e-12, 6e-12); }, "does not pass");
    });
    for (double guess : {limit - 51e-12, limit + 51e-12}) {
        run("guided search finds a limit just outside its window, guess " + std::to_string(guess * 1e12) + " ps",
            [&, guess]() -> std::string {
                const auto found = guided_search(above, -1e-9, 1e-9, guess, 50e-12, 6e-12);
                return found.value >= limit && found.value - limit <= 6e-12 ? "" : "value " + std::to_string(found.value);
            });
    }
    run("guided search far from its guess widens its steps", [&]() -> std::string {
        const auto found = guided_search(above, -1e-9, 1e-9, 0.98e-9, 50e-12, 6e-12);
        return found.value >= limit && found.value - limit <= 6e-12 ? "" : "value " + std::to_string(found.value);
    });
    run("guided search with no limit in its range fails", [&]() {
        return throws<SearchError>([&]() { guided_search(above, 0.5e-9, 1e-9, 0.7e-9, 50e-12, 6e-12); }, "does not fail");
    });
    run("search counts its runs", [&]() -> std::string {
        int calls = 0;
        auto counted = [&](double lead) { ++calls; return lead >= limit; };
        const auto found = bracket_search(counted, -1e-9, 1e-9, 10, 2e-12);
        return calls == 12 && found.runs == 12 ? "" : "calls " + std::to_string(calls);
    });
}

// ---------------------------------------------------------------------------
// Printed values
// ---------------------------------------------------------------------------
void values() {
    run("values are read", []() -> std::string {
        const auto found = read_values({"noise", "value: a_mid 1.5e-10", "value: b 2"}, {"a_mid", "b"});
        return found.at("a_mid") == 1.5e-10 && found.at("b") == 2 ? "" : "wrong numbers";
    });
    run("a missing value fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a 1"}, {"a", "b"}); }, "lacks b");
    });
    run("a value with no number fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a"}, {"a"}); }, "garbled");
    });
    run("a value that is no number fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a 1.2.3"}, {"a"}); }, "no number");
    });
    run("a value of nan fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a nan"}, {"a"}); });
    });
    run("a value given twice fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a 1", "value: a 2"}, {"a"}); }, "twice");
    });
    run("an unexpected value fails", []() {
        return throws<SpiceError>([]() { read_values({"value: a 1", "value: c 2"}, {"a"}); }, "unexpected");
    });
    run("a failed measure fails", []() {
        return throws<SpiceError>([]() { read_values({"meas tran a when v(y)=0.6 rise=1 failed!", "value: a 1"}, {"a"}); });
    });
    run("an error line fails", []() {
        return throws<SpiceError>([]() { read_values({"Error: no such vector a", "value: a 1"}, {"a"}); });
    });
}

// ---------------------------------------------------------------------------
// Usage counters
// ---------------------------------------------------------------------------
const std::vector<std::string> usage_block = {
    "ngspice 12 -> rusage trantime loadtime tranpoints rejected traniter",
    "Transient analysis time = 0.00285221", "",
    "Matrix load time = 0.000662305", "",
    "Transient timepoints = 430", "",
    "Rejected timepoints = 0\r", "",
    "Transient iterations = 856"};

std::vector<std::string> usage_with(const std::string& line) {
    std::string name = line.substr(0, line.find('='));
    while (!name.empty() && name.back() == ' ') name.pop_back();
    std::vector<std::string> lines;
    for (const auto& old : usage_block) {
        if (old.rfind(name + " = ", 0) != 0) lines.push_back(old);
    }
    lines.push_back(line);
    return lines;
}

void usage() {
    run("rusage figures are read", []() -> std::string {
        const Usage found = read_usage(usage_block);
        if (found.analysis_s != 0.00285221 || found.load_s != 0.000662305) return "wrong times";
        return found.points == 430 && found.rejected == 0 && found.iterations == 856 ? "" : "wrong counts";
    });
    for (const std::string name : {"Transient analysis time", "Matrix load time", "Transient timepoints",
                                   "Rejected timepoints", "Transient iterations"}) {
        run("rusage without " + name + " fails", [name]() {
            std::vector<std::string> lines;
            for (const auto& line : usage_block) {
                if (line.rfind(name, 0) != 0) lines.push_back(line);
            }
            return throws<SpiceError>([&]() { read_usage(lines); }, "lacks " + name);
        });
    }
    run("a doubled rusage figure fails", []() {
        auto lines = usage_block;
        lines.push_back("Transient timepoints = 430");
        return throws<SpiceError>([&]() { read_usage(lines); }, "twice");
    });
    for (const std::string line : {"Transient timepoints = 4x0", "Transient timepoints = 4_30",
                                   "Transient timepoints =", "Transient timepoints = 0x1AE",
                                   "Matrix load time = nan"}) {
        run("a garbled rusage number fails: " + line, [line]() {
            return throws<SpiceError>([&]() { read_usage(usage_with(line)); });
        });
    }
    run("a negative rusage figure fails", []() {
        return throws<SpiceError>([]() { read_usage(usage_with("Rejected timepoints = -1")); }, "-1");
    });
    run("a stray rusage line fails", []() {
        return throws<SpiceError>([]() { read_usage(usage_with("Total analysis time = 0.01")); }, "garbled");
    });
    run("an rusage error line fails", []() {
        return throws<SpiceError>([]() { read_usage(usage_with("Error: no such rusage keyword")); }, "garbled");
    });
}

// ---------------------------------------------------------------------------
// Slowest side state
// ---------------------------------------------------------------------------
SideRun side_run(double rise_delay, double fall_delay, double marker) {
    SideRun run;
    for (EdgeTables* edge : {&run.rise, &run.fall}) {
        *edge = {Table({1.0}, {1.0}), Table({1.0}, {1.0}), Table({1.0}, {1.0})};
    }
    run.rise.delay.at(0, 0) = rise_delay;
    run.fall.delay.at(0, 0) = fall_delay;
    run.rise.slew.at(0, 0) = marker;
    run.fall.slew.at(0, 0) = marker;
    run.rise.energy.at(0, 0) = marker;
    run.fall.energy.at(0, 0) = marker;
    return run;
}

void slowest() {
    auto check = [](const std::vector<SideRun>& runs) -> std::string {
        EdgeTables rise, fall;
        take_slowest(runs, rise, fall);
        if (rise.delay.at(0, 0) != 0.30 || rise.slew.at(0, 0) != 2.0 || rise.energy.at(0, 0) != 2.0) return "rise not from state 2";
        if (fall.delay.at(0, 0) != 0.25 || fall.slew.at(0, 0) != 1.0 || fall.energy.at(0, 0) != 1.0) return "fall not from state 1";
        return "";
    };
    run("slowest state, slower rise second", [&]() { return check({side_run(0.20, 0.25, 1.0), side_run(0.30, 0.21, 2.0)}); });
    run("slowest state, slower rise first", [&]() { return check({side_run(0.30, 0.21, 2.0), side_run(0.20, 0.25, 1.0)}); });
    run("no side state fails", []() {
        return throws<std::runtime_error>([]() { EdgeTables a, b; take_slowest({}, a, b); });
    });
}

// ---------------------------------------------------------------------------
// Merged and guessed tables
// ---------------------------------------------------------------------------
void tables() {
    auto pair = [](double first, double second) {
        Table table({0.1, 0.2}, {0.1});
        table.at(0) = first;
        table.at(1) = second;
        return table;
    };
    // Aligned against skewed setup, and a high pulse against a low one
    run("larger of two tables, larger first", [&]() -> std::string {
        const Table found = larger_of(pair(0.30, 0.10), pair(0.20, 0.15));
        return found.at(0) == 0.30 && found.at(1) == 0.15 ? "" : "wrong entries";
    });
    run("larger of two tables, larger second", [&]() -> std::string {
        const Table found = larger_of(pair(0.20, 0.15), pair(0.30, 0.10));
        return found.at(0) == 0.30 && found.at(1) == 0.15 ? "" : "wrong entries";
    });
    run("tables of different grids do not merge", [&]() {
        return throws<std::runtime_error>([&]() { larger_of(pair(0.1, 0.1), Table({0.1, 0.3}, {0.1})); }, "different grids");
    });
    run("an empty table does not merge", [&]() {
        return throws<std::runtime_error>([&]() { larger_of(pair(0.1, 0.1), Table()); });
    });
    run("grid guess from the neighbours", []() -> std::string {
        Table table({1, 2}, {1, 2});
        table.at(0, 0) = 0.10;
        table.at(0, 1) = 0.04;
        table.at(1, 0) = 0.25;
        if (std::fabs(grid_guess(table, 0, 1) - 0.10) > 1e-12) return "first row";
        if (std::fabs(grid_guess(table, 1, 0) - 0.10) > 1e-12) return "first column";
        return std::fabs(grid_guess(table, 1, 1) - 0.19) < 1e-12 ? "" : "inner point";
    });
    run("the first grid point has no guess", []() {
        return throws<std::runtime_error>([]() { grid_guess(Table({1}, {1}), 0, 0); });
    });
}

// ---------------------------------------------------------------------------
// Functions and arcs
// ---------------------------------------------------------------------------
void functions() {
    run("mux function", []() -> std::string {
        const std::string mux = "(S*A1)+(!S*A0)";
        if (evaluate(mux, {{"S", true}, {"A1", false}, {"A0", true}})) return "S=1 takes A0";
        if (!evaluate(mux, {{"S", false}, {"A1", false}, {"A0", true}})) return "S=0 drops A0";
        return "";
    });
    run("an unbound name fails", []() {
        return throws<LogicError>([]() { evaluate("A*B", {{"A", true}}); }, "no level for B");
    });
    run("a garbled function fails", []() {
        return throws<LogicError>([]() { evaluate("(A*", {{"A", true}}); });
    });
    run("mux select arcs have both senses", []() -> std::string {
        const auto states = sensitising_states(cell_row("jt_mux2_1"), "X", "S");
        if (states.size() != 2) return "states " + std::to_string(states.size());
        int positive = 0;
        for (const auto& state : states) positive += state.second > 0;
        return positive == 1 ? "" : "senses wrong";
    });
    run("mux data arc is positive in two states", []() -> std::string {
        const auto states = sensitising_states(cell_row("jt_mux2_1"), "X", "A0");
        if (states.size() != 2) return "states " + std::to_string(states.size());
        for (const auto& state : states) if (state.second < 0 || state.first.at("S")) return "wrong state";
        return "";
    });
    run("inverter arc is negative", []() -> std::string {
        const auto states = sensitising_states(cell_row("jt_inv_1"), "Y", "A");
        return states.size() == 1 && states[0].second < 0 ? "" : "wrong";
    });
    run("the register is a register with one clock a copy", []() -> std::string {
        const CellRow& row = cell_row("jt_dicedff_1");
        if (row.kind != Kind::Register) return "not a register";
        if (row.copies.size() != 2 || row.copies[1].data != "D1" || row.copies[1].clock != "CK1") return "copies wrong";
        return row.enable == "(CK0*CK1)" && row.data_in == "(D0*D1)" ? "" : "clocked_on or next_state wrong";
    });
    run("an unknown cell fails", []() {
        return throws<std::runtime_error>([]() { cell_row("nokit_inv_1"); }, "no characterisation row");
    });
}

// ---------------------------------------------------------------------------
// Files
// ---------------------------------------------------------------------------
void files() {
    run("LEF area", []() -> std::string {
        const auto path = temporary("a.lef", "MACRO other\n SIZE 9 BY 9 ;\nEND other\nMACRO jt_x\n SIZE 1.44 BY 5.04 ;\nEND jt_x\n");
        return std::fabs(lef_area(path, "jt_x") - 7.2576) < 1e-9 ? "" : "wrong area";
    });
    run("LEF with a garbled SIZE fails", []() {
        const auto path = temporary("b.lef", "MACRO jt_x\n SIZE 1.44 5.04 ;\n");
        return throws<std::runtime_error>([&]() { lef_area(path, "jt_x"); }, "garbled");
    });
    run("LEF without the cell fails", []() {
        const auto path = temporary("c.lef", "MACRO jt_y\n SIZE 1 BY 1 ;\n");
        return throws<std::runtime_error>([&]() { lef_area(path, "jt_x"); }, "no SIZE");
    });
    run("subcircuit ports over a continuation line", []() -> std::string {
        const auto path = temporary("a.spice", "* x\n.subckt jt_x A B\n+ VDD VSS\nM1 A B VSS VSS n\n.ends\n");
        const auto ports = subckt_ports(path, "jt_x");
        return ports.size() == 4 && ports[2] == "VDD" ? "" : "wrong ports";
    });
    run("a netlist without the subcircuit fails", []() {
        const auto path = temporary("b.spice", ".subckt jt_y A\n.ends\n");
        return throws<std::runtime_error>([&]() { subckt_ports(path, "jt_x"); }, "no .subckt");
    });
    run("a template field left over fails", []() {
        const auto path = temporary("t.sp", "* @CELL@ @TASK@\n");
        return throws<std::runtime_error>([&]() { fill_template(path, {{"CELL", "x"}}); }, "@TASK@");
    });
    run("one-dimensional Liberty table on one row", []() -> std::string {
        CellFigures cell;
        cell.row = cell_row("jt_inv_1");
        cell.area = 7.2576;
        cell.capacitance["A"] = {0.001, 0.002};
        cell.leakage.push_back({"A", 1e-11});
        cell.passive.push_back({"A", "", Table({0.1, 0.2}, {}), Table({0.1, 0.2}, {})});
        const std::string text = liberty_text("x", corner("typ_1p20V_25C"), {cell});
        return text.find("values (\"0, 0\");") != std::string::npos ? "" : "1-D values not on one row";
    });
    run("register Liberty: ff group, rising constraints and both pulse widths", []() -> std::string {
        CellFigures cell;
        cell.row = cell_row("jt_dicedff_1");
        cell.area = 220.15;
        for (const auto& pin : cell.row.inputs) cell.capacitance[pin] = {0.002, 0.002};
        cell.leakage.push_back({"!D0&!D1&!CK0&!CK1&!Q0", 1e-10});
        const Table grid(constraint_index(), constraint_index());
        cell.constraints.push_back({"D0", "CK0", "setup_rising", grid, grid});
        Table high(constraint_index(), {}), low(constraint_index(), {});
        high.at(0) = 0.111;
        low.at(0) = 0.222;
        cell.pulses.push_back({"CK0", high, low});
        const std::string text = liberty_text("x", corner("typ_1p20V_25C"), {cell});
        if (text.find("ff (IQ, IQN) {") == std::string::npos) return "no ff group";
        if (text.find("clocked_on : \"(CK0*CK1)\";") == std::string::npos) return "no clocked_on";
        if (text.find("next_state : \"(D0*D1)\";") == std::string::npos) return "no next_state";
        if (text.find("latch (") != std::string::npos) return "a latch group too";
        if (text.find("timing_type : setup_rising;") == std::string::npos) return "no setup_rising";
        const size_t rise = text.find("rise_constraint (width_template_4)");
        const size_t fall = text.find("fall_constraint (width_template_4)");
        if (rise == std::string::npos || fall == std::string::npos) return "a pulse width missing";
        return text.find("0.111", rise) < fall && text.find("0.222", fall) != std::string::npos ? "" : "high and low exchanged";
    });
    run("a latch pulse has no low width", []() -> std::string {
        CellFigures cell;
        cell.row = cell_row("jt_dicelatch_1");
        for (const auto& pin : cell.row.inputs) cell.capacitance[pin] = {0.002, 0.002};
        cell.leakage.push_back({"G0", 1e-10});
        cell.pulses.push_back({"G0", Table(constraint_index(), {}), Table()});
        const std::string text = liberty_text("x", corner("typ_1p20V_25C"), {cell});
        return text.find("fall_constraint (width_template_4)") == std::string::npos ? "" : "a low width written";
    });
    run("a cell with no leakage state fails", []() {
        CellFigures cell;
        cell.row = cell_row("jt_inv_1");
        return throws<std::runtime_error>([&]() { liberty_text("x", corner("typ_1p20V_25C"), {cell}); }, "no leakage");
    });
    run("an unknown corner fails", []() {
        return throws<std::runtime_error>([]() { corner("nokit_corner"); });
    });
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------
// On the extracted inverter when the build has it; a missing netlist fails.
void live(const std::string& netlists, const std::string& decks) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    run("a measure that never happens fails", [&]() {
        if (!pdk_root) return std::string("PDK_ROOT is not set");
        const Context context{corner("typ_1p20V_25C"), pdk_root, decks, netlists,
                              (fs::temp_directory_path() / "jotile_char_tests" / "live").string()};
        Bench bench(context, cell_row("jt_inv_1"), "never", {{"A", 0, 2}});
        Setting setting;
        setting.ramps["A"] = 50e-12;
        setting.times["A"] = {0.5e-9, 1.5e-9};
        setting.stop = 2.5e-9;
        return throws<SpiceError>([&]() { bench.run(setting, {crossing("never", "Y", 1.5, 1, 0.1e-9)}); });
    });
    run("overlapping toggles fail before ngspice runs", [&]() {
        if (!pdk_root) return std::string("PDK_ROOT is not set");
        const Context context{corner("typ_1p20V_25C"), pdk_root, decks, netlists,
                              (fs::temp_directory_path() / "jotile_char_tests" / "live").string()};
        Bench bench(context, cell_row("jt_inv_1"), "overlap", {{"A", 0, 2}});
        Setting setting;
        setting.ramps["A"] = 0.5e-9;
        setting.times["A"] = {0.5e-9, 0.9e-9};
        setting.stop = 2.5e-9;
        return throws<std::runtime_error>([&]() { bench.run(setting, {value_at("y", "Y", 1e-9)}); }, "overlaps");
    });
    run("an edge ramp of its own that overlaps fails", [&]() {
        if (!pdk_root) return std::string("PDK_ROOT is not set");
        const Context context{corner("typ_1p20V_25C"), pdk_root, decks, netlists,
                              (fs::temp_directory_path() / "jotile_char_tests" / "live").string()};
        Bench bench(context, cell_row("jt_inv_1"), "edge_ramp", {{"A", 0, 2}});
        Setting setting;
        setting.ramps["A"] = 50e-12;
        setting.times["A"] = {0.5e-9, 1.5e-9};
        setting.edge_ramps["A"] = {0, 2.2e-9};
        setting.stop = 4e-9;
        return throws<std::runtime_error>([&]() { bench.run(setting, {value_at("y", "Y", 1e-9)}); }, "overlaps");
    });
    run("more edge ramps than toggles fail", [&]() {
        if (!pdk_root) return std::string("PDK_ROOT is not set");
        const Context context{corner("typ_1p20V_25C"), pdk_root, decks, netlists,
                              (fs::temp_directory_path() / "jotile_char_tests" / "live").string()};
        Bench bench(context, cell_row("jt_inv_1"), "edge_ramps", {{"A", 0, 2}});
        Setting setting;
        setting.ramps["A"] = 50e-12;
        setting.times["A"] = {0.5e-9, 1.5e-9};
        setting.edge_ramps["A"] = {50e-12, 50e-12, 50e-12};
        setting.stop = 4e-9;
        return throws<std::runtime_error>([&]() { bench.run(setting, {value_at("y", "Y", 1e-9)}); }, "more edge ramps");
    });
    run("inverter delay at one point", [&]() -> std::string {
        if (!pdk_root) return "PDK_ROOT is not set";
        const Context context{corner("typ_1p20V_25C"), pdk_root, decks, netlists,
                              (fs::temp_directory_path() / "jotile_char_tests" / "live").string()};
        Bench bench(context, cell_row("jt_inv_1"), "point", {{"A", 0, 2}}, true);
        Setting setting;
        setting.ramps["A"] = 0.0966e-9 / 0.6;
        setting.times["A"] = {0.5e-9, 2.5e-9};
        setting.load = 23.4e-15;
        setting.stop = 4.5e-9;
        const auto found = bench.run(setting, {crossing("fall", "Y", 0.6, -1, 0.3e-9), crossing("rise", "Y", 0.6, 1, 2.3e-9)});
        const double fall = found.at("fall") - 0.5e-9;
        const double rise = found.at("rise") - 2.5e-9;
        // Against sg13g2_inv_1's Liberty at the same slew and load (cell_fall 0.11785, cell_rise 0.127379)
        if (fall < 0.5 * 0.11785e-9 || fall > 2 * 0.11785e-9) return "fall " + std::to_string(fall);
        if (rise < 0.5 * 0.127379e-9 || rise > 2 * 0.127379e-9) return "rise " + std::to_string(rise);
        return "";
    });
}

}  // namespace

int main(int argc, char** argv) {
    const std::string netlists = argc > 1 ? argv[1] : "build/extracted";
    const std::string decks = argc > 2 ? argv[2] : "char/decks";
    searches();
    values();
    usage();
    slowest();
    tables();
    functions();
    files();
    live(fs::absolute(netlists).string(), fs::absolute(decks).string());
    std::printf("%d passed, %d failed\n", cases - failed, failed);
    return failed ? 1 : 0;
}
