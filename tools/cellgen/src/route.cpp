#include "route.hpp"

#include "notch.hpp"

#include <algorithm>
#include <climits>
#include <map>
#include <queue>
#include <set>

namespace cellgen {

namespace {

enum { kPoly = 0, kM1 = 1, kM2 = 2, kLayers = 3 };

Coord floor_div(Coord a, Coord b) { return a >= 0 ? a / b : -((-a + b - 1) / b); }
Coord ceil_div(Coord a, Coord b) { return -floor_div(-a, b); }

struct LayerParam {
    Layer layer;
    Coord width, space, space_wide, keep_x, keep_y;
    int cost_h, cost_v;
};

// one occupancy map: -1 free, a net id where only that net may go, -2 nobody
struct OwnerMap {
    std::vector<int> cells;
    void reset(size_t size) { cells.assign(size, -1); }
};

class Router {
public:
    Router(const Placement& pl, const Rules& r, const std::set<std::string>& pins) : pl_(pl), r_(r), pins_(pins) {
        g_ = r["route_grid"];
        nx_ = static_cast<int>(pl.width / g_) + 1;
        ny_ = static_cast<int>(pl.height / g_) + 1;
        params_[kPoly] = {Layer::GatPoly, r["poly_wire"], r["poly_space"], r["poly_space"], r["edge_keep_poly"], 0, 4, 4};
        params_[kM1] = {Layer::Metal1, r["m1_width"], r["m1_space"], r["m1_space_wide"], r["edge_keep_m1"], 0, 1, 1};
        params_[kM2] = {Layer::Metal2, r["m2_width"], r["m2_space"], r["m2_space_wide"], r["edge_keep_m2"], r["edge_keep_m2"], 4, 2};
        cont_ = r["cont_size"];
        via1_ = r["via1_size"];
        pad_poly_ = cont_ + 2 * r["cont_poly_encl"];
        pad_m1_cont_ = cont_ + 2 * r["cont_m1_endcap"];
        pad_m1_via_ = via1_ + 2 * r["via1_m1_endcap"];
        pad_m2_via_ = via1_ + 2 * r["via1_m2_endcap"];
        for (const auto& t : pl.terminals) net_id(t.net);
        for (const auto& s : pl.shapes)
            if (!s.net.empty()) net_id(s.net);
    }

    std::vector<Shape> run(std::vector<std::string> order, int max_passes, RouteStats* stats) {
        // every net with terminals, in the asked order and then by name
        std::set<std::string> with_terminals;
        for (const auto& t : pl_.terminals) with_terminals.insert(t.net);
        std::vector<std::string> nets;
        for (const auto& n : order) {
            if (!with_terminals.count(n)) throw Error("route order names " + n + ", which has no terminals");
            if (std::find(nets.begin(), nets.end(), n) == nets.end()) nets.push_back(n);
        }
        for (const auto& n : with_terminals)
            if (std::find(nets.begin(), nets.end(), n) == nets.end()) nets.push_back(n);

        std::string failed;
        for (int pass = 0; pass < max_passes; ++pass) {
            if (stats) stats->passes = pass + 1;
            reset();
            wires_.clear();
            failed.clear();
            trees_.clear();
            for (const auto& n : nets)
                if (!route_net(n, stats)) {
                    failed = n;
                    break;
                }

            // same-net notches are filled here, so that a fill that crowds another net is rerouted too
            if (failed.empty()) failed = fill(false);

            // Pin landings go in once every net is routed and filled, so that they crowd nobody.
            // A pin that finds none, or whose landing leaves a notch that cannot be filled, gets
            // its landing with its own route from the next pass on, in the same order, so that
            // the nets routed first keep their short paths.
            bool landing_failed = false;
            for (const auto& n : nets) {
                if (!failed.empty()) break;
                int net = ids_.at(n);
                if (!trees_.count(net)) continue;
                if (!land(net, trees_[net]) || !grow_small_metal1(net)) {
                    failed = n;
                    landing_failed = true;
                    blocked_ = "no Via1 landing that every Metal2 track phase can reach";
                }
            }
            if (failed.empty()) {
                failed = fill(true);
                if (failed.empty()) return wires_;
                landing_failed = pins_.count(failed) && !land_early_.count(failed);
            }
            if (landing_failed) {
                land_early_.insert(failed);
                continue;
            }

            // rip up everything and give the failed net the first choice next time
            auto at = std::find(nets.begin(), nets.end(), failed);
            if (at == nets.end()) throw Error("router: " + blocked_);
            nets.erase(at);
            nets.insert(nets.begin(), failed);
        }
        throw Error("router: net " + failed + " cannot be finished after " + std::to_string(max_passes) +
                    " passes (" + blocked_ + ")");
    }

private:
    // fills the notches of every net; returns the net whose fill would crowd another, or ""
    std::string fill(bool after_landing) {
        std::vector<Shape> all = pl_.shapes;
        all.insert(all.end(), wires_.begin(), wires_.end());
        try {
            for (const auto& s : fill_notches(all, r_)) {
                wires_.push_back(s);
                paint_shape(s, ids_.at(s.net));
            }
        } catch (const NotchConflict& conflict) {
            blocked_ = conflict.what() + std::string(after_landing ? " after the pin landings" : "");
            return conflict.net;
        }
        return "";
    }

