#include "deck.hpp"

#include <algorithm>
#include <cctype>
#include <iomanip>
#include <sstream>

#include "error.hpp"

namespace cellchar {

namespace {

constexpr double edge_start_ns = 0.1;

std::string number(double value) {
    std::ostringstream out;
    out << std::setprecision(10) << value;
    return out.str();
}

std::string replace_all(std::string text, const std::string& from, const std::string& to) {
    for (size_t at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
    return text;
}

std::string source_of(const std::string& supply) { return "vsup_" + lower(supply); }

void circuit(std::ostringstream& deck, const CornerSetup& setup, const State& levels) {
    deck << model_lines(setup);
    deck << ".temp " << number(setup.corner.temp) << "\n";
    deck << ".include " << setup.netlist << "\n\n";
    for (const auto& supply : setup.library.supplies) {
        if (supply.ground) continue;
        deck << source_of(supply.name) << " " << lower(supply.name) << " 0 "
             << number(setup.corner.voltage(supply.voltage)) << "\n";
    }
    for (const auto& [name, high] : levels)
        deck << "vin_" << lower(name) << " " << lower(name) << " 0 " << number(high ? pin_swing(setup, name) : 0.0)
             << "\n";
    deck << "xdut";
    for (const auto& port : setup.ports) {
        bool known = std::any_of(setup.cell.pins.begin(), setup.cell.pins.end(),
                                 [&](const Pin& p) { return p.name == port; });
        bool supply = std::any_of(setup.library.supplies.begin(), setup.library.supplies.end(),
                                  [&](const Supply& s) { return s.name == port; });
        if (!known && !supply) throw Error(setup.netlist + ": port " + port + " is neither a pin nor a supply");
        bool ground = supply && setup.library.supply(port).ground;
        deck << " " << (ground ? "0" : lower(port));
    }
    deck << " " << setup.cell.name << "\n";
}

}  // namespace

double ramp_ns(double slew_ns) { return slew_ns / 0.6; }

double stop_ns(const Library& library, double slew_ns) { return edge_start_ns + ramp_ns(slew_ns) + library.window_ns; }

double edge_step_ps(const Library& library, double edge_ns) {
    return std::clamp(edge_ns * 1000.0 * library.edge_share, library.min_step_ps, library.max_step_ps);
}

double pin_swing(const CornerSetup& setup, const std::string& pin) {
    return setup.corner.voltage(setup.library.supply(setup.cell.pin(pin).power).voltage);
}

std::string spiceinit(const Library& library, const std::string& pdk_root) {
    std::ostringstream out;
    out << "set num_threads=1\n";
    out << "set ng_nomodcheck\n";
    out << "set numdgt=10\n";
    for (const auto& name : library.osdi)
        out << "osdi " << pdk_root << "/ihp-sg13g2/libs.tech/ngspice/osdi/" << name << "\n";
    return out.str();
}

std::string model_lines(const CornerSetup& setup) {
    auto diode = setup.library.diode.find(setup.corner.process);
    if (diode == setup.library.diode.end())
        throw Error("library " + setup.library.name + " has no diode section for process " + setup.corner.process);
    std::ostringstream out;
    for (auto line : setup.library.model_lines) {
        line = replace_all(line, "$PDK_ROOT", setup.pdk_root);
        line = replace_all(line, "{process}", setup.corner.process);
        line = replace_all(line, "{diode}", diode->second);
        out << line << "\n";
    }
    return out.str();
}

namespace {

// what the second run of a grid point prints
const std::vector<std::string> edge_names = {"cc_delay", "cc_slew", "cc_tedge", "cc_xedge"};

// what the first run of a grid point prints
std::vector<std::string> energy_names(const CornerSetup& setup, const Case& c) {
    std::vector<std::string> names = {"cc_tend", "cc_x0", "cc_xend", "cc_edge", "cc_step"};
    for (const auto& supply : setup.library.supplies) {
        if (supply.ground) continue;
        names.push_back("cc_q_" + lower(supply.name));
        names.push_back("cc_i0_" + lower(supply.name));
    }
    for (const auto& pin : c.switching) names.push_back("cc_q_in_" + lower(pin));
    return names;
}

}  // namespace

std::vector<std::string> timing_names(const CornerSetup& setup, const Case& c) {
    std::vector<std::string> names = energy_names(setup, c);
    names.insert(names.end(), edge_names.begin(), edge_names.end());
    return names;
}

std::vector<std::string> leakage_names(const CornerSetup& setup) {
    std::vector<std::string> names;
    for (const auto& supply : setup.library.supplies)
        if (!supply.ground) names.push_back("cc_i_" + lower(supply.name));
    return names;
}

std::string timing_deck(const CornerSetup& setup, const Case& c) {
    std::ostringstream deck;
    deck << "cellchar " << setup.cell.name << " " << c.id << " at " << setup.corner.name << "\n";

    State steady;
    for (const auto& [name, value] : c.before)
        if (std::find(c.switching.begin(), c.switching.end(), name) == c.switching.end()) steady[name] = value;
    deck << ".param ramp=1n cl=1f\n";
    circuit(deck, setup, steady);
    for (const auto& pin : c.switching) {
        double swing = pin_swing(setup, pin);
        double from = c.before.at(pin) ? swing : 0.0, to = c.after.at(pin) ? swing : 0.0;
        deck << "vin_" << lower(pin) << " " << lower(pin) << " 0 pwl(0 " << number(from) << " "
             << number(edge_start_ns) << "n " << number(from) << " {" << number(edge_start_ns) << "n+ramp} "
             << number(to) << ")\n";
    }
    std::string out = lower(c.output);
    deck << "cload_" << out << " " << out << " 0 {cl}\n\n";

    const std::string& lead = c.switching.front();
    double in_swing = pin_swing(setup, lead), out_swing = pin_swing(setup, c.output);
    bool in_rises = c.after.at(lead);
    std::string in_edge = in_rises ? "rise=1" : "fall=1", out_edge = c.output_rises ? "rise=1" : "fall=1";
    double low = out_swing * 0.2, high = out_swing * 0.8;
    std::string stop = c.output_rises ? "v(" + out + ") > " + number(out_swing * (1 - setup.library.settle))
                                      : "v(" + out + ") < " + number(out_swing * setup.library.settle);

    deck << ".options " << setup.library.options << "\n";
    deck << ".control\n";
    const auto& library = setup.library;
    std::string rise_slew = "trig v(" + out + ") val=" + number(low) + " rise=1 targ v(" + out + ") val=" + number(high) +
                            " rise=1\n";
    std::string fall_slew = "trig v(" + out + ") val=" + number(high) + " fall=1 targ v(" + out + ") val=" + number(low) +
                            " fall=1\n";
    const std::string& slew = c.output_rises ? rise_slew : fall_slew;
    for (size_t s = 0; s < library.slews.size(); ++s) {
        double ramp = ramp_ns(library.slews[s]);
        double end_ns = stop_ns(library, library.slews[s]);
        // an output that settles before the input ramp ends must still let the trigger pass
        std::string settle_stop = "stop when " + stop + " when time > " + number(edge_start_ns + ramp) + "n\n";
        for (size_t l = 0; l < library.loads.size(); ++l) {
            deck << "alterparam ramp=" << number(ramp) << "n\n";
            deck << "alterparam cl=" << number(library.loads[l]) << "p\n";
            deck << "reset\n";

            // first run: the output's own slew, and the energy once every supply current has fallen
            // below the threshold, since the output settles before the latch and the input driver do
            deck << settle_stop;
            deck << "tran " << number(library.energy_step_ps) << "p " << number(end_ns) << "n 0 "
                 << number(library.energy_step_ps) << "p\n";
            deck << "meas tran cc_edge " << slew;
            deck << "delete all\n";
            for (int round = 0; round < 2; ++round)
                for (const auto& supply : library.supplies) {
                    if (supply.ground) continue;
                    deck << "stop when i(" << source_of(supply.name) << ") > " << number(-library.quiet_ua * 1e-6)
                         << "\n";
                    deck << "resume\n";
                    deck << "delete all\n";
                }
            for (const auto& supply : library.supplies) {
                if (supply.ground) continue;
                std::string source = source_of(supply.name);
                deck << "meas tran cc_q_" << lower(supply.name) << " integ i(" << source << ")\n";
                deck << "let cc_i0_" << lower(supply.name) << " = i(" << source << ")[0]\n";
            }
            for (const auto& pin : c.switching)
                deck << "meas tran cc_q_in_" << lower(pin) << " integ i(vin_" << lower(pin) << ")\n";
            deck << "let cc_tend = time[length(time) - 1]\n";
            deck << "let cc_x0 = v(" << out << ")[0]\n";
            deck << "let cc_xend = v(" << out << ")[length(time) - 1]\n";
            // the second run's ceiling, which cellchar checks against edge_step_ps
            deck << "let cc_step = " << number(library.edge_share) << " * cc_edge\n";
            // ngspice's let has no conditional, so the bounds are taken with abs()
            std::string floor = number(library.min_step_ps) + "e-12", top = number(library.max_step_ps) + "e-12";
            deck << "let cc_step = (cc_step + " << floor << " + abs(cc_step - " << floor << ")) / 2\n";
            deck << "let cc_step = (cc_step + " << top << " - abs(cc_step - " << top << ")) / 2\n";
            deck << "set cc_ceiling = \"$&cc_step\"\n";
            deck << "echo \"cellchar point " << s << " " << l << "\"\n";
            deck << "print";
            for (const auto& name : energy_names(setup, c)) deck << " " << name;
            deck << "\n";
            deck << "destroy all\n";
            deck << "delete all\n";

            // second run: delay and slew, under a ceiling that follows the output edge
            deck << "reset\n";
            deck << settle_stop;
            deck << "tran $cc_ceiling " << number(end_ns) << "n 0 $cc_ceiling\n";
            // meas prints its own line after the marker, so it measures under another name
            deck << "meas tran cc_delay_run trig v(" << lower(lead) << ") val=" << number(in_swing / 2) << " "
                 << in_edge << " targ v(" << out << ") val=" << number(out_swing / 2) << " " << out_edge << "\n";
            deck << "meas tran cc_slew_run " << slew;
            deck << "let cc_delay = cc_delay_run\n";
            deck << "let cc_slew = cc_slew_run\n";
            deck << "let cc_tedge = time[length(time) - 1]\n";
            deck << "let cc_xedge = v(" << out << ")[length(time) - 1]\n";
            deck << "print";
            for (const auto& name : edge_names) deck << " " << name;
            deck << "\n";
            deck << "destroy all\n";
            deck << "delete all\n";
        }
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

std::string leakage_deck(const CornerSetup& setup, const std::vector<State>& states) {
    std::ostringstream deck;
    deck << "cellchar " << setup.cell.name << " leakage at " << setup.corner.name << "\n";
    State first;
    for (const auto& name : setup.cell.inputs()) first[name] = false;
    circuit(deck, setup, first);
    for (const auto& output : setup.cell.outputs()) deck << "cload_" << lower(output) << " " << lower(output) << " 0 1f\n";
    deck << "\n.control\n";
    for (size_t k = 0; k < states.size(); ++k) {
        for (const auto& [name, high] : states[k])
            deck << "alter vin_" << lower(name) << " dc=" << number(high ? pin_swing(setup, name) : 0.0) << "\n";
        deck << "op\n";
        for (const auto& supply : setup.library.supplies)
            if (!supply.ground)
                deck << "let cc_i_" << lower(supply.name) << " = i(" << source_of(supply.name) << ")\n";
        deck << "echo \"cellchar state " << k << "\"\n";
        deck << "print";
        for (const auto& name : leakage_names(setup)) deck << " " << name;
        deck << "\n";
        deck << "destroy all\n";
    }
    deck << ".endc\n.end\n";
    return deck.str();
}

}  // namespace cellchar
