#include "notch.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace cellgen {

double rect_distance(const Rect& a, const Rect& b) {
    double dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
    double dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
    return std::sqrt(dx * dx + dy * dy);
}

namespace {

struct Raster {
    Coord x0, y0, step;
    int nx, ny;
    std::vector<unsigned char> bits;
    Raster(const Rect& box, Coord step_) : x0(box.x0), y0(box.y0), step(step_) {
        nx = static_cast<int>((box.x1 - box.x0) / step);
        ny = static_cast<int>((box.y1 - box.y0) / step);
        bits.assign(static_cast<size_t>(nx) * ny, 0);
    }
    unsigned char& at(int i, int j) { return bits[static_cast<size_t>(j) * nx + i]; }
    void fill(const Rect& r) {
        int i0 = static_cast<int>((r.x0 - x0) / step), i1 = static_cast<int>((r.x1 - x0) / step);
        int j0 = static_cast<int>((r.y0 - y0) / step), j1 = static_cast<int>((r.y1 - y0) / step);
        for (int j = std::max(0, j0); j < std::min(ny, j1); ++j)
            for (int i = std::max(0, i0); i < std::min(nx, i1); ++i) at(i, j) = 1;
    }
};

// running max (grow) or min (shrink) over the window n - before .. n + after, along rows then columns
void filter(Raster& r, int before, int after, bool grow) {
    std::vector<unsigned char> out(r.bits.size());
    const int window = before + after + 1;
    auto pass = [&](bool rows) {
        int outer = rows ? r.ny : r.nx, inner = rows ? r.nx : r.ny;
        for (int o = 0; o < outer; ++o) {
            auto get = [&](int n) -> int {
                if (n < 0 || n >= inner) return 0;
                return rows ? r.at(n, o) : r.at(o, n);
            };
            int count = 0;
            for (int n = -before; n < after; ++n) count += get(n);
            for (int n = 0; n < inner; ++n) {
                count += get(n + after);
                if (n > 0) count -= get(n - 1 - before);
                unsigned char v = grow ? (count > 0) : (count == window);
                size_t idx = rows ? static_cast<size_t>(o) * r.nx + n : static_cast<size_t>(n) * r.nx + o;
                out[idx] = v;
            }
        }
        r.bits = out;
    };
    pass(true);
    pass(false);
}

std::vector<Rect> to_rects(Raster& r) {
    std::vector<Rect> rects;
    std::map<std::pair<int, int>, size_t> open;  // run -> rect index, for runs in the previous row
    for (int j = 0; j < r.ny; ++j) {
        std::map<std::pair<int, int>, size_t> next;
        int i = 0;
        while (i < r.nx) {
            if (!r.at(i, j)) {
                ++i;
                continue;
            }
            int start = i;
            while (i < r.nx && r.at(i, j)) ++i;
            auto key = std::make_pair(start, i);
            auto it = open.find(key);
            if (it != open.end()) {
                rects[it->second].y1 += r.step;
                next[key] = it->second;
            } else {
                rects.push_back({r.x0 + start * r.step, r.y0 + j * r.step, r.x0 + i * r.step, r.y0 + (j + 1) * r.step});
                next[key] = rects.size() - 1;
            }
        }
        open = next;
    }
    return rects;
}

}  // namespace

