#include "geom.hpp"

#include <algorithm>
#include <map>

#include <cmath>
#include <cstdlib>

namespace cellgen {

namespace {
const char* const kNames[] = {"Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx",
                              "Metal1", "Via1", "Metal2", "Boundary"};
}

const char* layer_name(Layer layer) { return kNames[static_cast<int>(layer)]; }

bool layer_from_name(const std::string& name, Layer& layer) {
    for (int i = 0; i < 10; ++i)
        if (name == kNames[i]) {
            layer = static_cast<Layer>(i);
            return true;
        }
    return false;
}

Rect bounding(const Rect& a, const Rect& b) {
    if (a.empty()) return b;
    if (b.empty()) return a;
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

Coord snap_up(Coord value, Coord step) {
    Coord q = value / step;
    if (q * step < value) ++q;
    return q * step;
}

Coord snap_down(Coord value, Coord step) {
    Coord q = value / step;
    if (q * step > value) --q;
    return q * step;
}

bool parse_length(const std::string& text, Coord& out, bool bare_is_um) {
    if (text.empty()) return false;
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(value)) return false;
    std::string suffix(end);
    double scale;
    if (suffix.empty())
        scale = bare_is_um ? 1e3 : 1e9;
    else if (suffix == "u" || suffix == "um")
        scale = 1e3;
    else if (suffix == "n")
        scale = 1.0;
    else if (suffix == "m")
        scale = 1e6;
    else if (suffix == "p")
        scale = 1e-3;
    else
        return false;
    double nm = value * scale;
    if (nm < 0 || nm > 1e9) return false;
    out = static_cast<Coord>(std::llround(nm));
    return std::fabs(nm - static_cast<double>(out)) < 1e-6;
}

Coord union_area(const std::vector<Rect>& rects) {
    std::vector<Coord> xs;
    for (const auto& r : rects)
        if (!r.empty()) {
            xs.push_back(r.x0);
            xs.push_back(r.x1);
        }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    Coord area = 0;
    for (size_t k = 0; k + 1 < xs.size(); ++k) {
        // covered length along y within this slab
        std::vector<std::pair<Coord, Coord>> spans;
        for (const auto& r : rects)
            if (!r.empty() && r.x0 <= xs[k] && r.x1 >= xs[k + 1]) spans.push_back({r.y0, r.y1});
        std::sort(spans.begin(), spans.end());
        Coord covered = 0, top = 0;
        bool open = false;
        for (const auto& [y0, y1] : spans) {
            if (!open || y0 > top) {
                covered += y1 - y0;
                top = y1;
                open = true;
            } else if (y1 > top) {
                covered += y1 - top;
                top = y1;
            }
        }
        area += covered * (xs[k + 1] - xs[k]);
    }
    return area;
}

std::vector<std::vector<size_t>> touching_groups(const std::vector<Rect>& rects) {
    std::vector<size_t> parent(rects.size());
    for (size_t k = 0; k < rects.size(); ++k) parent[k] = k;
    auto root = [&](size_t k) {
        while (parent[k] != k) k = parent[k] = parent[parent[k]];
        return k;
    };
    for (size_t a = 0; a < rects.size(); ++a)
        for (size_t b = a + 1; b < rects.size(); ++b)
            if (rects[a].touches(rects[b])) parent[root(a)] = root(b);
    std::map<size_t, std::vector<size_t>> groups;
    for (size_t k = 0; k < rects.size(); ++k) groups[root(k)].push_back(k);
    std::vector<std::vector<size_t>> out;
    for (auto& [key, members] : groups) out.push_back(members);
    return out;
}

}  // namespace cellgen