    const Placement& pl_;
    const Rules& r_;
    std::set<std::string> pins_;
    Coord g_;
    int nx_, ny_;
    LayerParam params_[kLayers];
    Coord cont_, via1_, pad_poly_, pad_m1_cont_, pad_m1_via_, pad_m2_via_;
    std::map<std::string, int> ids_;
    std::vector<std::string> names_;
    OwnerMap wire_[kLayers], poly_cont_, m1_cont_, m1_via_, m2_via_;
    std::vector<Shape> wires_;
    std::string blocked_;
    std::map<int, std::vector<size_t>> trees_;
    std::set<std::string> land_early_;

    int net_id(const std::string& net) {
        auto it = ids_.find(net);
        if (it != ids_.end()) return it->second;
        int id = static_cast<int>(names_.size());
        ids_[net] = id;
        names_.push_back(net);
        return id;
    }

    size_t node(int layer, int i, int j) const { return (static_cast<size_t>(layer) * ny_ + j) * nx_ + i; }
    size_t plane() const { return static_cast<size_t>(nx_) * ny_; }

    void paint(OwnerMap& map, int layer_plane, const Rect& rect, Coord grow, int owner) {
        int i0 = static_cast<int>(std::max<Coord>(0, floor_div(rect.x0 - grow, g_) + 1));
        int i1 = static_cast<int>(std::min<Coord>(nx_ - 1, ceil_div(rect.x1 + grow, g_) - 1));
        int j0 = static_cast<int>(std::max<Coord>(0, floor_div(rect.y0 - grow, g_) + 1));
        int j1 = static_cast<int>(std::min<Coord>(ny_ - 1, ceil_div(rect.y1 + grow, g_) - 1));
        (void)layer_plane;
        for (int j = j0; j <= j1; ++j)
            for (int i = i0; i <= i1; ++i) {
                int& cell = map.cells[static_cast<size_t>(j) * nx_ + i];
                if (owner == -2 || (cell != -1 && cell != owner))
                    cell = -2;
                else
                    cell = owner;
            }
    }

    Coord space_of(int layer, const Rect& rect) const {
        const auto& p = params_[layer];
        Coord narrow = std::min(rect.width(), rect.height()), length = std::max(rect.width(), rect.height());
        // the wide-line spacing applies only along a parallel run over 1 um, taken here for any long side
        return narrow > r_["wide_line"] && length > r_["wide_run"] ? p.space_wide : p.space;
    }

