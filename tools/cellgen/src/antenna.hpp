#pragma once
#include <string>

#include "geom.hpp"

namespace cellgen {

// areas in nm2 that a pin net presents to the router's antenna check
struct Antenna {
    Coord gate = 0;       // GatPoly over Activ
    Coord diffusion = 0;  // Activ between gates that holds a contact of the net
};

Antenna pin_antenna(const Layout& layout, const std::string& net);

// platform Metal2 tracks over the cell that a cell Metal2 shape makes unusable somewhere
struct TrackUse {
    int shapes = 0;
    int tracks = 0;        // tracks over the cell at the phase with the most
    int blocked_most = 0;  // over all placement phases
    int blocked_least = 0;
};

// tracks lie every pitch from the die origin and cells on every site, so a cell sees
// pitch / gcd(pitch, site) phases; a track is blocked when a wire of width on it would come
// within spacing of a shape of the cell
TrackUse metal2_tracks(const Layout& layout, Coord pitch, Coord site, Coord width, Coord spacing);

}  // namespace cellgen
