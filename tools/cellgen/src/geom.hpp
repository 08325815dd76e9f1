#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace cellgen {

using Coord = int64_t;  // nanometres

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Layer { Activ, GatPoly, Cont, pSD, NWell, ThickGateOx, Metal1, Via1, Metal2, Boundary };

const char* layer_name(Layer layer);
bool layer_from_name(const std::string& name, Layer& layer);

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    bool overlaps(const Rect& o) const { return x0 < o.x1 && o.x0 < x1 && y0 < o.y1 && o.y0 < y1; }
    bool touches(const Rect& o) const { return x0 <= o.x1 && o.x0 <= x1 && y0 <= o.y1 && o.y0 <= y1; }
    bool contains(Coord x, Coord y) const { return x >= x0 && x <= x1 && y >= y0 && y <= y1; }
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
};

Rect bounding(const Rect& a, const Rect& b);

// area covered by a set of rectangles, overlaps counted once
Coord union_area(const std::vector<Rect>& rects);

// groups of rectangles that overlap or touch, as indices into rects
std::vector<std::vector<size_t>> touching_groups(const std::vector<Rect>& rects);

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // empty for shapes of no net (wells, implants)
};

struct Label {
    Layer layer;
    Coord x, y;
    std::string text;
};

struct Pin {
    std::string name;
    std::string direction;  // INPUT OUTPUT INOUT
    std::string use;        // SIGNAL POWER GROUND
};

struct Layout {
    std::string cell;
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Pin> pins;
};

// snap up or down to a multiple of step
Coord snap_up(Coord value, Coord step);
Coord snap_down(Coord value, Coord step);

// parse a length in um ("0.45", "0.45u", "450n") into nm
bool parse_length(const std::string& text, Coord& out, bool bare_is_um);

}  // namespace cellgen
