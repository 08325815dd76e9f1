#include "plan.hpp"

#include <set>

#include "error.hpp"

namespace cellchar {

std::vector<State> legal_states(const Cell& cell) {
    auto inputs = cell.inputs();
    if (inputs.size() > 16) throw Error("cell " + cell.name + " has too many inputs to enumerate");
    std::vector<State> states;
    for (unsigned bits = 0; bits < (1u << inputs.size()); ++bits) {
        State state;
        for (size_t i = 0; i < inputs.size(); ++i) state[inputs[i]] = (bits >> i) & 1u;
        if (cell.legal.empty() || Expr::parse(cell.legal).eval(state)) states.push_back(state);
    }
    if (states.empty()) throw Error("cell " + cell.name + ": no input state is legal");
    return states;
}

std::vector<std::vector<std::string>> switch_units(const Cell& cell) {
    std::vector<std::vector<std::string>> units = cell.groups;
    std::set<std::string> grouped;
    for (const auto& group : cell.groups) grouped.insert(group.begin(), group.end());
    for (const auto& name : cell.inputs())
        if (!grouped.count(name)) units.push_back({name});
    return units;
}

std::string when_text(const State& state) {
    std::string text;
    for (const auto& [name, value] : state) {
        if (!text.empty()) text += " & ";
        text += (value ? "" : "!") + name;
    }
    return text;
}

std::vector<Case> plan_cases(const Cell& cell) {
    auto states = legal_states(cell);
    std::vector<Case> cases;
    for (const auto& unit : switch_units(cell)) {
        for (const auto& before : states) {
            State after = before;
            for (const auto& name : unit) after[name] = !after[name];
            if (!cell.legal.empty() && !Expr::parse(cell.legal).eval(after)) continue;
            for (const auto& output : cell.outputs()) {
                auto function = Expr::parse(cell.pin(output).function);
                bool from = function.eval(before), to = function.eval(after);
                if (from == to) continue;
                Case c;
                c.switching = unit;
                c.before = before;
                c.after = after;
                c.output = output;
                c.output_rises = to;
                c.id = output + "_";
                for (const auto& [name, value] : before) c.id += value ? "1" : "0";
                c.id += "_" + unit.front();
                cases.push_back(c);
            }
        }
    }
    if (cases.empty()) throw Error("cell " + cell.name + ": no legal switch moves an output");
    return cases;
}

}  // namespace cellchar
