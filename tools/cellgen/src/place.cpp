#include "place.hpp"

#include "notch.hpp"
#include "writer.hpp"

#include <algorithm>
#include <map>

namespace cellgen {

size_t pick_least(const std::vector<Coord>& keys) {
    if (keys.empty()) throw Error("no candidates");
    size_t best = 0;
    for (size_t i = 1; i < keys.size(); ++i)
        if (keys[i] < keys[best]) best = i;
    return best;
}

size_t pick_greatest(const std::vector<Coord>& keys) {
    if (keys.empty()) throw Error("no candidates");
    size_t best = 0;
    for (size_t i = 1; i < keys.size(); ++i)
        if (keys[i] > keys[best]) best = i;
    return best;
}

namespace {

struct Pitches {
    Coord grid, half_cont, encl, gate_gap, jog_gap, act_space;
    explicit Pitches(const Rules& r)
        : grid(r["route_grid"]),
          half_cont(r["cont_size"] / 2),
          encl(r["cont_activ_encl"]),
          gate_gap(r["cont_space_gate"]),
          jog_gap(std::max(r["cont_space_gate"], r["poly_space_activ"] + r["cont_activ_encl"])),
          act_space(r["activ_space"]) {}
};

// lay fingers along x from start; returns the right edge of the last diffusion. Neighbours on one
// net share their contact column; with jog, also where their widths differ, and where a wider
// neighbour's diffusion then reaches past a finger's gate end, the gate keeps Gat.d from it (jog_gap
// instead of Cnt.f). Without jog, fingers of unequal width keep their own diffusion.
Coord lay_out(const std::vector<Finger>& fingers, Coord start, const Pitches& p, bool jog, std::vector<PlacedFinger>* placed,
              std::vector<DiffColumn>* columns) {
    Coord cursor = start;
    Coord column = 0;
    for (size_t i = 0; i < fingers.size(); ++i) {
        const auto& f = fingers[i];
        auto joins = [&](const Finger& a, const Finger& b) { return a.right == b.left && (jog || a.w == b.w); };
        bool shared = i > 0 && joins(fingers[i - 1], f);
        bool shared_next = i + 1 < fingers.size() && joins(f, fingers[i + 1]);
        if (!shared) {
            if (i > 0) cursor += p.act_space;
            column = snap_up(cursor + p.encl + p.half_cont, p.grid);
            if (columns) columns->push_back({f.left, column, 0, 0});
        }
        Coord left_gap = shared && fingers[i - 1].w > f.w ? p.jog_gap : p.gate_gap;
        Coord right_gap = shared_next && fingers[i + 1].w > f.w ? p.jog_gap : p.gate_gap;
        PlacedFinger pf;
        pf.finger = f;
        pf.left_cx = column;
        pf.gate_x0 = column + p.half_cont + left_gap;
        pf.gate_x1 = pf.gate_x0 + f.l;
        column = snap_up(pf.gate_x1 + right_gap + p.half_cont, p.grid);
        pf.right_cx = column;
        if (columns) columns->push_back({f.right, column, 0, 0});
        if (placed) placed->push_back(pf);
        cursor = column + p.half_cont + p.encl;
    }
    return cursor;
}

}  // namespace

Coord cell_width(const std::vector<WidthNeed>& needs, Coord site, std::string* set_by) {
    std::vector<Coord> values;
    for (const auto& n : needs) values.push_back(n.value);
    size_t widest = pick_greatest(values);
    if (set_by) *set_by = needs[widest].reason;
    return snap_up(needs[widest].value, site);
}

Coord sequence_width(const std::vector<Finger>& fingers, const Rules& rules, bool jog) {
    Pitches p(rules);
    return lay_out(fingers, 0, p, jog, nullptr, nullptr);
}

std::vector<Finger> order_fingers(const std::vector<std::vector<Finger>>& devices, const Rules& rules, bool jog) {
    if (devices.empty()) throw Error("region without devices");
    size_t n = devices.size();
    if (n > 18) throw Error("a region holds at most 18 devices");
    std::vector<std::vector<Finger>> candidates;
    for (int reversed = 0; reversed < 2; ++reversed) {
        for (unsigned flips = 0; flips < (1u << n); ++flips) {
            std::vector<Finger> sequence;
            for (size_t k = 0; k < n; ++k) {
                size_t d = reversed ? n - 1 - k : k;
                for (auto f : devices[d]) {
                    if (flips & (1u << k)) std::swap(f.left, f.right);
                    sequence.push_back(f);
                }
            }
            candidates.push_back(sequence);
        }
    }
    std::vector<Coord> widths;
    for (const auto& c : candidates) widths.push_back(sequence_width(c, rules, jog));
    return candidates[pick_least(widths)];
}

namespace {

struct Band {
    Coord anchor;    // y of the anchored diffusion edge
    bool top;        // anchored at its top edge
    Coord limit;     // the other edge may not pass this
};

// the lower row's bands; the upper row mirrors them about the middle rail
Band lower_band(RegionKind kind, const Rules& r) {
    Coord tie = r["tie_half_height"];
    switch (kind) {
        case RegionKind::LvN:
            return {snap_up(std::max({tie + r["activ_space"], r["tie_psd_half_height"] + r["psd_space_ngate_lv"],
                                      tie + r["poly_space_activ"] + r["poly_endcap"]}),
                            r["route_grid"]),
                    false,
                    std::min(r["lv_nwell_bottom"] - r["nwell_space_nact_lv"],
                             r["psd_band_bottom"] - r["psd_space_ngate_lv"])};
        case RegionKind::LvP:
            return {r["psd_band_top"] - r["psd_encl_pgate_lv"], true,
                    std::max(r["lv_nwell_bottom"] + r["nwell_encl_pact_lv"],
                             r["psd_band_bottom"] + r["psd_encl_pgate_lv"])};
        case RegionKind::HvN:
            // gate contacts sit between the diffusion and the VSS rail
            return {snap_up(std::max(tie + r["tgo_space_activ"] + r["tgo_encl_gate"],
                                     r["rail_half_width"] + r["m1_space_wide"] + r["cont_m1_endcap"] +
                                         r["cont_size"] + r["cont_poly_space_activ"]),
                            r["route_grid"]),
                    false, r["row_height"]};
        case RegionKind::HvP:
            return {tie + r["nwell_space_ptie_lv"] + r["nwell_encl_pact_hv"], false, r["row_height"]};
    }
    throw Error("bad region kind");
}

DeviceKind device_kind(RegionKind kind) {
    switch (kind) {
        case RegionKind::LvN: return DeviceKind::LvN;
        case RegionKind::LvP: return DeviceKind::LvP;
        case RegionKind::HvN: return DeviceKind::HvN;
        case RegionKind::HvP: return DeviceKind::HvP;
    }
    return DeviceKind::LvN;
}

bool is_lv(RegionKind kind) { return kind == RegionKind::LvN || kind == RegionKind::LvP; }

}  // namespace

std::vector<Rect> core_supply_nwells(const Placement& pl, const Rules& r) {
    Coord bottom = r["lv_nwell_bottom"], top = pl.height - r["lv_nwell_bottom"], over = r["edge_overhang_nwell"];
    return {{-over, bottom, pl.lv_nwell_right, top},
            {pl.width - r["site_width"] - r["nwell_encl_ntie_lv"], bottom, pl.width + over, top}};
}

Rect gate_rect(const PlacedFinger& pf, const Rules& r) {
    Coord access = r["gate_access"], end = r["poly_endcap"];
    return {pf.gate_x0, pf.y0 - (pf.gate_up ? end : access), pf.gate_x1, pf.y1 + (pf.gate_up ? access : end)};
}

namespace {

void keep(const Rect& a, const Rect& b, const Rules& r, const std::string& key, const std::string& what) {
    const auto& e = r.entry(key);
    if (rect_distance(a, b) < static_cast<double>(e.value))
        throw Error(what + " closer than " + format_um(e.value) + " um (" + e.rule + ", section " + e.section +
                    " of the SG13G2 layout rules) near " + format_um(a.x0) + "," + format_um(a.y0));
}

}  // namespace

void check_wells(const Placement& pl, const Rules& r) {
    auto nwells = core_supply_nwells(pl, r);
    for (const auto& region : pl.regions) {
        if (region.spec.kind != RegionKind::HvN) continue;
        for (size_t i = 0; i < region.activ.size(); ++i) {
            std::string finger = "HV NMOS diffusion of " + region.fingers[i].finger.device;
            for (const auto& well : nwells) keep(region.activ[i], well, r, "nwell_space_nact_hv", finger + " and the core-supply NWell");
            if (!pl.island.empty()) keep(region.activ[i], pl.island, r, "nwell_space_nact_hv", finger + " and the VDDH island");
        }
    }
    if (!pl.island.empty())
        for (const auto& well : nwells) keep(pl.island, well, r, "nwell_space_diff_net", "the VDDH island and the core-supply NWell");

    // HV NMOS of the two rows meet about the middle rail
    for (const auto& low : pl.regions) {
        if (low.spec.kind != RegionKind::HvN || low.spec.upper) continue;
        for (const auto& high : pl.regions) {
            if (high.spec.kind != RegionKind::HvN || !high.spec.upper) continue;
            for (size_t i = 0; i < low.fingers.size(); ++i)
                for (size_t j = 0; j < high.fingers.size(); ++j) {
                    std::string pair = low.fingers[i].finger.device + " of the lower row and " +
                                       high.fingers[j].finger.device + " of the upper row: ";
                    Rect gate_low = gate_rect(low.fingers[i], r);
                    Rect gate_high = gate_rect(high.fingers[j], r);
                    keep(low.activ[i], high.activ[j], r, "activ_space", pair + "diffusions");
                    keep(gate_low, high.activ[j], r, "poly_space_activ", pair + "gate and diffusion");
                    keep(low.activ[i], gate_high, r, "poly_space_activ", pair + "diffusion and gate");
                    keep(gate_low, gate_high, r, "poly_space", pair + "gates");
                }
        }
    }
}

Placement place(const Subckt& subckt, const Recipe& recipe, const Rules& r) {
    Placement out;
    out.ports = subckt.ports;
    out.contact_inner = recipe.contact_inner;
    Pitches p(r);
    const Coord height = 2 * r["row_height"];
    out.height = height;

    // every device placed exactly once, and its bulk on the net of its well
    std::map<std::string, bool> seen;
    for (const auto& d : subckt.devices) seen[d.name] = false;
    for (const auto& region : recipe.regions)
        for (const auto& name : region.devices) {
            if (!seen.count(name)) throw Error("recipe places " + name + ", which the schematic lacks");
            seen[name] = true;
            const auto& d = subckt.device(name);
            if (d.kind != device_kind(region.kind))
                throw Error(name + " (" + d.model + ") does not belong in region " + region.name);
            std::string well = d.kind == DeviceKind::LvP ? "VDD" : d.kind == DeviceKind::HvP ? "VDDH" : "VSS";
            if (d.bulk != well) throw Error(name + ": bulk must be " + well + ", the net of its well");
        }
    for (const auto& [name, placed] : seen)
        if (!placed) throw Error("recipe does not place " + name);

    // order and lay out each region from x = 0, then shift into place
    for (const auto& spec : recipe.regions) {
        std::vector<std::vector<Finger>> devices;
        for (const auto& name : spec.devices) {
            auto it = recipe.fingers.find(name);
            devices.push_back(fold(subckt.device(name), it == recipe.fingers.end() ? 1 : it->second, p.grid));
        }
        PlacedRegion region;
        region.spec = spec;
        auto sequence = order_fingers(devices, r, spec.jog);
        lay_out(sequence, 0, p, spec.jog, &region.fingers, &region.columns);
        out.regions.push_back(region);
    }

    // vertical: anchored bands, mirrored for the upper row
    for (auto& region : out.regions) {
        Band band = lower_band(region.spec.kind, r);
        bool top = band.top;
        Coord anchor = band.anchor, limit = band.limit;
        if (region.spec.upper) {
            top = !top;
            anchor = height - anchor;
            limit = height - limit;
        }
        // an HV gate boxed in by a wider neighbour's diffusion on the far side leaves on the anchored
        // side instead, where the HV bands keep room for a gate contact
        bool hv = !is_lv(region.spec.kind);
        auto& fs = region.fingers;
        for (size_t i = 0; i < fs.size(); ++i) {
            fs[i].gate_up = region.spec.gates_up;
            bool far = fs[i].gate_up != top;
            bool wider_left = i > 0 && fs[i - 1].right_cx == fs[i].left_cx && fs[i - 1].finger.w > fs[i].finger.w;
            bool wider_right = i + 1 < fs.size() && fs[i + 1].left_cx == fs[i].right_cx && fs[i + 1].finger.w > fs[i].finger.w;
            if (hv && far && (wider_left || wider_right)) fs[i].gate_up = top;
        }
        for (auto& pf : region.fingers) {
            if (top) {
                pf.y1 = anchor;
                pf.y0 = anchor - pf.finger.w;
                if (pf.y0 < limit)
                    throw Error(pf.finger.device + ": finger of " + std::to_string(pf.finger.w) + " nm is too wide for region " + region.spec.name);
            } else {
                pf.y0 = anchor;
                pf.y1 = anchor + pf.finger.w;
                if (pf.y1 > limit)
                    throw Error(pf.finger.device + ": finger of " + std::to_string(pf.finger.w) + " nm is too wide for region " + region.spec.name);
            }
        }
    }

    // horizontal: core-supply regions from the left edge, HV regions beyond the wells
    auto shift = [&](PlacedRegion& region, Coord dx) {
        dx = snap_up(dx, p.grid);
        for (auto& pf : region.fingers) {
            pf.gate_x0 += dx;
            pf.gate_x1 += dx;
            pf.left_cx += dx;
            pf.right_cx += dx;
        }
        for (auto& c : region.columns) c.cx += dx;
    };
    auto right_edge = [&](const PlacedRegion& region) { return region.columns.back().cx + p.half_cont + p.encl; };
    Coord lv_right = 0, lvp_right = 0;
    bool any_lv = false;
    for (auto& region : out.regions)
        if (is_lv(region.spec.kind)) {
            shift(region, r["edge_keep_activ"]);
            any_lv = true;
            Coord right = right_edge(region);
            lv_right = std::max(lv_right, right);
            if (region.spec.kind == RegionKind::LvP) lvp_right = std::max(lvp_right, right);
        }
    Coord tie_length = r["site_width"];
    out.lv_nwell_right = std::max(lvp_right + r["nwell_encl_pact_lv"], tie_length + r["nwell_encl_ntie_lv"]);
    Coord tgo_clear = any_lv ? lv_right + r["tgo_space_activ"] + r["tgo_encl_gate"] : 0;

    // HV regions left to right: HV NMOS of the lower row and of the upper row left of the island, the
    // island's PMOS, then HV NMOS of the upper row right of the island
    PlacedRegion* hvp = nullptr;
    bool any_upper_hvn = false;
    for (auto& region : out.regions)
        if (region.spec.kind == RegionKind::HvP) {
            if (hvp) throw Error("region " + region.spec.name + ": a cell has one hvp region, the VDDH island");
            hvp = &region;
        } else if (region.spec.side != Side::None) {
            any_upper_hvn = true;
        }
    if (any_upper_hvn && !hvp) throw Error("an upper-left or upper-right hvn region needs an hvp region, the VDDH island");
    Coord hvn_right = 0, left_of_island = 0;
    for (auto& region : out.regions) {
        if (region.spec.kind != RegionKind::HvN || region.spec.side == Side::Right) continue;
        shift(region, std::max({out.lv_nwell_right + r["nwell_space_nact_hv"], tgo_clear, region.spec.start}));
        hvn_right = std::max(hvn_right, right_edge(region));
        if (region.spec.side == Side::Left) left_of_island = std::max(left_of_island, right_edge(region));
    }
    Coord hvp_right = 0;
    if (hvp) {
        Coord from = std::max({out.lv_nwell_right + r["nwell_space_diff_net"] + r["nwell_encl_pact_hv"], tgo_clear,
                               hvp->spec.start});
        if (left_of_island) from = std::max(from, left_of_island + r["nwell_space_nact_hv"] + r["nwell_encl_pact_hv"]);
        shift(*hvp, from);
        hvp_right = right_edge(*hvp);
    }
    bool any_hv = hvn_right > 0 || hvp;

    // diffusion rectangles, bounding boxes and contact spans
    auto outline = [&](PlacedRegion& region) {
        region.bbox = Rect{};
        for (size_t i = 0; i < region.fingers.size(); ++i) {
            const auto& pf = region.fingers[i];
            Rect a{pf.left_cx - p.half_cont - p.encl, pf.y0, pf.right_cx + p.half_cont + p.encl, pf.y1};
            region.activ.push_back(a);
            region.bbox = bounding(region.bbox, a);
        }
        // each column spans what both neighbouring fingers give it
        for (auto& c : region.columns) {
            c.y0 = height;
            c.y1 = 0;
            for (const auto& a : region.activ)
                if (c.cx > a.x0 && c.cx < a.x1) {
                    if (c.y1 == 0) {
                        c.y0 = a.y0;
                        c.y1 = a.y1;
                    } else {
                        c.y0 = std::max(c.y0, a.y0);
                        c.y1 = std::min(c.y1, a.y1);
                    }
                }
        }
        if (region.spec.kind == RegionKind::HvN || region.spec.kind == RegionKind::HvP)
            out.hv_activ = bounding(out.hv_activ, region.bbox);
    };
    for (auto& region : out.regions)
        if (region.spec.side != Side::Right) outline(region);

    // VDDH tie beside the HV PMOS diffusion, inside the island
    if (hvp) {
        // one contact wide (Cnt.a, Cnt.c) and tall enough for Act.d
        Coord tie_w = r["cont_size"] + 2 * r["cont_activ_encl"];
        Coord tie_h = snap_up((r["activ_area"] + tie_w - 1) / tie_w, p.grid);
        Coord x0 = snap_up(hvp->bbox.x1 + r["activ_space"], p.grid / 4);
        Coord y0 = hvp->spec.upper ? hvp->bbox.y1 - tie_h : hvp->bbox.y0;
        out.vddh_tie = {x0, y0, x0 + tie_w, y0 + tie_h};
        out.hv_activ = bounding(out.hv_activ, out.vddh_tie);
        out.island = bounding(hvp->bbox, out.vddh_tie).grown(r["nwell_encl_pact_hv"]);
        hvp_right = out.vddh_tie.x1;
    }

    // HV NMOS of the upper row right of the island, NW.d1 clear of it
    for (auto& region : out.regions) {
        if (region.spec.side != Side::Right) continue;
        shift(region, std::max({out.island.x1 + r["nwell_space_nact_hv"], tgo_clear, region.spec.start}));
        hvn_right = std::max(hvn_right, right_edge(region));
        outline(region);
    }
    Coord hv_right = std::max(hvn_right, hvp_right);

    // cell width: the right-edge NWell stub with its tie, and the wells' spacing to it
    Coord stub = tie_length + r["nwell_encl_ntie_lv"];
    std::vector<WidthNeed> needs = {{"diffusion", lv_right + r["edge_keep_activ"]},
                                    {"edge wells", stub + r["nwell_encl_ntie_lv"]}};
    if (any_lv) needs.push_back({"core-supply NWell", out.lv_nwell_right + r["nwell_width"]});
    if (any_hv)
        needs.push_back({"ThickGateOx", hv_right + r["tgo_encl_gate"] + r["tgo_space_activ"] + tie_length});
    if (hvn_right) needs.push_back({"HV NMOS to NWell", hvn_right + r["nwell_space_nact_hv"] + stub});
    if (hvp) needs.push_back({"VDDH island to NWell", out.island.x1 + r["nwell_space_diff_net"] + stub});
    out.width = cell_width(needs, r["site_width"], &out.width_set_by);
    if (recipe.sites > 0) {
        Coord asked = recipe.sites * r["site_width"];
        if (asked < out.width)
            throw Error("recipe asks for " + std::to_string(recipe.sites) + " sites; the cell needs " +
                        std::to_string(out.width / r["site_width"]));
        out.width = asked;
    }
    check_wells(out, r);

    // the VDDH bar sits on the Metal2 track nearest the island's middle
    if (hvp) {
        Coord middle = (out.island.x0 + out.island.x1) / 2;
        Coord site = r["site_width"];
        out.vddh_bar_x = (middle + site / 2) / site * site;
    }
    return out;
}

}  // namespace cellgen

