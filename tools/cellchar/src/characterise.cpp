#include "characterise.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>

#include "error.hpp"

namespace cellchar {

namespace fs = std::filesystem;

namespace {

size_t index_of(const std::vector<double>& index, double value) {
    return static_cast<size_t>(std::find(index.begin(), index.end(), value) - index.begin());
}

bool switches(const Case& c, const std::string& pin) {
    return std::find(c.switching.begin(), c.switching.end(), pin) != c.switching.end();
}

}  // namespace

Point read_point(const CornerSetup& setup, const Case& c, const Values& values, double load_pf, double stop_ns,
                 const std::string& context) {
    double out_swing = pin_swing(setup, c.output);
    double target = c.output_rises ? out_swing : 0.0;
    double start = values.at("cc_x0"), end = values.at("cc_xend");
    if (!settled(end, target, out_swing, setup.library.settle))
        throw Error(context + ": " + c.output + " never settled within " +
                    std::to_string(setup.library.settle * 100) + " % of its rail (ends at " + std::to_string(end) +
                    " V, rail " + std::to_string(target) + " V)");
    double tend = values.at("cc_tend");
    if (tend * 1e9 >= stop_ns * (1 - 1e-9))
        throw Error(context + ": the supply currents never fell below " + std::to_string(setup.library.quiet_ua) +
                    " uA within the " + std::to_string(setup.library.window_ns) + " ns window");
    double edge_end = values.at("cc_xedge");
    if (!settled(edge_end, target, out_swing, setup.library.settle) || values.at("cc_tedge") * 1e9 >= stop_ns * (1 - 1e-9))
        throw Error(context + ": " + c.output + " never settled in the run that times the edge (ends at " +
                    std::to_string(edge_end) + " V)");
    double step = edge_step_ps(setup.library, values.at("cc_edge") * 1e9);
    if (!(std::fabs(values.at("cc_step") * 1e12 - step) <= 1e-6 * step))
        throw Error(context + ": the deck took a ceiling of " + std::to_string(values.at("cc_step") * 1e12) +
                    " ps for the edge, not " + std::to_string(step) + " ps");
    Point point;
    point.output_rises = end > start;
    point.delay_ns = values.at("cc_delay") * 1e9;
    point.slew_ns = values.at("cc_slew") * 1e9;
    // a slow control ramp can start the output before its own midpoint, so a delay may be negative
    if (!(point.slew_ns > 0)) throw Error(context + ": the output slew is not positive");
    for (const auto& supply : setup.library.supplies) {
        if (supply.ground) continue;
        double volts = setup.corner.voltage(supply.voltage);
        std::string key = lower(supply.name);
        double charge = values.at("cc_q_" + key) - values.at("cc_i0_" + key) * tend;
        double energy = -volts * charge;
        if (point.output_rises && supply.name == setup.cell.pin(c.output).power)
            energy -= load_pf * 1e-12 * out_swing * out_swing;
        point.energy_pj[supply.name] = energy * 1e12;
    }
    for (const auto& pin : c.switching)
        point.charge_pc[pin] = std::fabs(values.at("cc_q_in_" + lower(pin))) * 1e12;
    return point;
}

std::string sense_of(const std::vector<Sweep>& sweeps, const std::string& pin, const std::string& output,
                     size_t reference) {
    bool same = false, opposite = false;
    for (const auto& sweep : sweeps) {
        if (sweep.c.output != output || !switches(sweep.c, pin)) continue;
        bool pin_rises = sweep.c.after.at(pin);
        (pin_rises == sweep.points.at(reference).output_rises ? same : opposite) = true;
    }
    if (!same && !opposite) throw Error("no simulated switch from " + pin + " to " + output);
    if (same && opposite) return "non_unate";
    return same ? "positive_unate" : "negative_unate";
}

Arc build_arc(const std::vector<Sweep>& sweeps, const std::string& pin, const std::string& output,
              const std::vector<std::string>& supplies, size_t reference) {
    Arc arc;
    arc.pin = pin;
    arc.output = output;
    arc.sense = sense_of(sweeps, pin, output, reference);
    for (bool rising : {true, false}) {
        std::vector<const Sweep*> chosen;
        for (const auto& sweep : sweeps)
            if (sweep.c.output == output && switches(sweep.c, pin) && sweep.points.at(reference).output_rises == rising)
                chosen.push_back(&sweep);
        if (chosen.empty()) continue;
        size_t count = chosen.front()->points.size();
        Table delay(count), slew(count);
        std::map<std::string, Table> energy;
        for (const auto& supply : supplies) energy[supply] = Table(count);
        for (size_t k = 0; k < count; ++k) {
            std::vector<double> delays;
            for (const auto* sweep : chosen) delays.push_back(sweep->points.at(k).delay_ns);
            const Point& worst = chosen[slowest(delays)]->points.at(k);
            delay[k] = worst.delay_ns;
            slew[k] = worst.slew_ns;
            for (const auto& supply : supplies) energy[supply][k] = worst.energy_pj.at(supply);
        }
        if (rising) {
            arc.rise = true;
            arc.cell_rise = delay;
            arc.rise_transition = slew;
            arc.rise_energy = energy;
        } else {
            arc.fall = true;
            arc.cell_fall = delay;
            arc.fall_transition = slew;
            arc.fall_energy = energy;
        }
    }
    return arc;
}

std::map<std::string, std::vector<CellResult>> characterise(const Request& request) {
    const Library& library = request.library;
    struct Task {
        size_t corner, cell;
        std::vector<Case> cases;
        std::vector<State> states;
        std::vector<std::string> ports;
        std::string netlist;
    };
    std::vector<Task> tasks;
    std::vector<Job> jobs;
    for (size_t k = 0; k < request.corners.size(); ++k) {
        for (size_t n = 0; n < request.cells.size(); ++n) {
            const Cell& cell = request.cells[n];
            Task task{k, n, plan_cases(cell), legal_states(cell), {}, {}};
            task.netlist = fs::absolute(fs::path(request.extracted_dir) / (cell.name + ".spice")).string();
            task.ports = subckt_ports(task.netlist, cell.name);
            CornerSetup setup{library, cell, request.corners[k], task.ports, task.netlist, request.pdk_root};
            std::string base = (fs::path(request.work_dir) / cell.name / request.corners[k].name).string();
            std::string init = spiceinit(library, request.pdk_root);
            for (const auto& c : task.cases)
                jobs.push_back({cell.name + " " + c.id + " at " + request.corners[k].name, base + "/" + c.id,
                                timing_deck(setup, c), init});
            jobs.push_back({cell.name + " leakage at " + request.corners[k].name, base + "/leakage",
                            leakage_deck(setup, task.states), init});
            tasks.push_back(task);
        }
    }

    auto logs = run_jobs(jobs, request.workers, request.ngspice);

    std::map<std::string, std::vector<CellResult>> results;
    size_t next = 0;
    size_t reference = index_of(library.slews, library.reference_slew) * library.loads.size() +
                       index_of(library.loads, library.reference_load);
    for (const auto& task : tasks) {
        const Corner& corner = request.corners[task.corner];
        const Cell& cell = request.cells[task.cell];
        CornerSetup setup{library, cell, corner, task.ports, task.netlist, request.pdk_root};
        CellResult result;
        result.cell = &cell;
        for (const auto& supply : library.supplies)
            if (!supply.ground && std::count(task.ports.begin(), task.ports.end(), supply.name))
                result.supplies.push_back(supply.name);
        auto size = lef_size((fs::path(request.lef_dir) / (cell.name + ".lef")).string(), cell.name);
        result.area = size.first * size.second;

        std::vector<Sweep> sweeps;
        for (const auto& c : task.cases) {
            const Job& job = jobs[next];
            auto readings = parse_session(logs[next], timing_names(setup, c), library.slews.size(),
                                          library.loads.size(), job.label);
            ++next;
            Sweep sweep{c, {}};
            for (const auto& reading : readings) {
                std::string context = job.label + ", slew " + std::to_string(library.slews[reading.slew]) +
                                      " ns, load " + std::to_string(library.loads[reading.load]) + " pF";
                sweep.points.push_back(read_point(setup, c, reading.values, library.loads[reading.load],
                                                 stop_ns(library, library.slews[reading.slew]), context));
            }
            sweeps.push_back(sweep);
        }
        auto states = parse_states(logs[next], leakage_names(setup), task.states.size(), jobs[next].label);
        ++next;

        for (const auto& unit : switch_units(cell))
            for (const auto& pin : unit)
                for (const auto& output : cell.outputs()) {
                    bool any = std::any_of(sweeps.begin(), sweeps.end(), [&](const Sweep& s) {
                        return s.c.output == output && switches(s.c, pin);
                    });
                    if (any) result.arcs.push_back(build_arc(sweeps, pin, output, result.supplies, reference));
                }

        for (const auto& pin : cell.inputs()) {
            double rise = -1, fall = -1;
            double swing = pin_swing(setup, pin);
            for (const auto& sweep : sweeps) {
                if (!switches(sweep.c, pin)) continue;
                double farads = sweep.points.at(reference).charge_pc.at(pin) / swing;
                double& slot = sweep.c.after.at(pin) ? rise : fall;
                slot = std::max(slot, farads);
            }
            if (rise < 0 || fall < 0)
                throw Error(cell.name + " at " + corner.name + ": no switch of " + pin + " in both directions");
            result.capacitance[pin] = {rise, fall};
        }

        for (size_t k = 0; k < task.states.size(); ++k) {
            double watts = 0;
            for (const auto& supply : library.supplies) {
                if (supply.ground) continue;
                watts += -corner.voltage(supply.voltage) * states[k].at("cc_i_" + lower(supply.name));
            }
            result.leakage.push_back({when_text(task.states[k]), watts * 1e12});
        }
        results[corner.name].push_back(result);
    }
    return results;
}

}  // namespace cellchar
