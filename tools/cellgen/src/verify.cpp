#include "verify.hpp"

#include <map>

#include "notch.hpp"
#include "writer.hpp"

namespace cellgen {

void check_spacing(const std::vector<Shape>& shapes, const Rules& r) {
    const std::map<Layer, Coord> spacing = {
        {Layer::GatPoly, r["poly_space"]}, {Layer::Metal1, r["m1_space"]}, {Layer::Metal2, r["m2_space"]}};
    for (size_t i = 0; i < shapes.size(); ++i) {
        auto it = spacing.find(shapes[i].layer);
        if (it == spacing.end() || shapes[i].net.empty()) continue;
        for (size_t j = i + 1; j < shapes.size(); ++j) {
            const auto& a = shapes[i];
            const auto& b = shapes[j];
            if (b.layer != a.layer || b.net.empty() || b.net == a.net) continue;
            if (rect_distance(a.rect, b.rect) < static_cast<double>(it->second))
                throw Error(std::string(layer_name(a.layer)) + " of " + a.net + " and " + b.net + " closer than " +
                            format_um(it->second) + " um near " + format_um(a.rect.x0) + "," + format_um(a.rect.y0));
        }
    }
}

namespace {

bool covers(const std::vector<Shape>& shapes, Layer layer, const Rect& wanted) {
    for (const auto& s : shapes)
        if (s.layer == layer && s.rect.x0 <= wanted.x0 && s.rect.y0 <= wanted.y0 && s.rect.x1 >= wanted.x1 &&
            s.rect.y1 >= wanted.y1)
            return true;
    return false;
}

}  // namespace

void check_edges(const Layout& layout, const Rules& r) {
    const Coord w = layout.width, h = layout.height, mid = r["row_height"];
    const Coord rail = r["rail_half_width"], tie = r["tie_half_height"], tie_psd = r["tie_psd_half_height"];
    const Coord over_psd = r["edge_overhang_psd"], over_nw = r["edge_overhang_nwell"];
    const Coord nw0 = r["lv_nwell_bottom"], band0 = r["psd_band_bottom"], band1 = r["psd_band_top"];
    if (h != 2 * mid) throw Error("cell height is not two rows");
    if (w % r["site_width"] != 0) throw Error("cell width is not a whole number of sites");

    struct Feature {
        Layer layer;
        Coord y0, y1, beyond;
        const char* what;
    };
    const Feature profile[] = {
        {Layer::Metal1, -rail, rail, 0, "VSS rail"},
        {Layer::Metal1, h - rail, h + rail, 0, "VSS rail"},
        {Layer::Metal1, mid - rail, mid + rail, 0, "VDD rail"},
        {Layer::Activ, -tie, tie, 0, "substrate tie"},
        {Layer::Activ, h - tie, h + tie, 0, "substrate tie"},
        {Layer::Activ, r["ntie_bottom"], r["ntie_top"], 0, "NWell tie"},
        {Layer::pSD, -tie_psd, tie_psd, over_psd, "pSD over the substrate tie"},
        {Layer::pSD, h - tie_psd, h + tie_psd, over_psd, "pSD over the substrate tie"},
        {Layer::pSD, band0, band1, over_psd, "pSD over the PMOS band"},
        {Layer::pSD, h - band1, h - band0, over_psd, "pSD over the PMOS band"},
        {Layer::NWell, nw0, h - nw0, over_nw, "core-supply NWell"},
    };
    for (const auto& f : profile)
        for (Coord x : {Coord(0), w}) {
            // a sliver at the edge, reaching the overhang beyond it
            Rect wanted = x == 0 ? Rect{-f.beyond, f.y0, 1, f.y1} : Rect{w - 1, f.y0, w + f.beyond, f.y1};
            if (!covers(layout.shapes, f.layer, wanted))
                throw Error(std::string("edge profile broken: no ") + f.what + " at x = " + format_um(x));
        }

    // every other shape keeps half of its layer's spacing from the side edges
    const std::map<Layer, Coord> keep = {{Layer::Activ, r["edge_keep_activ"]},
                                         {Layer::GatPoly, r["edge_keep_poly"]},
                                         {Layer::Metal1, r["edge_keep_m1"]},
                                         {Layer::Metal2, r["edge_keep_m2"]}};
    for (const auto& s : layout.shapes) {
        auto it = keep.find(s.layer);
        if (it == keep.end()) continue;
        if (s.rect.x0 >= it->second && s.rect.x1 <= w - it->second) continue;
        bool profile_shape = false;
        for (const auto& f : profile)
            if (f.layer == s.layer && s.rect.y0 >= f.y0 && s.rect.y1 <= f.y1) profile_shape = true;
        if (!profile_shape)
            throw Error(std::string(layer_name(s.layer)) + " of " + (s.net.empty() ? "no net" : s.net) +
                        " comes within " + format_um(it->second) + " um of a side edge");
    }
}

}  // namespace cellgen
