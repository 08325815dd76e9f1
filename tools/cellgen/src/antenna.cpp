#include "antenna.hpp"

#include <algorithm>
#include <numeric>

namespace cellgen {

Antenna pin_antenna(const Layout& layout, const std::string& net) {
    std::vector<Rect> actives, gates, contacts;
    for (const auto& s : layout.shapes) {
        if (s.layer == Layer::Activ) actives.push_back(s.rect);
        if (s.layer == Layer::GatPoly) gates.push_back(s.rect);
        if (s.layer == Layer::Cont && s.net == net) contacts.push_back(s.rect);
    }

    Antenna result;
    std::vector<Rect> gate_parts, diffusion_parts;
    for (const auto& s : layout.shapes) {
        if (s.layer != Layer::GatPoly || s.net != net) continue;
        for (const auto& active : actives)
            if (s.rect.overlaps(active))
                gate_parts.push_back({std::max(s.rect.x0, active.x0), std::max(s.rect.y0, active.y0),
                                      std::min(s.rect.x1, active.x1), std::min(s.rect.y1, active.y1)});
    }

    // each active area splits into source and drain pieces between the gates that cross it
    for (const auto& active : actives) {
        std::vector<Rect> crossing;
        for (const auto& gate : gates) {
            if (!gate.overlaps(active)) continue;
            if (gate.y0 > active.y0 || gate.y1 < active.y1)
                throw Error("antenna: a GatPoly shape overlaps an Activ shape without crossing it");
            crossing.push_back(gate);
        }
        std::sort(crossing.begin(), crossing.end(), [](const Rect& a, const Rect& b) { return a.x0 < b.x0; });
        Coord left = active.x0;
        for (size_t k = 0; k <= crossing.size(); ++k) {
            Coord right = k < crossing.size() ? std::max(crossing[k].x0, left) : active.x1;
            Rect piece{left, active.y0, right, active.y1};
            if (!piece.empty())
                for (const auto& contact : contacts)
                    if (contact.overlaps(piece)) {
                        diffusion_parts.push_back(piece);
                        break;
                    }
            if (k < crossing.size()) left = std::max(left, crossing[k].x1);
        }
    }

    // overlapping active shapes give the same piece more than once
    result.gate = union_area(gate_parts);
    result.diffusion = union_area(diffusion_parts);
    for (const auto& gate : gates)
        for (const auto& piece : diffusion_parts)
            if (gate.overlaps(piece)) throw Error("antenna: a source or drain piece of " + net + " lies under a gate");
    return result;
}

TrackUse metal2_tracks(const Layout& layout, Coord pitch, Coord site, Coord width, Coord spacing) {
    if (pitch <= 0 || site <= 0) throw Error("metal2 tracks: pitch and site must be positive");
    TrackUse use;
    std::vector<Rect> metal2;
    for (const auto& s : layout.shapes)
        if (s.layer == Layer::Metal2) metal2.push_back(s.rect);
    use.shapes = static_cast<int>(metal2.size());

    Coord step = std::gcd(pitch, site);
    use.blocked_least = -1;
    for (Coord phase = 0; phase < pitch; phase += step) {
        int tracks = 0, blocked = 0;
        for (Coord x = phase; x <= layout.width; x += pitch) {
            ++tracks;
            Coord reach = width / 2 + spacing;
            for (const auto& r : metal2)
                if (r.x1 > x - reach && r.x0 < x + reach) {
                    ++blocked;
                    break;
                }
        }
        use.tracks = std::max(use.tracks, tracks);
        use.blocked_most = std::max(use.blocked_most, blocked);
        use.blocked_least = use.blocked_least < 0 ? blocked : std::min(use.blocked_least, blocked);
    }
    return use;
}

}  // namespace cellgen