    void paint_shape(const Shape& s, int owner) {
        switch (s.layer) {
            case Layer::GatPoly: {
                Coord sp = params_[kPoly].space;
                paint(wire_[kPoly], kPoly, s.rect, sp + params_[kPoly].width / 2, owner);
                paint(poly_cont_, kPoly, s.rect, sp + pad_poly_ / 2, owner);
                break;
            }
            case Layer::Activ: {
                Coord gap = r_["poly_space_activ"];
                paint(wire_[kPoly], kPoly, s.rect, gap + params_[kPoly].width / 2, -2);
                Coord pad = std::max(gap + pad_poly_ / 2, r_["cont_poly_space_activ"] + cont_ / 2);
                paint(poly_cont_, kPoly, s.rect, pad, -2);
                break;
            }
            case Layer::Metal1: {
                Coord sp = space_of(kM1, s.rect);
                paint(wire_[kM1], kM1, s.rect, sp + params_[kM1].width / 2, owner);
                paint(m1_cont_, kM1, s.rect, sp + pad_m1_cont_ / 2, owner);
                paint(m1_via_, kM1, s.rect, sp + pad_m1_via_ / 2, owner);
                break;
            }
            case Layer::Metal2: {
                Coord sp = space_of(kM2, s.rect);
                paint(wire_[kM2], kM2, s.rect, sp + params_[kM2].width / 2, owner);
                paint(m2_via_, kM2, s.rect, sp + pad_m2_via_ / 2, owner);
                break;
            }
            case Layer::Cont:
                // cut spacing holds between cuts of one net too
                paint(poly_cont_, kPoly, s.rect, r_["cont_space"] + cont_ / 2, -2);
                break;
            case Layer::Via1:
                paint(m1_via_, kM1, s.rect, r_["via1_space"] + via1_ / 2, -2);
                break;
            default:
                break;
        }
    }

    void reset() {
        for (auto& m : wire_) m.reset(plane());
        poly_cont_.reset(plane());
        m1_cont_.reset(plane());
        m1_via_.reset(plane());
        m2_via_.reset(plane());
        for (const auto& s : pl_.shapes) paint_shape(s, s.net.empty() ? -2 : ids_.at(s.net));
    }

    bool inside(int layer, int i, int j, Coord half) const {
        const auto& p = params_[layer];
        Coord x = i * g_, y = j * g_;
        if (x - half < p.keep_x || x + half > pl_.width - p.keep_x) return false;
        if (p.keep_y && (y - half < p.keep_y || y + half > pl_.height - p.keep_y)) return false;
        return true;
    }

    static bool free_for(const OwnerMap& m, size_t cell, int net) {
        int v = m.cells[cell];
        return v == -1 || v == net;
    }

    bool wire_ok(int layer, int i, int j, int net) const {
        size_t cell = static_cast<size_t>(j) * nx_ + i;
        return inside(layer, i, j, params_[layer].width / 2) && free_for(wire_[layer], cell, net);
    }

    // a via from layer to layer + 1 at a node
    bool via_ok(int layer, int i, int j, int net) const {
        size_t cell = static_cast<size_t>(j) * nx_ + i;
        if (layer == kPoly)
            return inside(kPoly, i, j, pad_poly_ / 2) && inside(kM1, i, j, pad_m1_cont_ / 2) &&
                   free_for(poly_cont_, cell, net) && free_for(m1_cont_, cell, net) && wire_ok(kPoly, i, j, net) &&
                   wire_ok(kM1, i, j, net);
        return inside(kM1, i, j, pad_m1_via_ / 2) && inside(kM2, i, j, pad_m2_via_ / 2) &&
               free_for(m1_via_, cell, net) && free_for(m2_via_, cell, net) && wire_ok(kM1, i, j, net) &&
               wire_ok(kM2, i, j, net);
    }

    int layer_index(Layer layer) const {
        if (layer == Layer::GatPoly) return kPoly;
        if (layer == Layer::Metal1) return kM1;
        if (layer == Layer::Metal2) return kM2;
        throw Error(std::string("no routing on ") + layer_name(layer));
    }

