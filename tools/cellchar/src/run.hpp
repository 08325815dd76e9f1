#pragma once
#include <string>
#include <vector>

namespace cellchar {

struct Job {
    std::string label;   // cell, arc and corner, for messages
    std::string folder;  // one run folder for this job alone
    std::string deck;
    std::string init;    // the folder's .spiceinit
};

void write_job(const Job& job);

// runs ngspice -b on the folder's run.sp and returns its log
std::string run_one(const std::string& folder, const std::string& label, const std::string& ngspice);

// every job on its own folder, at most `workers` at once; logs in job order
std::vector<std::string> run_jobs(const std::vector<Job>& jobs, int workers, const std::string& ngspice);

}  // namespace cellchar
