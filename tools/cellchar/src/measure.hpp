#pragma once
#include <map>
#include <string>
#include <vector>

namespace cellchar {

using Values = std::map<std::string, double>;

// one grid point of a session, as ngspice printed it
struct Reading {
    size_t slew = 0, load = 0;
    Values values;
};

// reads "cellchar point I J" markers and the "name = value" lines that follow each
std::vector<Reading> parse_session(const std::string& log, const std::vector<std::string>& names, size_t slews,
                                   size_t loads, const std::string& context);

// leakage runs print "cellchar state K" and then the supply currents
std::vector<Values> parse_states(const std::string& log, const std::vector<std::string>& names, size_t states,
                                 const std::string& context);

bool settled(double value, double target, double swing, double tolerance);

// index of the greatest value; ties keep the first
size_t slowest(const std::vector<double>& delays);

}  // namespace cellchar