    // nodes where a wire fully covers a narrow terminal, or lies fully inside a wide one
    std::vector<size_t> terminal_nodes(const Terminal& t, int net) const {
        int layer = layer_index(t.layer);
        Coord half = params_[layer].width / 2;
        auto span = [&](Coord lo, Coord hi, Coord& from, Coord& to) {
            if (hi - lo >= 2 * half) {
                from = lo + half;
                to = hi - half;
            } else {
                from = hi - half;
                to = lo + half;
            }
        };
        Coord x0, x1, y0, y1;
        span(t.rect.x0, t.rect.x1, x0, x1);
        span(t.rect.y0, t.rect.y1, y0, y1);
        std::vector<size_t> nodes;
        int i0 = static_cast<int>(std::max<Coord>(0, ceil_div(x0, g_)));
        int i1 = static_cast<int>(std::min<Coord>(nx_ - 1, floor_div(x1, g_)));
        int j0 = static_cast<int>(std::max<Coord>(0, ceil_div(y0, g_)));
        int j1 = static_cast<int>(std::min<Coord>(ny_ - 1, floor_div(y1, g_)));
        for (int j = j0; j <= j1; ++j)
            for (int i = i0; i <= i1; ++i)
                if (wire_ok(layer, i, j, net)) nodes.push_back(node(layer, i, j));
        return nodes;
    }

    void add_wire(int layer, Rect rect, int net) {
        Shape s{params_[layer].layer, rect, names_[net]};
        wires_.push_back(s);
        paint_shape(s, net);
    }

    void add_via(int layer, int i, int j, int net) {
        Coord x = i * g_, y = j * g_;
        auto square = [&](Coord size) { return Rect{x - size / 2, y - size / 2, x + size / 2, y + size / 2}; };
        if (layer == kPoly) {
            add_wire(kPoly, square(pad_poly_), net);
            add_wire(kM1, square(pad_m1_cont_), net);
            Shape cut{Layer::Cont, square(cont_), names_[net]};
            wires_.push_back(cut);
            paint_shape(cut, net);
        } else {
            add_wire(kM1, square(pad_m1_via_), net);
            add_wire(kM2, square(pad_m2_via_), net);
            Shape cut{Layer::Via1, square(via1_), names_[net]};
            wires_.push_back(cut);
            paint_shape(cut, net);
        }
    }

    void draw_path(const std::vector<size_t>& path, int net) {
        size_t start = 0;
        auto decode = [&](size_t n, int& l, int& i, int& j) {
            l = static_cast<int>(n / plane());
            size_t rest = n % plane();
            j = static_cast<int>(rest / nx_);
            i = static_cast<int>(rest % nx_);
        };
        auto flush = [&](size_t from, size_t to) {
            // nodes from..to lie on one layer: draw straight runs
            size_t a = from;
            while (a <= to) {
                size_t b = a;
                int la, ia, ja;
                decode(path[a], la, ia, ja);
                if (b + 1 <= to) {
                    int lb, ib, jb;
                    decode(path[b + 1], lb, ib, jb);
                    bool horizontal = jb == ja;
                    while (b + 1 <= to) {
                        decode(path[b + 1], lb, ib, jb);
                        if (horizontal ? jb != ja : ib != ia) break;
                        ++b;
                    }
                }
                int lb, ib, jb;
                decode(path[b], lb, ib, jb);
                Coord half = params_[la].width / 2;
                add_wire(la, {std::min(ia, ib) * g_ - half, std::min(ja, jb) * g_ - half, std::max(ia, ib) * g_ + half,
                              std::max(ja, jb) * g_ + half},
                         net);
                if (b == to) break;
                a = b;  // the corner node starts the next run
            }
        };
        for (size_t k = 1; k <= path.size(); ++k) {
            bool layer_change = false;
            if (k < path.size()) layer_change = path[k] / plane() != path[k - 1] / plane();
            if (k == path.size() || layer_change) {
                flush(start, k - 1);
                if (layer_change) {
                    int l0, i, j, l1;
                    decode(path[k - 1], l0, i, j);
                    l1 = static_cast<int>(path[k] / plane());
                    add_via(std::min(l0, l1), i, j, net);
                }
                start = k;
            }
        }
    }

    static std::string where(const Terminal& t) {
        return std::string(layer_name(t.layer)) + " at " + std::to_string(t.rect.x0) + "," +
               std::to_string(t.rect.y0) + " nm";
    }

