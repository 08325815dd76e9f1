#include "measure.hpp"

#include <cmath>
#include <set>
#include <sstream>

#include "error.hpp"

namespace cellchar {

namespace {

bool parse_number(const std::string& text, double& value) {
    try {
        size_t used = 0;
        value = std::stod(text, &used);
        return used == text.size() && std::isfinite(value);
    } catch (const std::exception&) {
        return false;
    }
}

// a "name = value" line for one of the wanted names; false for any other line
bool value_line(const std::string& line, const std::set<std::string>& wanted, std::string& name, std::string& value) {
    std::istringstream words(line);
    std::string equals, extra;
    if (!(words >> name >> equals) || equals != "=" || !wanted.count(name)) return false;
    if (!(words >> value) || (words >> extra)) value = "garbled: " + line;
    return true;
}

template <typename Slot>
void read_values(std::istream& in, const std::set<std::string>& wanted, Values& values, const std::string& context,
                 Slot describe) {
    std::string line;
    std::streampos mark = in.tellg();
    while (values.size() < wanted.size() && std::getline(in, line)) {
        if (line.rfind("cellchar ", 0) == 0) {
            in.seekg(mark);
            break;
        }
        mark = in.tellg();
        std::string name, text;
        if (!value_line(line, wanted, name, text)) continue;
        double number = 0;
        if (!parse_number(text, number))
            throw Error(context + describe() + ": cannot read " + name + " from \"" + line + "\"");
        if (!values.emplace(name, number).second)
            throw Error(context + describe() + ": " + name + " printed twice");
    }
    for (const auto& name : wanted)
        if (!values.count(name)) throw Error(context + describe() + ": no measurement " + name);
}

}  // namespace

std::vector<Reading> parse_session(const std::string& log, const std::vector<std::string>& names, size_t slews,
                                   size_t loads, const std::string& context) {
    std::set<std::string> wanted(names.begin(), names.end());
    std::map<std::pair<size_t, size_t>, Reading> found;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("cellchar point ", 0) != 0) continue;
        std::istringstream words(line.substr(15));
        long slew = -1, load = -1;
        std::string extra;
        if (!(words >> slew >> load) || (words >> extra) || slew < 0 || load < 0 ||
            static_cast<size_t>(slew) >= slews || static_cast<size_t>(load) >= loads)
            throw Error(context + ": garbled marker \"" + line + "\"");
        Reading reading;
        reading.slew = static_cast<size_t>(slew);
        reading.load = static_cast<size_t>(load);
        auto describe = [&] {
            return ", slew " + std::to_string(reading.slew) + " load " + std::to_string(reading.load);
        };
        read_values(in, wanted, reading.values, context, describe);
        if (!found.emplace(std::make_pair(reading.slew, reading.load), reading).second)
            throw Error(context + describe() + ": printed twice");
    }
    std::vector<Reading> readings;
    for (size_t s = 0; s < slews; ++s)
        for (size_t l = 0; l < loads; ++l) {
            auto it = found.find({s, l});
            if (it == found.end())
                throw Error(context + ", slew " + std::to_string(s) + " load " + std::to_string(l) +
                            ": no result (the run stopped before this point)");
            readings.push_back(it->second);
        }
    return readings;
}

std::vector<Values> parse_states(const std::string& log, const std::vector<std::string>& names, size_t states,
                                 const std::string& context) {
    std::set<std::string> wanted(names.begin(), names.end());
    std::map<size_t, Values> found;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("cellchar state ", 0) != 0) continue;
        std::istringstream words(line.substr(15));
        long index = -1;
        std::string extra;
        if (!(words >> index) || (words >> extra) || index < 0 || static_cast<size_t>(index) >= states)
            throw Error(context + ": garbled marker \"" + line + "\"");
        Values values;
        auto describe = [&] { return ", state " + std::to_string(index); };
        read_values(in, wanted, values, context, describe);
        if (!found.emplace(static_cast<size_t>(index), values).second)
            throw Error(context + describe() + ": printed twice");
    }
    std::vector<Values> result;
    for (size_t k = 0; k < states; ++k) {
        auto it = found.find(k);
        if (it == found.end()) throw Error(context + ", state " + std::to_string(k) + ": no result");
        result.push_back(it->second);
    }
    return result;
}

bool settled(double value, double target, double swing, double tolerance) {
    return std::fabs(value - target) <= tolerance * std::fabs(swing);
}

size_t slowest(const std::vector<double>& delays) {
    if (delays.empty()) throw Error("no delay to pick the slowest from");
    size_t pick = 0;
    for (size_t i = 1; i < delays.size(); ++i)
        if (delays[i] > delays[pick]) pick = i;
    return pick;
}

}  // namespace cellchar
