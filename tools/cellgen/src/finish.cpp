#include "finish.hpp"

#include <algorithm>
#include <set>

namespace cellgen {

namespace {

void tie_contacts(std::vector<Shape>& shapes, const Rect& tie, const std::string& net, const Rules& r) {
    Coord site = r["site_width"], cont = r["cont_size"], encl = r["cont_activ_encl"];
    Coord cy = (tie.y0 + tie.y1) / 2;
    for (Coord cx = site / 2; cx + cont / 2 + encl <= tie.x1; cx += site) {
        if (cx - cont / 2 - encl < tie.x0) continue;
        shapes.push_back({Layer::Cont, {cx - cont / 2, cy - cont / 2, cx + cont / 2, cy + cont / 2}, net});
    }
}

}  // namespace

void draw_frame(Placement& out, const Rules& r) {
    const Coord w = out.width, h = out.height, mid = r["row_height"];
    const Coord rail = r["rail_half_width"], tie = r["tie_half_height"];
    const Coord site = r["site_width"];

    Rect vss_low{0, -rail, w, rail}, vdd{0, mid - rail, w, mid + rail}, vss_high{0, h - rail, w, h + rail};
    for (auto [rect, net] : {std::pair{vss_low, "VSS"}, {vdd, "VDD"}, {vss_high, "VSS"}}) {
        out.shapes.push_back({Layer::Metal1, rect, net});
        out.terminals.push_back({net, Layer::Metal1, rect, true});
    }

    for (Coord y : {Coord(0), h}) {
        Rect activ{0, y - tie, w, y + tie};
        out.shapes.push_back({Layer::Activ, activ, "VSS"});
        tie_contacts(out.shapes, activ, "VSS", r);
    }

    Rect left{0, r["ntie_bottom"], out.lv_nwell_right - r["nwell_encl_ntie_lv"], r["ntie_top"]};
    Rect right{w - site, r["ntie_bottom"], w, r["ntie_top"]};
    for (const auto& t : {left, right}) {
        out.shapes.push_back({Layer::Activ, t, "VDD"});
        tie_contacts(out.shapes, t, "VDD", r);
    }

    if (!out.island.empty()) {
        Coord half_bar = r["vddh_bar_width"] / 2, keep = r["edge_keep_m2"];
        Rect bar{out.vddh_bar_x - half_bar, keep, out.vddh_bar_x + half_bar, h - keep};
        out.shapes.push_back({Layer::Metal2, bar, "VDDH"});
        out.terminals.push_back({"VDDH", Layer::Metal2, bar, true});

        const auto& t = out.vddh_tie;
        Coord cont = r["cont_size"], pad = cont + 2 * r["cont_m1_endcap"];
        Coord cx = (t.x0 + t.x1) / 2, cy = (t.y0 + t.y1) / 2;
        out.shapes.push_back({Layer::Activ, t, "VDDH"});
        out.shapes.push_back({Layer::Cont, {cx - cont / 2, cy - cont / 2, cx + cont / 2, cy + cont / 2}, "VDDH"});
        Rect m1{cx - pad / 2, cy - pad / 2, cx + pad / 2, cy + pad / 2};
        out.shapes.push_back({Layer::Metal1, m1, "VDDH"});
        out.terminals.push_back({"VDDH", Layer::Metal1, m1, false});
    }
}

Layout finish(const Placement& pl, const std::vector<Shape>& wires, const Recipe& recipe,
              const std::vector<std::string>& ports, const Rules& r) {
    Layout out;
    out.cell = recipe.cell;
    out.width = pl.width;
    out.height = pl.height;
    out.shapes = pl.shapes;
    out.shapes.insert(out.shapes.end(), wires.begin(), wires.end());

    const Coord w = pl.width, h = pl.height, mid = r["row_height"];
    const Coord over_psd = r["edge_overhang_psd"];
    const Coord site = r["site_width"];
    auto add = [&](Layer layer, Rect rect) { out.shapes.push_back({layer, rect, ""}); };

    // wells: the core-supply NWell at both side edges, and the VDDH island
    for (const auto& well : core_supply_nwells(pl, r)) add(Layer::NWell, well);
    if (!pl.island.empty()) add(Layer::NWell, pl.island);

    // pSD: substrate ties, PMOS bands at the edges, and every PMOS region
    Coord tie_psd = r["tie_psd_half_height"];
    add(Layer::pSD, {-over_psd, -tie_psd, w + over_psd, tie_psd});
    add(Layer::pSD, {-over_psd, h - tie_psd, w + over_psd, h + tie_psd});
    Coord band0 = r["psd_band_bottom"], band1 = r["psd_band_top"];
    Coord band_width = site + over_psd;
    Coord left_low = band_width, left_high = band_width;
    for (const auto& region : pl.regions) {
        if (region.spec.kind != RegionKind::LvP && region.spec.kind != RegionKind::HvP) continue;
        bool hv = region.spec.kind == RegionKind::HvP;
        Rect psd = region.bbox.grown(r["psd_encl_pact_nwell"], r[hv ? "psd_encl_pgate_hv" : "psd_encl_pgate_lv"]);
        add(Layer::pSD, psd);
        if (!hv) (region.spec.upper ? left_high : left_low) = std::max(region.spec.upper ? left_high : left_low, psd.x1);
    }
    add(Layer::pSD, {-over_psd, band0, left_low, band1});
    add(Layer::pSD, {-over_psd, h - band1, left_high, h - band0});
    add(Layer::pSD, {w - band_width, band0, w + over_psd, band1});
    add(Layer::pSD, {w - band_width, h - band1, w + over_psd, h - band0});

    if (!pl.hv_activ.empty()) add(Layer::ThickGateOx, pl.hv_activ.grown(r["tgo_encl_gate"]));
    add(Layer::Boundary, {0, 0, w, h});

    // pins: a signal pin is every Metal1 shape of its net
    std::set<std::string> port_set(ports.begin(), ports.end());
    for (const auto& pin : recipe.pins) {
        if (!port_set.count(pin.name)) throw Error("pin " + pin.name + " is not a port of " + recipe.cell);
        const Shape* largest = nullptr;
        for (const auto& s : out.shapes)
            if (s.layer == Layer::Metal1 && s.net == pin.name)
                if (!largest || s.rect.width() * s.rect.height() > largest->rect.width() * largest->rect.height())
                    largest = &s;
        if (!largest) throw Error("pin " + pin.name + " has no Metal1 to carry it");
        out.labels.push_back({Layer::Metal1, (largest->rect.x0 + largest->rect.x1) / 2,
                              (largest->rect.y0 + largest->rect.y1) / 2, pin.name});
        out.pins.push_back({pin.name, pin.direction, "SIGNAL"});
    }
    out.labels.push_back({Layer::Metal1, w / 2, 0, "VSS"});
    out.labels.push_back({Layer::Metal1, w / 2, h, "VSS"});
    out.labels.push_back({Layer::Metal1, w / 2, mid, "VDD"});
    out.pins.push_back({"VDD", "INOUT", "POWER"});
    out.pins.push_back({"VSS", "INOUT", "GROUND"});
    if (!pl.island.empty()) {
        out.labels.push_back({Layer::Metal2, pl.vddh_bar_x, mid, "VDDH"});
        out.pins.push_back({"VDDH", "INOUT", "POWER"});
    }
    for (const auto& port : ports) {
        bool found = false;
        for (const auto& pin : out.pins) found = found || pin.name == port;
        if (!found) throw Error("port " + port + " has no pin; name it in the recipe");
    }
    return out;
}

}  // namespace cellgen
