// ============================================================================
// region.cpp  Boolean operations and sizing on Manhattan shapes
// ============================================================================
#include "jotile/region.hpp"

#include <limits>

namespace gtl = boost::polygon;

namespace jotile {

using GRect = gtl::rectangle_data<Coord>;
using GPolygon = gtl::polygon_90_data<Coord>;
using GPolygonHoles = gtl::polygon_90_with_holes_data<Coord>;

Region::Region() : set_(gtl::HORIZONTAL) {}

Region::Region(const std::vector<Rect>& rects) : set_(gtl::HORIZONTAL) {
    for (const Rect& r : rects) {
        if (r.valid()) set_.insert(GRect(r.x0, r.y0, r.x1, r.y1));
    }
    set_.clean();
}

Region::Region(const PolygonSet& set) : set_(set) { set_.clean(); }

Region Region::operator|(const Region& other) const {
    PolygonSet out(set_);
    out.insert(other.set_);
    return Region(out);
}

Region Region::operator&(const Region& other) const {
    using namespace gtl::operators;
    PolygonSet out(gtl::HORIZONTAL);
    out = set_ & other.set_;
    return Region(out);
}

Region Region::operator-(const Region& other) const {
    using namespace gtl::operators;
    PolygonSet out(gtl::HORIZONTAL);
    out = set_ - other.set_;
    return Region(out);
}

Region Region::sized(Coord d) const {
    PolygonSet out(set_);
    if (d > 0) {
        out.bloat(d, d, d, d);
    } else if (d < 0) {
        out.shrink(-d, -d, -d, -d);
    }
    return Region(out);
}

bool Region::empty() const { return set_.empty(); }

Coord Region::area() const { return static_cast<Coord>(gtl::area(set_)); }

Rect Region::extents() const {
    GRect box;
    if (!gtl::extents(box, set_)) return {0, 0, 0, 0};
    return {gtl::xl(box), gtl::yl(box), gtl::xh(box), gtl::yh(box)};
}

std::vector<Rect> Region::rects() const {
    std::vector<GRect> boxes;
    set_.get_rectangles(boxes);
    std::vector<Rect> out;
    out.reserve(boxes.size());
    for (const GRect& b : boxes) out.push_back({gtl::xl(b), gtl::yl(b), gtl::xh(b), gtl::yh(b)});
    return out;
}

std::vector<Region> Region::pieces() const {
    std::vector<GPolygonHoles> polygons;
    set_.get(polygons);
    std::vector<Region> out;
    for (const GPolygonHoles& p : polygons) {
        PolygonSet one(gtl::HORIZONTAL);
        one.insert(p);
        out.emplace_back(one);
    }
    return out;
}

std::vector<std::vector<Point>> Region::outlines() const {
    std::vector<GPolygonHoles> polygons;
    set_.get(polygons);
    std::vector<std::vector<Point>> out;
    auto take = [&out](auto begin, auto end) {
        std::vector<Point> ring;
        for (auto it = begin; it != end; ++it) ring.push_back({gtl::x(*it), gtl::y(*it)});
        out.push_back(ring);
    };
    for (const GPolygonHoles& p : polygons) {
        take(p.begin(), p.end());
        for (auto h = p.begin_holes(); h != p.end_holes(); ++h) take(h->begin(), h->end());
    }
    return out;
}

}  // namespace jotile
