#include "rules.hpp"

#include <fstream>
#include <sstream>

namespace cellgen {

Rules Rules::parse(const std::string& text, const std::string& origin) {
    Rules rules;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        std::istringstream fields(line);
        std::string key, value, rule, section, extra;
        if (!(fields >> key)) continue;
        if (!(fields >> value >> rule >> section) || (fields >> extra))
            throw Error(origin + ":" + std::to_string(number) + ": expected 'key value rule section'");
        RuleValue entry;
        // areas are written in um2 and kept in nm2
        bool is_area = key.size() > 5 && key.compare(key.size() - 5, 5, "_area") == 0;
        Coord nm;
        if (!parse_length(value, nm, true))
            throw Error(origin + ":" + std::to_string(number) + ": bad value '" + value + "'");
        entry.value = is_area ? nm * 1000 : nm;
        entry.rule = rule;
        entry.section = section;
        if (rules.values_.count(key))
            throw Error(origin + ":" + std::to_string(number) + ": '" + key + "' given twice");
        rules.values_[key] = entry;
    }
    if (rules.values_.empty()) throw Error(origin + ": no rules");
    return rules;
}

Rules Rules::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw Error(path + ": cannot read");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse(buffer.str(), path);
}

const RuleValue& Rules::entry(const std::string& key) const {
    auto it = values_.find(key);
    if (it == values_.end()) throw Error("rule file has no '" + key + "'");
    return it->second;
}

Coord Rules::operator[](const std::string& key) const { return entry(key).value; }

}  // namespace cellgen
