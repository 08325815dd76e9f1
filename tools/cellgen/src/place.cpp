#include "place.hpp"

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
    Coord grid, half_cont, encl, gate_gap, act_space;
    explicit Pitches(const Rules& r)
        : grid(r["route_grid"]),
          half_cont(r["cont_size"] / 2),
          encl(r["cont_activ_encl"]),
          gate_gap(r["cont_space_gate"]),
          act_space(r["activ_space"]) {}
};

// lay fingers along x from start; returns the right edge of the last diffusion
Coord lay_out(const std::vector<Finger>& fingers, Coord start, const Pitches& p, std::vector<PlacedFinger>* placed,
              std::vector<DiffColumn>* columns) {
    Coord cursor = start;
    Coord column = 0;
    for (size_t i = 0; i < fingers.size(); ++i) {
        const auto& f = fingers[i];
        // fingers of unequal width keep their own diffusion: a wider one would crowd the other's gate end
        bool shared = i > 0 && fingers[i - 1].right == f.left && fingers[i - 1].w == f.w;
        if (!shared) {
            if (i > 0) cursor += p.act_space;
            column = snap_up(cursor + p.encl + p.half_cont, p.grid);
            if (columns) columns->push_back({f.left, column, 0, 0});
        }
        PlacedFinger pf;
        pf.finger = f;
        pf.left_cx = column;
        pf.gate_x0 = column + p.half_cont + p.gate_gap;
        pf.gate_x1 = pf.gate_x0 + f.l;
        column = snap_up(pf.gate_x1 + p.gate_gap + p.half_cont, p.grid);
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

Coord sequence_width(const std::vector<Finger>& fingers, const Rules& rules) {
    Pitches p(rules);
    return lay_out(fingers, 0, p, nullptr, nullptr);
}

std::vector<Finger> order_fingers(const std::vector<std::vector<Finger>>& devices, const Rules& rules) {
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
    for (const auto& c : candidates) widths.push_back(sequence_width(c, rules));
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

Placement place(const Subckt& subckt, const Recipe& recipe, const Rules& r) {
    Placement out;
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
        auto sequence = order_fingers(devices, r);
        lay_out(sequence, 0, p, &region.fingers, &region.columns);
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
    Coord lv_right = 0, lvp_right = 0;
    bool any_lv = false;
    for (auto& region : out.regions)
        if (is_lv(region.spec.kind)) {
            shift(region, r["edge_keep_activ"]);
            any_lv = true;
            Coord right = region.columns.back().cx + p.half_cont + p.encl;
            lv_right = std::max(lv_right, right);
            if (region.spec.kind == RegionKind::LvP) lvp_right = std::max(lvp_right, right);
        }
    Coord tie_length = r["site_width"];
    out.lv_nwell_right = std::max(lvp_right + r["nwell_encl_pact_lv"], tie_length + r["nwell_encl_ntie_lv"]);
    Coord tgo_clear = any_lv ? lv_right + r["tgo_space_activ"] + r["tgo_encl_gate"] : 0;
    Coord hv_right = 0, hvn_right = 0, hvp_right = 0;
    bool any_hvp = false, any_hv = false;
    for (auto& region : out.regions) {
        if (region.spec.kind == RegionKind::HvN) {
            shift(region, std::max({out.lv_nwell_right + r["nwell_space_nact_hv"], tgo_clear, region.spec.start}));
            hvn_right = std::max(hvn_right, region.columns.back().cx + p.half_cont + p.encl);
        } else if (region.spec.kind == RegionKind::HvP) {
            shift(region, std::max({out.lv_nwell_right + r["nwell_space_diff_net"] + r["nwell_encl_pact_hv"], tgo_clear,
                                    region.spec.start}));
            hvp_right = std::max(hvp_right, region.columns.back().cx + p.half_cont + p.encl);
            any_hvp = true;
        } else {
            continue;
        }
        any_hv = true;
    }

    // diffusion rectangles, bounding boxes and contact spans
    for (auto& region : out.regions) {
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
    }

    // VDDH tie beside the HV PMOS diffusion, inside the island
    if (any_hvp) {
        const PlacedRegion* hvp = nullptr;
        for (const auto& region : out.regions)
            if (region.spec.kind == RegionKind::HvP) hvp = &region;
        Coord cx = snap_up(hvp->bbox.x1 + r["activ_space"] + tie_length / 2, p.grid);
        Coord tie_h = 2 * r["tie_half_height"];
        Coord y0 = hvp->spec.upper ? hvp->bbox.y1 - tie_h : hvp->bbox.y0;
        out.vddh_tie = {cx - tie_length / 2, y0, cx + tie_length / 2, y0 + tie_h};
        out.hv_activ = bounding(out.hv_activ, out.vddh_tie);
        Coord well = r["nwell_encl_pact_hv"];
        out.island = bounding(hvp->bbox, out.vddh_tie).grown(well);
        hvp_right = out.vddh_tie.x1;
        for (const auto& region : out.regions)
            if (region.spec.kind == RegionKind::HvN) {
                Rect keep = region.bbox.grown(r["nwell_space_nact_hv"]);
                if (keep.overlaps(out.island))
                    throw Error("the VDDH island comes within " + r.entry("nwell_space_nact_hv").rule +
                                " of the HV NMOS diffusion; use narrower fingers");
            }
    }
    hv_right = std::max(hvn_right, hvp_right);

    // cell width: the right-edge NWell stub with its tie, and the wells' spacing to it
    Coord stub = tie_length + r["nwell_encl_ntie_lv"];
    std::vector<WidthNeed> needs = {{"diffusion", lv_right + r["edge_keep_activ"]},
                                    {"edge wells", stub + r["nwell_encl_ntie_lv"]}};
    if (any_lv) needs.push_back({"core-supply NWell", out.lv_nwell_right + r["nwell_width"]});
    if (any_hv)
        needs.push_back({"ThickGateOx", hv_right + r["tgo_encl_gate"] + r["tgo_space_activ"] + tie_length});
    if (hvn_right) needs.push_back({"HV NMOS to NWell", hvn_right + r["nwell_space_nact_hv"] + stub});
    if (any_hvp) needs.push_back({"VDDH island to NWell", out.island.x1 + r["nwell_space_diff_net"] + stub});
    out.width = cell_width(needs, r["site_width"], &out.width_set_by);
    if (recipe.sites > 0) {
        Coord asked = recipe.sites * r["site_width"];
        if (asked < out.width)
            throw Error("recipe asks for " + std::to_string(recipe.sites) + " sites; the cell needs " +
                        std::to_string(out.width / r["site_width"]));
        out.width = asked;
    }

    // the VDDH bar sits on the Metal2 track nearest the island's middle
    if (any_hvp) {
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
    const Coord access = r["gate_access"];
    const Coord gate_end = r["poly_endcap"];

    for (const auto& region : out.regions) {
        bool upper = region.spec.upper;
        Coord lo = upper ? half + band_low : band_low;
        Coord hi = upper ? 2 * half - band_low : half - band_low;
        for (const auto& a : region.activ) out.shapes.push_back({Layer::Activ, a, ""});
        for (const auto& pf : region.fingers) {
            Rect gate{pf.gate_x0, pf.y0 - (region.spec.gates_up ? gate_end : access), pf.gate_x1,
                      pf.y1 + (region.spec.gates_up ? access : gate_end)};
            out.shapes.push_back({Layer::GatPoly, gate, pf.finger.gate});
            Rect stub = region.spec.gates_up ? Rect{pf.gate_x0, pf.y1, pf.gate_x1, gate.y1}
                                             : Rect{pf.gate_x0, gate.y0, pf.gate_x1, pf.y0};
            out.terminals.push_back({pf.finger.gate, Layer::GatPoly, stub, false});
        }
        for (const auto& c : region.columns) {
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