namespace {

void check_clear(const Rect& rect, Layer layer, const std::string& net, Coord space, const std::vector<Shape>& shapes,
                 const std::vector<Shape>& added) {
    for (const auto* group : {&shapes, &added})
        for (const auto& other : *group)
            if (other.layer == layer && other.net != net && !other.net.empty() &&
                rect_distance(rect, other.rect) < static_cast<double>(space))
                throw NotchConflict(std::string("filling a notch of ") + net + " on " + layer_name(layer) +
                                        " would come too close to " + other.net,
                                    net);
}

// close gaps narrower than space between same-net shapes along x and y
std::vector<Rect> close_gaps(const std::vector<Rect>& rects, Coord space, Coord step) {
    Rect box{};
    for (const auto& r : rects) box = bounding(box, r);
    box = box.grown(2 * space);
    Raster raster(box, step);
    for (const auto& r : rects) raster.fill(r);
    // a gap of space - step closes, a gap of exactly space stays open
    Raster closed = raster;
    int cells = static_cast<int>(space / step) - 1;
    filter(closed, cells / 2, cells - cells / 2, true);
    filter(closed, cells - cells / 2, cells / 2, false);
    for (size_t n = 0; n < closed.bits.size(); ++n) closed.bits[n] = closed.bits[n] && !raster.bits[n];
    return to_rects(closed);
}

// a block over the corners of two shapes that face each other only across a diagonal gap
bool diagonal_bridge(const Rect& a, const Rect& b, Coord space, Coord overlap, Rect& bridge) {
    double gap = rect_distance(a, b);
    if (gap <= 0 || gap >= static_cast<double>(space)) return false;
    bool apart_x = a.x1 < b.x0 || b.x1 < a.x0, apart_y = a.y1 < b.y0 || b.y1 < a.y0;
    if (!apart_x || !apart_y) return false;
    Coord gx0 = std::min(a.x1, b.x1), gx1 = std::max(a.x0, b.x0);
    Coord gy0 = std::min(a.y1, b.y1), gy1 = std::max(a.y0, b.y0);
    bridge = {gx0 - overlap, gy0 - overlap, gx1 + overlap, gy1 + overlap};
    return true;
}

// A fill that joins shapes above and below it and touches nothing at its sides is a neck.
// One narrower than the layer's width spans both shapes instead, so that no edge of the
// joined shape comes closer than the width to the edge across it; the same holds turned.
Rect widened(Rect rect, const std::vector<Rect>& own, Coord width) {
    Rect across_y{rect.x1, 0, rect.x0, 0}, across_x{0, rect.y1, 0, rect.y0};
    int below = 0, above = 0, left = 0, right = 0;
    for (const auto& r : own) {
        bool overlap_x = r.x0 < rect.x1 && rect.x0 < r.x1, overlap_y = r.y0 < rect.y1 && rect.y0 < r.y1;
        if (overlap_x && (r.y1 == rect.y0 || r.y0 == rect.y1)) {
            (r.y1 == rect.y0 ? below : above) += 1;
            across_y.x0 = std::min(across_y.x0, r.x0);
            across_y.x1 = std::max(across_y.x1, r.x1);
        }
        if (overlap_y && (r.x1 == rect.x0 || r.x0 == rect.x1)) {
            (r.x1 == rect.x0 ? left : right) += 1;
            across_x.y0 = std::min(across_x.y0, r.y0);
            across_x.y1 = std::max(across_x.y1, r.y1);
        }
    }
    bool side_x = left || right, side_y = below || above;
    if (below && above && !side_x && rect.width() < width) {
        rect.x0 = across_y.x0;
        rect.x1 = across_y.x1;
    } else if (left && right && !side_y && rect.height() < width) {
        rect.y0 = across_x.y0;
        rect.y1 = across_x.y1;
    }
    return rect;
}

}  // namespace

std::vector<Shape> fill_notches(const std::vector<Shape>& shapes, const Rules& rules) {
    const std::map<Layer, std::pair<Coord, Coord>> layers = {
        {Layer::GatPoly, {rules["poly_space"], rules["poly_wire"]}},
        {Layer::Metal1, {rules["m1_space"], rules["m1_width"]}},
        {Layer::Metal2, {rules["m2_space"], rules["m2_width"]}}};
    const Coord step = rules["grid"];
    std::vector<Shape> added;
    for (const auto& [layer, values] : layers) {
        auto [space, overlap] = values;
        std::set<std::string> nets;
        for (const auto& s : shapes)
            if (s.layer == layer && !s.net.empty()) nets.insert(s.net);
        for (const auto& net : nets) {
            std::vector<Rect> rects;
            for (const auto& s : shapes)
                if (s.layer == layer && s.net == net) rects.push_back(s.rect);
            std::vector<Rect> fill = close_gaps(rects, space, step);
            rects.insert(rects.end(), fill.begin(), fill.end());
            std::vector<Rect> bridges;
            for (size_t i = 0; i < rects.size(); ++i)
                for (size_t j = i + 1; j < rects.size(); ++j) {
                    Rect bridge;
                    if (diagonal_bridge(rects[i], rects[j], space, overlap, bridge)) bridges.push_back(bridge);
                }
            if (!bridges.empty()) {
                rects.insert(rects.end(), bridges.begin(), bridges.end());
                fill.insert(fill.end(), bridges.begin(), bridges.end());
                auto more = close_gaps(rects, space, step);
                fill.insert(fill.end(), more.begin(), more.end());
            }
            for (auto rect : fill) {
                // a neck under the layer's width spans both shapes it joins, where that crowds no
                // other net; GatPoly is left alone, because a wider poly fill would also have to
                // keep clear of Activ
                Rect wide = layer == Layer::GatPoly ? rect : widened(rect, rects, overlap);
                if (!(wide == rect)) {
                    try {
                        check_clear(wide, layer, net, space, shapes, added);
                        rect = wide;
                    } catch (const NotchConflict&) {
                    }
                }
                // a GatPoly fill over or beside Activ would draw a stray gate
                if (layer == Layer::GatPoly)
                    for (const auto& other : shapes)
                        if (other.layer == Layer::Activ &&
                            rect_distance(rect, other.rect) < static_cast<double>(rules["poly_space_activ"]))
                            throw NotchConflict("filling a notch of " + net + " on GatPoly would come too close to Activ",
                                                net);
                // fills of other nets count too: a bridge can reach past both shapes it joins
                check_clear(rect, layer, net, space, shapes, added);
                added.push_back({layer, rect, net});
            }
        }
    }
    return added;
}

}  // namespace cellgen
