// ============================================================================
// geometry.hpp  shapes, layers and cells in integer nanometres
// ============================================================================
#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

namespace jotile {

using Coord = std::int64_t;

// ---------------------------------------------------------------------------
// Layers
// ---------------------------------------------------------------------------
struct Layer {
    int number;
    int datatype;
    bool operator<(const Layer& other) const {
        return number != other.number ? number < other.number : datatype < other.datatype;
    }
    bool operator==(const Layer& other) const {
        return number == other.number && datatype == other.datatype;
    }
};

namespace layers {
constexpr Layer Activ{1, 0};
constexpr Layer GatPoly{5, 0};
constexpr Layer Cont{6, 0};
constexpr Layer nSD{7, 0};
constexpr Layer Metal1{8, 0};
constexpr Layer Metal1Pin{8, 2};
constexpr Layer Metal1Text{8, 25};
constexpr Layer Metal2{10, 0};
constexpr Layer pSD{14, 0};
constexpr Layer Via1{19, 0};
constexpr Layer Via2{29, 0};
constexpr Layer Metal3{30, 0};
constexpr Layer NWell{31, 0};
constexpr Layer prBoundary{189, 4};
}  // namespace layers

std::string layer_name(const Layer& layer);

// ---------------------------------------------------------------------------
// Shapes
// ---------------------------------------------------------------------------
struct Point {
    Coord x;
    Coord y;
};

struct Rect {
    Coord x0;
    Coord y0;
    Coord x1;
    Coord y1;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool valid() const { return x1 > x0 && y1 > y0; }
    Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
};

Rect centred_box(Coord cx, Coord cy, Coord w, Coord h);

// A Manhattan centre-line path of constant width, turned into rectangles
// that overlap at the corners.
struct Path {
    std::vector<Point> points;
    Coord width;
    std::vector<Rect> rects() const;
};

struct Label {
    std::string text;
    Layer layer;
    Point at;
};

// ---------------------------------------------------------------------------
// Cell
// ---------------------------------------------------------------------------
class Cell {
public:
    Cell(std::string name, Coord width, Coord height);

    const std::string& name() const { return name_; }
    Coord width() const { return width_; }
    Coord height() const { return height_; }
    Rect box() const { return {0, 0, width_, height_}; }

    void add(const Layer& layer, const Rect& rect);
    void add(const Layer& layer, const Path& path);
    void label(const std::string& text, const Layer& layer, Point at);

    const std::map<Layer, std::vector<Rect>>& shapes() const { return shapes_; }
    const std::vector<Rect>& on(const Layer& layer) const;
    const std::vector<Label>& labels() const { return labels_; }

private:
    std::string name_;
    Coord width_;
    Coord height_;
    std::map<Layer, std::vector<Rect>> shapes_;
    std::vector<Label> labels_;
};

}  // namespace jotile
