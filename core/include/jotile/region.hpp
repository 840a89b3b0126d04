// ============================================================================
// region.hpp  Boolean operations and sizing on Manhattan shapes
// ============================================================================
#pragma once

#include <vector>

#include <boost/polygon/polygon.hpp>

#include "jotile/geometry.hpp"

namespace jotile {

using PolygonSet = boost::polygon::polygon_90_set_data<Coord>;

class Region {
public:
    Region();
    explicit Region(const std::vector<Rect>& rects);
    explicit Region(const PolygonSet& set);

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;

    // Grows (positive) or shrinks (negative) every edge by d.
    Region sized(Coord d) const;

    bool empty() const;
    Coord area() const;
    Rect extents() const;

    // Maximal-strip decomposition, horizontal slices.
    std::vector<Rect> rects() const;

    // One region for each connected piece.
    std::vector<Region> pieces() const;

    // Corner points of each outline, counter-clockwise; holes are separate outlines.
    std::vector<std::vector<Point>> outlines() const;

    const PolygonSet& set() const { return set_; }

private:
    PolygonSet set_;
};

}  // namespace jotile
