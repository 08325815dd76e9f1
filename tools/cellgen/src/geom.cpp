#include "geom.hpp"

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

}  // namespace cellgen
