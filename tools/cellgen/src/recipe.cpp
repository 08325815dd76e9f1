#include "recipe.hpp"

#include <fstream>
#include <set>
#include <sstream>

namespace cellgen {

namespace {

bool parse_int(const std::string& text, int& out) {
    if (text.empty() || text.size() > 6) return false;
    for (char c : text)
        if (c < '0' || c > '9') return false;
    out = std::stoi(text);
    return true;
}

}  // namespace

Recipe parse_recipe(const std::string& text, const std::string& origin) {
    Recipe recipe;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    std::set<std::string> placed;
    // a region given on an earlier line, for the keywords that name one
    auto named_region = [&](const std::string& name, const std::string& keyword, const std::string& where) -> RegionSpec& {
        for (auto& region : recipe.regions)
            if (region.name == name) return region;
        throw Error(where + keyword + " names region " + name + ", which is not given above");
    };
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) words.push_back(word);
        if (words.empty()) continue;
        auto where = origin + ":" + std::to_string(number) + ": ";
        const auto& key = words[0];
        if (key == "cell") {
            if (words.size() != 2) throw Error(where + "cell NAME");
            recipe.cell = words[1];
        } else if (key == "sites") {
            if (words.size() != 2 || !parse_int(words[1], recipe.sites)) throw Error(where + "sites COUNT");
        } else if (key == "passes") {
            if (words.size() != 2 || !parse_int(words[1], recipe.passes) || recipe.passes < 1 || recipe.passes > 64)
                throw Error(where + "passes COUNT (1 to 64)");
        } else if (key == "region") {
            // region NAME KIND HALF GATES DEVICE...
            if (words.size() < 6)
                throw Error(where + "region NAME lvn|lvp|hvn|hvp lower|upper|upper-left|upper-right up|down DEVICE...");
            RegionSpec region;
            region.name = words[1];
            const auto& kind = words[2];
            if (kind == "lvn") region.kind = RegionKind::LvN;
            else if (kind == "lvp") region.kind = RegionKind::LvP;
            else if (kind == "hvn") region.kind = RegionKind::HvN;
            else if (kind == "hvp") region.kind = RegionKind::HvP;
            else throw Error(where + "unknown region kind '" + kind + "'");
            // an HV NMOS region in the upper row names its side of the VDDH island; no other region may
            const auto& half = words[3];
            bool hvn = region.kind == RegionKind::HvN;
            if (half == "upper-left" || half == "upper-right") {
                if (!hvn) throw Error(where + "only an hvn region takes a side of the VDDH island");
                region.upper = true;
                region.side = half == "upper-left" ? Side::Left : Side::Right;
            } else if (half == "upper") {
                if (hvn) throw Error(where + "an hvn region in the upper row is upper-left or upper-right of the VDDH island");
                region.upper = true;
            } else if (half != "lower") {
                throw Error(where + "half must be lower, upper, upper-left or upper-right");
            }
            if (words[4] == "up") region.gates_up = true;
            else if (words[4] != "down") throw Error(where + "gates must be up or down");
            for (size_t i = 5; i < words.size(); ++i) {
                if (!placed.insert(words[i]).second) throw Error(where + "device " + words[i] + " placed twice");
                region.devices.push_back(words[i]);
            }
            for (const auto& other : recipe.regions)
                if (other.name == region.name) throw Error(where + "region " + region.name + " given twice");
            recipe.regions.push_back(region);
        } else if (key == "start") {
            // start REGION NM: an HV region begins no further left than this
            int at;
            if (words.size() != 3 || !parse_int(words[2], at)) throw Error(where + "start REGION NM");
            auto& region = named_region(words[1], "start", where);
            if (region.kind != RegionKind::HvN && region.kind != RegionKind::HvP)
                throw Error(where + "only an HV region can be started further right");
            region.start = at;
        } else if (key == "contact-inner") {
            // every shared diffusion node gets contacts, also one that nothing else touches
            if (words.size() != 1) throw Error(where + "contact-inner takes no value");
            recipe.contact_inner = true;
        } else if (key == "jog") {
            // jog REGION: fingers of unequal width share their diffusion in this region
            if (words.size() != 2) throw Error(where + "jog REGION");
            named_region(words[1], "jog", where).jog = true;
        } else if (key == "fingers") {
            int count;
            if (words.size() != 3 || !parse_int(words[2], count) || count < 1 || count > 32)
                throw Error(where + "fingers DEVICE COUNT (1 to 32)");
            recipe.fingers[words[1]] = count;
        } else if (key == "route") {
            recipe.route_order.assign(words.begin() + 1, words.end());
        } else if (key == "pin") {
            if (words.size() != 3 || (words[2] != "INPUT" && words[2] != "OUTPUT"))
                throw Error(where + "pin NAME INPUT|OUTPUT");
            recipe.pins.push_back({words[1], words[2]});
        } else {
            throw Error(where + "unknown keyword '" + key + "'");
        }
    }
    if (recipe.cell.empty()) throw Error(origin + ": no cell line");
    if (recipe.regions.empty()) throw Error(origin + ": no regions");
    return recipe;
}

Recipe load_recipe(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse_recipe(buffer.str(), path);
}

}  // namespace cellgen
