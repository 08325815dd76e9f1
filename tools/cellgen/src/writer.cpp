#include "writer.hpp"

#include "antenna.hpp"

#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

namespace cellgen {

std::string format_um(Coord nm) {
    std::ostringstream out;
    if (nm < 0) {
        out << '-';
        nm = -nm;
    }
    out << nm / 1000;
    Coord frac = nm % 1000;
    if (frac) {
        std::string digits = std::to_string(1000 + frac).substr(1);
        while (!digits.empty() && digits.back() == '0') digits.pop_back();
        out << '.' << digits;
    }
    return out.str();
}

namespace {

bool is_pin(const Layout& layout, const std::string& net) {
    for (const auto& p : layout.pins)
        if (p.name == net) return true;
    return false;
}

std::string area_um2(Coord nm2) {
    std::ostringstream out;
    out << std::fixed << std::setprecision(4) << static_cast<double>(nm2) / 1e6;
    return out.str();
}

std::string rect_line(const Rect& r) {
    return "RECT " + format_um(r.x0) + " " + format_um(r.y0) + " " + format_um(r.x1) + " " + format_um(r.y1) + " ;";
}

}  // namespace

std::string shape_list(const Layout& layout, const std::string& made_by) {
    std::ostringstream out;
    out << "# " << made_by << "\n";
    out << "cell " << layout.cell << " " << layout.width << " " << layout.height << "\n";
    for (const auto& s : layout.shapes)
        out << "shape " << layer_name(s.layer) << " " << s.rect.x0 << " " << s.rect.y0 << " " << s.rect.x1 << " "
            << s.rect.y1 << " " << (s.net.empty() ? "-" : s.net) << "\n";
    for (const auto& s : layout.shapes)
        if ((s.layer == Layer::Metal1 || s.layer == Layer::Metal2) && is_pin(layout, s.net))
            out << "pin " << layer_name(s.layer) << " " << s.rect.x0 << " " << s.rect.y0 << " " << s.rect.x1 << " "
                << s.rect.y1 << " " << s.net << "\n";
    for (const auto& l : layout.labels)
        out << "label " << layer_name(l.layer) << " " << l.x << " " << l.y << " " << l.text << "\n";
    return out.str();
}

std::string cell_lef(const Layout& layout, const std::string& made_by) {
    std::ostringstream out;
    out << "# " << made_by << "\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << layout.cell << "\n";
    out << "  CLASS CORE ;\n  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << layout.cell << " 0 0 ;\n";
    out << "  SIZE " << format_um(layout.width) << " BY " << format_um(layout.height) << " ;\n";
    out << "  SYMMETRY Y ;\n  SITE AmvelCoreDbl ;\n";
    for (const auto& pin : layout.pins) {
        out << "  PIN " << pin.name << "\n";
        out << "    DIRECTION " << pin.direction << " ;\n";
        out << "    USE " << pin.use << " ;\n";
        if (pin.use != "SIGNAL" && pin.name != "VDDH") out << "    SHAPE ABUTMENT ;\n";
        if (pin.use == "SIGNAL") {
            Antenna antenna = pin_antenna(layout, pin.name);
            if (antenna.gate > 0) out << "    ANTENNAGATEAREA " << area_um2(antenna.gate) << " ;\n";
            if (antenna.diffusion > 0) out << "    ANTENNADIFFAREA " << area_um2(antenna.diffusion) << " ;\n";
        }
        out << "    PORT\n";
        for (Layer layer : {Layer::Metal1, Layer::Via1, Layer::Metal2}) {
            bool any = false;
            for (const auto& s : layout.shapes)
                if (s.layer == layer && s.net == pin.name) {
                    if (!any) out << "      LAYER " << layer_name(layer) << " ;\n";
                    any = true;
                    out << "        " << rect_line(s.rect) << "\n";
                }
        }
        out << "    END\n";
        out << "  END " << pin.name << "\n";
    }
    // the Via1 cuts go in too, or the router drops its own Via1 within V1.b of them
    out << "  OBS\n";
    for (Layer layer : {Layer::Metal1, Layer::Via1, Layer::Metal2}) {
        bool any = false;
        for (const auto& s : layout.shapes)
            if (s.layer == layer && !is_pin(layout, s.net)) {
                if (!any) out << "    LAYER " << layer_name(layer) << " ;\n";
                any = true;
                out << "      " << rect_line(s.rect) << "\n";
            }
    }
    out << "  END\n";
    out << "END " << layout.cell << "\n\nEND LIBRARY\n";
    return out.str();
}

std::string site_lef(const Rules& rules, const std::string& made_by) {
    std::ostringstream out;
    out << "# " << made_by << "\n";
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "SITE AmvelCoreDbl\n  CLASS CORE ;\n  SYMMETRY Y ;\n";
    out << "  SIZE " << format_um(rules["site_width"]) << " BY " << format_um(2 * rules["row_height"]) << " ;\n";
    out << "END AmvelCoreDbl\n\nEND LIBRARY\n";
    return out.str();
}

void write_file(const std::string& path, const std::string& text) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw Error(path + ": cannot write");
    out << text;
    if (!out) throw Error(path + ": write failed");
}

}  // namespace cellgen