    bool route_net(const std::string& name, RouteStats* stats) {
        int net = ids_.at(name);
        std::vector<const Terminal*> roots, pending;
        for (const auto& t : pl_.terminals)
            if (t.net == name) (t.root ? roots : pending).push_back(&t);
        std::vector<char> in_tree(plane() * kLayers, 0);
        std::vector<size_t> tree;
        auto add_tree = [&](const std::vector<size_t>& nodes) {
            for (size_t n : nodes)
                if (!in_tree[n]) {
                    in_tree[n] = 1;
                    tree.push_back(n);
                }
        };
        for (const auto* t : roots) add_tree(terminal_nodes(*t, net));
        if (roots.empty()) {
            if (pending.empty()) return true;
            // a lone terminal has nothing to join, but its Metal1 must still meet M1.d
            if (pending.size() < 2 && !pins_.count(name)) return grow_small_metal1(net);
            add_tree(terminal_nodes(*pending.front(), net));
            pending.erase(pending.begin());
        }
        if (tree.empty()) {
            blocked_ = "its start is closed in by other nets";
            return false;
        }

        while (!pending.empty()) {
            // a terminal that already touches the tree needs no wire
            bool joined = false;
            for (size_t k = 0; k < pending.size(); ++k) {
                auto nodes = terminal_nodes(*pending[k], net);
                if (nodes.empty()) {
                    blocked_ = "a terminal on " + where(*pending[k]) + ", closed in by other nets";
                    return false;
                }
                for (size_t n : nodes)
                    if (in_tree[n]) {
                        add_tree(nodes);
                        pending.erase(pending.begin() + k);
                        joined = true;
                        break;
                    }
                if (joined) break;
            }
            if (joined) continue;
            std::vector<size_t> path;
            int reached = search(net, tree, pending, path);
            if (reached < 0) {
                blocked_ = "one open terminal on " + where(*pending.front());
                return false;
            }
            if (stats) ++stats->connections;
            draw_path(path, net);
            add_tree(path);
            add_tree(terminal_nodes(*pending[reached], net));
            pending.erase(pending.begin() + reached);
        }
        if (pins_.count(name) && !reach_metal1(net, tree)) {
            blocked_ = "no Metal1 can be reached for the pin";
            return false;
        }
        if (pins_.count(name)) {
            if (!land_early_.count(name))
                trees_[net] = tree;
            else if (!land(net, tree)) {
                blocked_ = "no Via1 landing that every Metal2 track phase can reach";
                return false;
            }
        }
        return grow_small_metal1(net);
    }

    // A signal pin gets a Metal1 bar on which a Via1 fits at every x over one track pitch, so
    // that the block's router lands on a Metal2 track at any placement. The Metal2 over the bar
    // is kept free of other nets but not drawn.
    bool land(int net, std::vector<size_t>& tree) {
        const Coord span = r_["landing_span"];
        const int steps = static_cast<int>(ceil_div(span, g_));
        std::vector<int> target(plane() * kLayers, -1);
        std::vector<std::pair<int, int>> starts;
        for (int j = 0; j < ny_; ++j) {
            int run = 0;
            // one node more on each side, because a track can fall between two nodes
            for (int i = 0; i < nx_; ++i) {
                run = via_ok(kM1, i, j, net) ? run + 1 : 0;
                if (run >= steps + 3) {
                    int first = i - steps - 1;
                    starts.push_back({first, j});
                    for (int k = first; k <= first + steps; ++k) target[node(kM1, k, j)] = static_cast<int>(starts.size()) - 1;
                }
            }
        }
        if (starts.empty()) return false;

        std::vector<size_t> path;
        Rect everywhere{0, 0, nx_, ny_};
        int chosen = search_targets(net, tree, target, everywhere, path);
        if (chosen < 0) return false;
        draw_path(path, net);
        for (size_t n : path) tree.push_back(n);

        auto [first, j] = starts[static_cast<size_t>(chosen)];
        Coord x0 = first * g_, x1 = (first + steps) * g_, y = j * g_;
        add_wire(kM1, {x0 - pad_m1_via_ / 2, y - pad_m1_via_ / 2, x1 + pad_m1_via_ / 2, y + pad_m1_via_ / 2}, net);
        paint_shape({Layer::Metal2, {x0 - pad_m2_via_ / 2, y - pad_m2_via_ / 2, x1 + pad_m2_via_ / 2, y + pad_m2_via_ / 2},
                     names_[net]},
                    net);
        return true;
    }

