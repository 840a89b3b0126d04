// ============================================================================
// main.cpp  jotile-gen, cell generator driver
// ============================================================================
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jotile/checks.hpp"
#include "jotile/io.hpp"
#include "registry.hpp"

namespace fs = std::filesystem;

namespace jotile {

std::map<std::string, Generator>& generators() {
    static std::map<std::string, Generator> table;
    return table;
}

}  // namespace jotile

namespace {

struct Options {
    std::string gds_dir = "build/gds";
    std::string lef_dir = "build/lef";
    std::string cdl_dir = "cdl";
    std::vector<std::string> cells;
    bool list = false;
};

int usage() {
    std::cerr << "usage: jotile-gen [--gds DIR] [--lef DIR] [--cdl DIR] [--list] [CELL ...]\n";
    return 2;
}

struct Built {
    jotile::Cell cell;
    std::string lef;
};

// Writes through a temporary name, so a failed write leaves no partial view.
void write_text(const fs::path& path, const std::string& text) {
    const fs::path part = path.string() + ".part";
    {
        std::FILE* file = std::fopen(part.c_str(), "wb");
        if (!file) throw std::runtime_error("cannot write " + part.string());
        const bool ok = std::fwrite(text.data(), 1, text.size(), file) == text.size();
        if (std::fclose(file) != 0 || !ok) throw std::runtime_error("write failed: " + part.string());
    }
    fs::rename(part, path);
}

}  // namespace

int main(int argc, char** argv) {
    using namespace jotile;
    Options options;

    for (int i = 1; i < argc; ++i) {
        const std::string arg = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw std::invalid_argument(arg + " needs a value");
            return argv[++i];
        };
        try {
            if (arg == "--gds") options.gds_dir = value();
            else if (arg == "--lef") options.lef_dir = value();
            else if (arg == "--cdl") options.cdl_dir = value();
            else if (arg == "--list") options.list = true;
            else if (!arg.empty() && arg[0] == '-') return usage();
            else options.cells.push_back(arg);
        } catch (const std::exception& error) {
            std::cerr << "jotile-gen: " << error.what() << "\n";
            return usage();
        }
    }

    if (options.list) {
        for (const auto& [name, generator] : generators()) std::cout << name << "\n";
        return 0;
    }
    if (options.cells.empty())
        for (const auto& [name, generator] : generators()) options.cells.push_back(name);

    // Names
    for (const std::string& name : options.cells) {
        if (!generators().count(name)) {
            std::cerr << "jotile-gen: unknown cell '" << name << "'; known cells:";
            for (const auto& [known, generator] : generators()) std::cerr << " " << known;
            std::cerr << "\n";
            return 1;
        }
    }

    // Build and check every cell before any file is written
    std::vector<Built> built;
    int failures = 0;
    for (const std::string& name : options.cells) {
        try {
            const Generator& generator = generators().at(name);
            Cell cell = generator.build();
            const auto violations = check_cell(cell);
            for (const Violation& violation : violations)
                std::cerr << "jotile-gen: " << name << ": " << describe(violation) << "\n";
            if (!violations.empty()) {
                ++failures;
                continue;
            }
            const auto ports = read_cdl_ports(options.cdl_dir + "/" + name + ".cdl", name);
            LefOptions lef_options;
            lef_options.macro_class = generator.macro_class;
            std::string lef = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" +
                              lef_text(cell, ports, lef_options) + "\nEND LIBRARY\n";
            built.push_back({std::move(cell), std::move(lef)});
        } catch (const std::exception& error) {
            std::cerr << "jotile-gen: " << name << ": " << error.what() << "\n";
            ++failures;
        }
    }
    if (failures) {
        std::cerr << "jotile-gen: " << failures << " cell(s) failed, no file written\n";
        return 1;
    }

    // Views
    try {
        fs::create_directories(options.gds_dir);
        fs::create_directories(options.lef_dir);
        for (const Built& item : built) {
            const fs::path gds = fs::path(options.gds_dir) / (item.cell.name() + ".gds");
            const fs::path part = gds.string() + ".part";
            write_gds(item.cell, part.string());
            fs::rename(part, gds);
            write_text(fs::path(options.lef_dir) / (item.cell.name() + ".lef"), item.lef);
            std::cout << "jotile-gen: " << item.cell.name() << " " << item.cell.width() << " x "
                      << item.cell.height() << " nm\n";
        }
    } catch (const std::exception& error) {
        std::cerr << "jotile-gen: " << error.what() << "\n";
        std::error_code ignored;
        for (const Built& item : built) {
            fs::remove(fs::path(options.gds_dir) / (item.cell.name() + ".gds.part"), ignored);
            fs::remove(fs::path(options.lef_dir) / (item.cell.name() + ".lef.part"), ignored);
        }
        return 1;
    }
    return 0;
}
