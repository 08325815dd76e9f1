#pragma once
#include <map>
#include <string>

#include "geom.hpp"

namespace cellgen {

struct RuleValue {
    Coord value;  // nm, or nm2 for areas
    std::string rule;  // e.g. M1.b
    std::string section;
};

class Rules {
public:
    static Rules parse(const std::string& text, const std::string& origin);
    static Rules load(const std::string& path);

    Coord operator[](const std::string& key) const;
    const RuleValue& entry(const std::string& key) const;
    bool has(const std::string& key) const { return values_.count(key) != 0; }
    void set(const std::string& key, Coord value) { values_[key].value = value; }

private:
    std::map<std::string, RuleValue> values_;
};

}  // namespace cellgen
