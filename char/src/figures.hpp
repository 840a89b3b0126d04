// ============================================================================
// figures.hpp  characterised figures of one cell at one corner
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "cells.hpp"

namespace jotile::characterise {

// Values over index1 (rows) and index2 (columns); one index for a 1-D table.
struct Table {
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<double> values;

    Table() = default;
    Table(std::vector<double> first, std::vector<double> second)
        : index1(std::move(first)), index2(std::move(second)),
          values(index1.size() * std::max<size_t>(index2.size(), 1), 0.0) {}
    double& at(size_t i, size_t j = 0) { return values[i * std::max<size_t>(index2.size(), 1) + j]; }
    double at(size_t i, size_t j = 0) const { return values[i * std::max<size_t>(index2.size(), 1) + j]; }
};

// One output edge of an arc at every grid point: ns, ns and pJ
struct EdgeTables {
    Table delay;
    Table slew;
    Table energy;
};

struct TimingArc {
    std::string output;
    std::string related;
    std::string type;          // combinational, rising_edge
    std::string sense;         // positive_unate, negative_unate, non_unate
    std::string when;          // empty: none
    EdgeTables rise;
    EdgeTables fall;
    int energy_share = 1;      // outputs that share the energy of one event
};

// index1: constrained pin slew, index2: related pin slew, ns
struct Constraint {
    std::string pin;
    std::string related;
    std::string type;          // setup_falling, hold_rising, ...
    Table rise;
    Table fall;
};

struct PulseWidth {
    std::string pin;
    Table high;                // index1: the pin's slew
    Table low;                 // registers only
};

struct PassivePower {
    std::string pin;
    std::string when;
    Table rise;                // index1: the pin's slew, pJ
    Table fall;
};

struct PinCapacitance {
    double rise = 0;           // pF
    double fall = 0;
};

struct LeakageState {
    std::string when;
    double watts = 0;
};

struct CellFigures {
    CellRow row;
    double area = 0;           // um2
    std::vector<TimingArc> arcs;
    std::vector<Constraint> constraints;
    std::vector<PulseWidth> pulses;
    std::vector<PassivePower> passive;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<LeakageState> leakage;
    std::vector<std::string> notes;     // report lines, not written into Liberty
};

}  // namespace jotile::characterise
