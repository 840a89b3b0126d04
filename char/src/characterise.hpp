// ============================================================================
// characterise.hpp  benches of the characteriser
// ============================================================================
#pragma once

#include <functional>
#include <mutex>
#include <map>
#include <string>
#include <vector>

#include "bench.hpp"
#include "figures.hpp"

namespace jotile::characterise {

using Levels = std::map<std::string, bool>;

// One side state of an arc, with its tables
struct SideRun {
    Levels side;
    EdgeTables rise;
    EdgeTables fall;
};

// A guess at entry (i, j) from the entries before it: the one to the left
// plus the step between the two above
double grid_guess(const Table& table, size_t i, size_t j);

// Point by point the larger entry of two tables on one grid
Table larger_of(const Table& first, const Table& second);

// Every entry from the side state with the longest delay, for each output edge
void take_slowest(const std::vector<SideRun>& runs, EdgeTables& rise, EdgeTables& fall);

// Side states of the other inputs under which `input` moves `output`, with
// the output's sense: +1 follows the input, -1 inverts it.
std::vector<std::pair<Levels, int>> sensitising_states(const CellRow& row, const std::string& output,
                                                       const std::string& input);

// A job writes its part of a cell's figures; jobs of one corner run in parallel
using Job = std::function<void(int& transients)>;

// The jobs of one cell. `figures` must outlive them; `lock` guards it.
std::vector<Job> cell_jobs(const Context& context, const CellRow& row, CellFigures& figures, std::mutex& lock);

// Time allowed for an output to settle after an input ramp of `ramp` seconds
double settle_time(const Corner& corner, double ramp, double load_farad);

}  // namespace jotile::characterise