    // a piece of Metal1 under the area rule, such as the pads of a contact and a via stacked on
    // one node or the lone contact pad of a pin on GatPoly, runs on in a free direction until it
    // meets the rule
    bool grow_small_metal1(int net) {
        const std::string& name = names_[net];
        std::vector<Rect> rects;
        for (const auto& t : pl_.terminals)
            if (t.net == name && t.layer == Layer::Metal1) rects.push_back(t.rect);
        for (const auto& w : wires_)
            if (w.net == name && w.layer == Layer::Metal1) rects.push_back(w.rect);
        const Coord need = r_["m1_area"], half = params_[kM1].width / 2;
        for (const auto& group : touching_groups(rects)) {
            std::vector<Rect> piece;
            for (size_t k : group) piece.push_back(rects[k]);
            if (union_area(piece) >= need) continue;

            // grid nodes inside the piece, where a wire may start
            std::vector<std::pair<int, int>> starts;
            for (const auto& rect : piece)
                for (int j = static_cast<int>(ceil_div(rect.y0 + half, g_)); j * g_ <= rect.y1 - half; ++j)
                    for (int i = static_cast<int>(ceil_div(rect.x0 + half, g_)); i * g_ <= rect.x1 - half; ++i)
                        if (i >= 0 && j >= 0 && i < nx_ && j < ny_) starts.push_back({i, j});

            // a run from the middle of the piece leaves no notch beside it to fill
            Rect box = piece.front();
            for (const auto& rect : piece) box = bounding(box, rect);
            auto off_centre = [&](const std::pair<int, int>& at) {
                return std::abs(2 * at.first * g_ - box.x0 - box.x1) + std::abs(2 * at.second * g_ - box.y0 - box.y1);
            };
            std::stable_sort(starts.begin(), starts.end(),
                             [&](const auto& a, const auto& b) { return off_centre(a) < off_centre(b); });
            bool grown = false;
            const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
            for (const auto& [i, j] : starts) {
                for (int k = 0; k < 4 && !grown; ++k) {
                    std::vector<Rect> trial = piece;
                    for (int step = 1; step <= 16; ++step) {
                        int ni = i + di[k] * step, nj = j + dj[k] * step;
                        if (ni < 0 || nj < 0 || ni >= nx_ || nj >= ny_ || !wire_ok(kM1, ni, nj, net)) break;
                        Rect run{std::min(i, ni) * g_ - half, std::min(j, nj) * g_ - half,
                                 std::max(i, ni) * g_ + half, std::max(j, nj) * g_ + half};
                        trial.push_back(run);
                        if (union_area(trial) >= need) {
                            add_wire(kM1, run, net);
                            grown = true;
                            break;
                        }
                        trial.pop_back();
                    }
                }
                if (grown) break;
            }
            if (!grown) {
                blocked_ = "a piece of Metal1 under " + r_.entry("m1_area").rule + " has no room to grow";
                return false;
            }
        }
        return true;
    }

    // cheapest path from the tree to any pending terminal; returns its index or -1
    int search(int net, const std::vector<size_t>& tree, const std::vector<const Terminal*>& pending,
               std::vector<size_t>& path) {
        std::vector<int> target(plane() * kLayers, -1);
        Rect box{};
        for (size_t k = 0; k < pending.size(); ++k)
            for (size_t n : terminal_nodes(*pending[k], net)) {
                target[n] = static_cast<int>(k);
                size_t rest = n % plane();
                Coord x = static_cast<Coord>(rest % nx_), y = static_cast<Coord>(rest / nx_);
                box = bounding(box, {x, y, x + 1, y + 1});
            }
        return search_targets(net, tree, target, box, path);
    }

    // a pin whose terminals are all on GatPoly still needs Metal1 for its pin shape; its lone
    // contact pad is grown to the area rule with the net's other small pieces
    bool reach_metal1(int net, const std::vector<size_t>& tree) {
        for (size_t n : tree)
            if (n / plane() == kM1) return true;
        std::vector<int> target(plane() * kLayers, -1);
        std::fill(target.begin() + static_cast<long>(plane() * kM1), target.begin() + static_cast<long>(plane() * kM2), 0);
        std::vector<size_t> path;
        Rect everywhere{0, 0, nx_, ny_};
        if (search_targets(net, tree, target, everywhere, path) < 0) return false;
        draw_path(path, net);
        return true;
    }

