// ============================================================================
// geometry.cpp  shapes, layers and cells
// ============================================================================
#include "jotile/geometry.hpp"

#include <algorithm>
#include <stdexcept>
#include <utility>

namespace jotile {

std::string layer_name(const Layer& layer) {
    static const std::vector<std::pair<Layer, const char*>> names = {
        {layers::Activ, "Activ"},       {layers::GatPoly, "GatPoly"},     {layers::Cont, "Cont"},
        {layers::nSD, "nSD"},           {layers::Metal1, "Metal1"},       {layers::Metal1Pin, "Metal1.pin"},
        {layers::Metal1Text, "Metal1.text"}, {layers::Metal2, "Metal2"}, {layers::pSD, "pSD"},
        {layers::Via1, "Via1"},         {layers::Via2, "Via2"},           {layers::Metal3, "Metal3"},
        {layers::NWell, "NWell"},       {layers::prBoundary, "prBoundary"},
    };
    for (const auto& [l, name] : names) {
        if (l == layer) return name;
    }
    return std::to_string(layer.number) + "/" + std::to_string(layer.datatype);
}

Rect centred_box(Coord cx, Coord cy, Coord w, Coord h) {
    return {cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h};
}

std::vector<Rect> Path::rects() const {
    if (points.size() < 2) throw std::invalid_argument("path needs two points");
    const Coord half = width / 2;
    std::vector<Rect> out;
    for (size_t i = 0; i + 1 < points.size(); ++i) {
        const Point& a = points[i];
        const Point& b = points[i + 1];
        if (a.x != b.x && a.y != b.y) throw std::invalid_argument("path segment is not Manhattan");
        out.push_back({std::min(a.x, b.x) - half, std::min(a.y, b.y) - half,
                       std::max(a.x, b.x) - half + width, std::max(a.y, b.y) - half + width});
    }
    return out;
}

Cell::Cell(std::string name, Coord width, Coord height)
    : name_(std::move(name)), width_(width), height_(height) {}

void Cell::add(const Layer& layer, const Rect& rect) {
    if (!rect.valid()) throw std::invalid_argument(name_ + ": empty rectangle on " + layer_name(layer));
    shapes_[layer].push_back(rect);
}

void Cell::add(const Layer& layer, const Path& path) {
    for (const Rect& r : path.rects()) add(layer, r);
}

void Cell::label(const std::string& text, const Layer& layer, Point at) {
    labels_.push_back({text, layer, at});
}

const std::vector<Rect>& Cell::on(const Layer& layer) const {
    static const std::vector<Rect> none;
    auto it = shapes_.find(layer);
    return it == shapes_.end() ? none : it->second;
}

}  // namespace jotile
