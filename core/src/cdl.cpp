// ============================================================================
// cdl.cpp  subcircuit ports and directions from CDL
// ============================================================================
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "jotile/io.hpp"

namespace jotile {

namespace {

std::string upper(std::string s) {
    for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return s;
}

// Joins '+' continuation lines.
std::vector<std::string> logical_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty()) {
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

}  // namespace

std::vector<Port> parse_cdl_ports(const std::string& text, const std::string& subckt) {
    const auto lines = logical_lines(text);

    for (size_t i = 0; i < lines.size(); ++i) {
        auto head = words(lines[i]);
        if (head.size() < 2 || upper(head[0]) != ".SUBCKT" || head[1] != subckt) continue;

        std::vector<std::string> names(head.begin() + 2, head.end());
        if (names.empty()) throw std::runtime_error(subckt + ": subcircuit has no ports");

        std::map<std::string, char> directions;
        bool pininfo = false;
        for (size_t j = i + 1; j < lines.size(); ++j) {
            auto body = words(lines[j]);
            if (body.empty()) continue;
            if (upper(body[0]) == ".ENDS") break;
            if (upper(body[0]) != "*.PININFO") continue;
            pininfo = true;
            for (size_t k = 1; k < body.size(); ++k) {
                const auto colon = body[k].find(':');
                if (colon == std::string::npos || colon + 2 != body[k].size())
                    throw std::runtime_error(subckt + ": garbled PININFO entry '" + body[k] + "'");
                const char d = static_cast<char>(std::toupper(static_cast<unsigned char>(body[k][colon + 1])));
                if (d != 'I' && d != 'O' && d != 'B')
                    throw std::runtime_error(subckt + ": unknown direction in '" + body[k] + "'");
                directions[body[k].substr(0, colon)] = d;
            }
        }
        if (!pininfo) throw std::runtime_error(subckt + ": no *.PININFO line");

        std::vector<Port> ports;
        for (const auto& name : names) {
            auto it = directions.find(name);
            if (it == directions.end()) throw std::runtime_error(subckt + ": port " + name + " missing from PININFO");
            ports.push_back({name, it->second});
            directions.erase(it);
        }
        if (!directions.empty())
            throw std::runtime_error(subckt + ": PININFO names " + directions.begin()->first + ", not a port");
        return ports;
    }
    throw std::runtime_error("no .SUBCKT " + subckt);
}

std::vector<Port> read_cdl_ports(const std::string& path, const std::string& subckt) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_cdl_ports(buffer.str(), subckt);
}

}  // namespace jotile
