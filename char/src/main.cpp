// ============================================================================
// main.cpp  jotile-char command line
// ============================================================================
#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "characterise.hpp"
#include "liberty.hpp"

using namespace jotile::characterise;
namespace fs = std::filesystem;

namespace {

const char* kUsage =
    "usage: jotile-char --corner NAME --cells A,B,... --lib FILE --report FILE\n"
    "                   [--library NAME] [--netlists DIR] [--decks DIR] [--work DIR] [--jobs N]\n";

std::vector<std::string> split(const std::string& text) {
    std::vector<std::string> parts;
    std::stringstream stream(text);
    std::string part;
    while (std::getline(stream, part, ',')) if (!part.empty()) parts.push_back(part);
    return parts;
}

std::string expand(std::string path, const std::string& pdk_root) {
    const std::string key = "$PDK_ROOT";
    if (path.rfind(key, 0) == 0) path = pdk_root + path.substr(key.size());
    return path;
}

void sort_figures(CellFigures& figures) {
    auto arc_key = [](const TimingArc& arc) { return arc.output + "/" + arc.related + "/" + arc.type + "/" + arc.sense; };
    std::sort(figures.arcs.begin(), figures.arcs.end(),
              [&](const TimingArc& a, const TimingArc& b) { return arc_key(a) < arc_key(b); });
    auto constraint_key = [](const Constraint& c) { return c.pin + "/" + c.type + "/" + c.related; };
    std::sort(figures.constraints.begin(), figures.constraints.end(),
              [&](const Constraint& a, const Constraint& b) { return constraint_key(a) < constraint_key(b); });
    std::sort(figures.pulses.begin(), figures.pulses.end(),
              [](const PulseWidth& a, const PulseWidth& b) { return a.pin < b.pin; });
    std::sort(figures.passive.begin(), figures.passive.end(),
              [](const PassivePower& a, const PassivePower& b) { return a.pin < b.pin; });
    std::sort(figures.notes.begin(), figures.notes.end());
}

}  // namespace

int main(int argc, char** argv) {
    std::string corner_name, cell_list, lib_path, report_path, library;
    std::string netlists = "build/extracted", decks = "char/decks", work = "build/char";
    int jobs = 2;
    for (int k = 1; k < argc; ++k) {
        const std::string key = argv[k];
        if (k + 1 >= argc) { std::fprintf(stderr, "%s", kUsage); return 2; }
        const std::string value = argv[++k];
        if (key == "--corner") corner_name = value;
        else if (key == "--cells") cell_list = value;
        else if (key == "--lib") lib_path = value;
        else if (key == "--report") report_path = value;
        else if (key == "--library") library = value;
        else if (key == "--netlists") netlists = value;
        else if (key == "--decks") decks = value;
        else if (key == "--work") work = value;
        else if (key == "--jobs") jobs = std::atoi(value.c_str());
        else { std::fprintf(stderr, "jotile-char: unknown option %s\n%s", key.c_str(), kUsage); return 2; }
    }
    if (corner_name.empty() || cell_list.empty() || lib_path.empty() || report_path.empty() || jobs < 1) {
        std::fprintf(stderr, "%s", kUsage);
        return 2;
    }
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root) { std::fprintf(stderr, "jotile-char: PDK_ROOT is not set\n"); return 2; }

    std::vector<CellFigures> cells;
    Context context;
    try {
        // ngspice runs in each job's own folder, so every path is made whole
        context = {corner(corner_name), pdk_root, fs::absolute(decks).string(), fs::absolute(netlists).string(),
                   fs::absolute(work + "/" + corner_name).string()};
        for (const auto& name : split(cell_list)) {
            CellFigures figures;
            figures.row = cell_row(name);
            figures.area = lef_area(expand(figures.row.lef, pdk_root), name);
            cells.push_back(figures);
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jotile-char: %s\n", error.what());
        return 2;
    }
    if (library.empty()) library = "jotile_" + corner_name;
    fs::remove_all(context.work);

    // Jobs of every cell share the workers
    std::mutex lock;
    std::vector<Job> queue;
    for (auto& cell : cells) {
        for (auto& job : cell_jobs(context, cell.row, cell, lock)) queue.push_back(job);
    }
    const auto start = std::chrono::steady_clock::now();
    std::atomic<size_t> next{0};
    std::atomic<int> transients{0};
    std::vector<std::string> errors;
    std::vector<std::thread> workers;
    for (int worker = 0; worker < jobs; ++worker) {
        workers.emplace_back([&]() {
            for (size_t k = next++; k < queue.size(); k = next++) {
                int count = 0;
                try {
                    queue[k](count);
                } catch (const std::exception& error) {
                    std::lock_guard<std::mutex> guard(lock);
                    errors.push_back(error.what());
                }
                transients += count;
            }
        });
    }
    for (auto& worker : workers) worker.join();
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    for (const auto& error : errors) std::fprintf(stderr, "jotile-char: %s\n", error.c_str());
    if (!errors.empty()) {
        std::fprintf(stderr, "jotile-char: %zu of %zu jobs failed at %s\n", errors.size(), queue.size(), corner_name.c_str());
        return 1;
    }

    for (auto& cell : cells) sort_figures(cell);
    try {
        fs::create_directories(fs::path(lib_path).parent_path());
        std::ofstream(lib_path) << liberty_text(library, context.corner, cells);
        std::ofstream report(report_path);
        report << "corner " << corner_name << "\njobs " << queue.size() << "\nworkers " << jobs
               << "\ntransients " << transients.load() << "\nseconds " << static_cast<int>(seconds + 0.5) << "\n";
        for (const auto& profile : session_profiles()) {
            const std::string task = fs::path(profile.task).lexically_relative(context.work).string();
            char line[400];
            if (profile.error.empty()) {
                std::snprintf(line, sizeof line,
                              "profile %s runs %d wall_s %.1f analysis_s %.1f load_s %.1f points %ld rejected %ld iterations %ld\n",
                              task.c_str(), profile.transients, profile.wall_s, profile.usage.analysis_s,
                              profile.usage.load_s, profile.usage.points, profile.usage.rejected,
                              profile.usage.iterations);
            } else {
                std::snprintf(line, sizeof line, "profile %s runs %d wall_s %.1f unread %s\n", task.c_str(),
                              profile.transients, profile.wall_s, profile.error.c_str());
            }
            report << line;
        }
        for (const auto& cell : cells) {
            for (const auto& note : cell.notes) report << cell.row.name << " " << note << (note.back() == '\n' ? "" : "\n");
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jotile-char: %s\n", error.what());
        return 1;
    }
    std::printf("jotile-char: %s, %zu cells, %d transients in %.0f s on %d workers\n", corner_name.c_str(), cells.size(),
                transients.load(), seconds, jobs);
    return 0;
}
