// ============================================================================
// gds.cpp  GDSII stream writer
// ============================================================================
#include <cmath>
#include <cstdint>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "jotile/io.hpp"

namespace jotile {

namespace {

// ---------------------------------------------------------------------------
// Record encoding
// ---------------------------------------------------------------------------
enum Record : std::uint16_t {
    HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
    BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, TEXT = 0x0C00,
    LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100, TEXTTYPE = 0x1602,
    PRESENTATION = 0x1701, STRING = 0x1906,
};

class Stream {
public:
    void record(Record type, const std::vector<std::uint8_t>& payload = {}) {
        const std::size_t length = payload.size() + 4;
        put16(static_cast<std::uint16_t>(length));
        put16(type);
        bytes_.insert(bytes_.end(), payload.begin(), payload.end());
    }
    void int16s(Record type, const std::vector<std::int16_t>& values) {
        std::vector<std::uint8_t> p;
        for (auto v : values) push16(p, static_cast<std::uint16_t>(v));
        record(type, p);
    }
    void int32s(Record type, const std::vector<std::int32_t>& values) {
        std::vector<std::uint8_t> p;
        for (auto v : values) push32(p, static_cast<std::uint32_t>(v));
        record(type, p);
    }
    void text(Record type, std::string s) {
        if (s.size() % 2) s.push_back('\0');
        record(type, std::vector<std::uint8_t>(s.begin(), s.end()));
    }
    void reals(Record type, const std::vector<double>& values) {
        std::vector<std::uint8_t> p;
        for (double v : values) {
            const std::uint64_t r = real8(v);
            for (int i = 7; i >= 0; --i) p.push_back(static_cast<std::uint8_t>(r >> (8 * i)));
        }
        record(type, p);
    }
    const std::vector<std::uint8_t>& bytes() const { return bytes_; }

private:
    static void push16(std::vector<std::uint8_t>& p, std::uint16_t v) {
        p.push_back(v >> 8);
        p.push_back(v & 0xff);
    }
    static void push32(std::vector<std::uint8_t>& p, std::uint32_t v) {
        for (int i = 3; i >= 0; --i) p.push_back(static_cast<std::uint8_t>(v >> (8 * i)));
    }
    void put16(std::uint16_t v) { push16(bytes_, v); }

    // GDSII excess-64 base-16 real
    static std::uint64_t real8(double value) {
        if (value == 0.0) return 0;
        std::uint64_t sign = 0;
        if (value < 0) {
            sign = 0x80;
            value = -value;
        }
        int exponent = 64;
        while (value >= 1.0) {
            value /= 16.0;
            ++exponent;
        }
        while (value < 1.0 / 16.0) {
            value *= 16.0;
            --exponent;
        }
        const auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
        return ((sign | static_cast<std::uint64_t>(exponent)) << 56) | mantissa;
    }

    std::vector<std::uint8_t> bytes_;
};

std::int32_t checked(Coord v) {
    if (v > INT32_MAX || v < INT32_MIN) throw std::out_of_range("coordinate beyond GDSII range");
    return static_cast<std::int32_t>(v);
}

}  // namespace

// ---------------------------------------------------------------------------
// Writer
// ---------------------------------------------------------------------------
void write_gds(const Cell& cell, const std::string& path) {
    Stream s;
    const std::vector<std::int16_t> stamp = {2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0};

    s.int16s(HEADER, {600});
    s.int16s(BGNLIB, stamp);
    s.text(LIBNAME, "jotile");
    s.reals(UNITS, {1e-3, 1e-9});
    s.int16s(BGNSTR, stamp);
    s.text(STRNAME, cell.name());

    for (const auto& [layer, rects] : cell.shapes()) {
        for (const Rect& r : rects) {
            s.record(BOUNDARY);
            s.int16s(LAYER, {static_cast<std::int16_t>(layer.number)});
            s.int16s(DATATYPE, {static_cast<std::int16_t>(layer.datatype)});
            s.int32s(XY, {checked(r.x0), checked(r.y0), checked(r.x1), checked(r.y0), checked(r.x1),
                          checked(r.y1), checked(r.x0), checked(r.y1), checked(r.x0), checked(r.y0)});
            s.record(ENDEL);
        }
    }

    for (const Label& label : cell.labels()) {
        s.record(TEXT);
        s.int16s(LAYER, {static_cast<std::int16_t>(label.layer.number)});
        s.int16s(TEXTTYPE, {static_cast<std::int16_t>(label.layer.datatype)});
        s.int16s(PRESENTATION, {5});
        s.int32s(XY, {checked(label.at.x), checked(label.at.y)});
        s.text(STRING, label.text);
        s.record(ENDEL);
    }

    s.record(ENDSTR);
    s.record(ENDLIB);

    std::ofstream out(path, std::ios::binary);
    if (!out) throw std::runtime_error("cannot write " + path);
    out.write(reinterpret_cast<const char*>(s.bytes().data()), static_cast<std::streamsize>(s.bytes().size()));
    if (!out) throw std::runtime_error("write failed: " + path);
}

}  // namespace jotile