namespace cellgen {

void draw_devices(Placement& out, const Rules& r) {
    const Coord half = r["row_height"];
    const Coord cont = r["cont_size"];
    const Coord pitch = cont + r["cont_space"];
    const Coord encl = r["cont_activ_encl"];
    const Coord endcap = r["cont_m1_endcap"];
    const Coord strap = r["m1_width"];
    const Coord grid = r["grid"];
    const Coord band_low = r["rail_half_width"] + r["m1_space"] + endcap;

    // a diffusion node that two fingers share and nothing else touches, and that is no port, needs
    // no contact, unless the recipe asks for it (contact-inner); the router grows such a lone strap
    // to M1.d
    std::map<std::string, int> uses;
    for (const auto& region : out.regions) {
        for (const auto& pf : region.fingers) ++uses[pf.finger.gate];
        for (const auto& c : region.columns) ++uses[c.net];
    }
    auto inner = [&](const std::string& net) {
        return !out.contact_inner && uses[net] == 1 && std::find(out.ports.begin(), out.ports.end(), net) == out.ports.end();
    };

    for (const auto& region : out.regions) {
        bool upper = region.spec.upper;
        Coord lo = upper ? half + band_low : band_low;
        Coord hi = upper ? 2 * half - band_low : half - band_low;
        for (const auto& a : region.activ) out.shapes.push_back({Layer::Activ, a, ""});
        for (const auto& pf : region.fingers) {
            Rect gate = gate_rect(pf, r);
            out.shapes.push_back({Layer::GatPoly, gate, pf.finger.gate});
            Rect stub = pf.gate_up ? Rect{pf.gate_x0, pf.y1, pf.gate_x1, gate.y1}
                                             : Rect{pf.gate_x0, gate.y0, pf.gate_x1, pf.y0};
            out.terminals.push_back({pf.finger.gate, Layer::GatPoly, stub, false});
        }
        for (const auto& c : region.columns) {
            if (inner(c.net)) continue;
            Coord y0 = std::max(c.y0 + encl, lo), y1 = std::min(c.y1 - encl, hi);
            if (y1 - y0 < cont)
                throw Error("region " + region.spec.name + ": no room for a contact on net " + c.net);
            int count = static_cast<int>((y1 - y0 - cont) / pitch) + 1;
            Coord group = (count - 1) * pitch + cont;
            Coord start = snap_down(y0 + (y1 - y0 - group) / 2, grid);
            for (int k = 0; k < count; ++k) {
                Coord cy = start + k * pitch;
                out.shapes.push_back({Layer::Cont, {c.cx - cont / 2, cy, c.cx + cont / 2, cy + cont}, c.net});
            }
            Rect m1{c.cx - strap / 2, start - endcap, c.cx + strap / 2, start + group + endcap};
            out.shapes.push_back({Layer::Metal1, m1, c.net});
            out.terminals.push_back({c.net, Layer::Metal1, m1, false});
        }
    }
}

}  // namespace cellgen