    int search_targets(int net, const std::vector<size_t>& tree, const std::vector<int>& target, const Rect& box,
                       std::vector<size_t>& path) {
        size_t nodes = plane() * kLayers;
        const int bend = 6, cont_cost = 30, via_cost = 20;
        std::vector<int> cost(nodes * 2, INT_MAX);
        std::vector<int> parent(nodes * 2, -1);
        using Item = std::pair<int, int>;  // estimate, state
        std::priority_queue<Item, std::vector<Item>, std::greater<Item>> open;
        auto heuristic = [&](size_t n) {
            size_t rest = n % plane();
            Coord x = static_cast<Coord>(rest % nx_), y = static_cast<Coord>(rest / nx_);
            Coord dx = x < box.x0 ? box.x0 - x : (x >= box.x1 ? x - box.x1 + 1 : 0);
            Coord dy = y < box.y0 ? box.y0 - y : (y >= box.y1 ? y - box.y1 + 1 : 0);
            return static_cast<int>(dx + dy);
        };
        for (size_t n : tree)
            for (int d = 0; d < 2; ++d) {
                int s = static_cast<int>(n * 2 + d);
                cost[s] = 0;
                open.push({heuristic(n), s});
            }
        while (!open.empty()) {
            auto [estimate, s] = open.top();
            open.pop();
            size_t n = static_cast<size_t>(s) / 2;
            int dir = s % 2;
            int c = cost[s];
            if (estimate - heuristic(n) > c) continue;
            if (target[n] >= 0) {
                path.clear();
                for (int at = s; at >= 0; at = parent[at]) {
                    size_t an = static_cast<size_t>(at) / 2;
                    if (path.empty() || path.back() != an) path.push_back(an);
                }
                std::reverse(path.begin(), path.end());
                return target[n];
            }
            int layer = static_cast<int>(n / plane());
            size_t rest = n % plane();
            int i = static_cast<int>(rest % nx_), j = static_cast<int>(rest / nx_);
            auto relax = [&](size_t m, int d, int step) {
                int ms = static_cast<int>(m * 2 + d);
                if (c + step < cost[ms]) {
                    cost[ms] = c + step;
                    parent[ms] = s;
                    open.push({c + step + heuristic(m), ms});
                }
            };
            const auto& p = params_[layer];
            const int di[4] = {1, -1, 0, 0}, dj[4] = {0, 0, 1, -1};
            for (int k = 0; k < 4; ++k) {
                int ni = i + di[k], nj = j + dj[k];
                if (ni < 0 || nj < 0 || ni >= nx_ || nj >= ny_) continue;
                if (!wire_ok(layer, ni, nj, net)) continue;
                int d = k < 2 ? 0 : 1;
                int step = (d == 0 ? p.cost_h : p.cost_v) + (d != dir ? bend : 0);
                relax(node(layer, ni, nj), d, step);
            }
            if (layer + 1 < kLayers && via_ok(layer, i, j, net)) {
                int step = layer == kPoly ? cont_cost : via_cost;
                relax(node(layer + 1, i, j), 0, step);
                relax(node(layer + 1, i, j), 1, step);
            }
            if (layer > 0 && via_ok(layer - 1, i, j, net)) {
                int step = layer == kM1 ? cont_cost : via_cost;
                relax(node(layer - 1, i, j), 0, step);
                relax(node(layer - 1, i, j), 1, step);
            }
        }
        return -1;
    }
};

}  // namespace

std::vector<Shape> route(const Placement& placement, const Rules& rules, const std::vector<std::string>& order,
                         int max_passes, RouteStats* stats, const std::set<std::string>& pins) {
    if (max_passes < 1) throw Error("router needs at least one pass");
    Router router(placement, rules, pins);
    return router.run(order, max_passes, stats);
}

}  // namespace cellgen
