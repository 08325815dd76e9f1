#include "run.hpp"

#include <sys/wait.h>

#include <atomic>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <sstream>
#include <thread>

#include "desc.hpp"
#include "error.hpp"

namespace cellchar {

namespace fs = std::filesystem;

namespace {

std::string quoted(const std::string& text) {
    std::string out = "'";
    for (char c : text) out += c == '\'' ? std::string("'\\''") : std::string(1, c);
    return out + "'";
}

std::string tail(const std::string& log, size_t lines) {
    size_t at = log.size();
    for (size_t n = 0; n <= lines && at != std::string::npos && at > 0; ++n) at = log.rfind('\n', at - 1);
    return at == std::string::npos ? log : log.substr(at + 1);
}

// ngspice reports some failures only in its output and still exits 0
std::string failure_line(const std::string& log) {
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line)) {
        if (line.rfind("Error", 0) == 0 || line.find("simulation(s) aborted") != std::string::npos ||
            line.find("Timestep too small") != std::string::npos || line.find("could not find") != std::string::npos)
            return line;
    }
    return "";
}

}  // namespace

void write_job(const Job& job) {
    fs::create_directories(job.folder);
    std::ofstream(fs::path(job.folder) / ".spiceinit", std::ios::binary) << job.init;
    std::ofstream deck(fs::path(job.folder) / "run.sp", std::ios::binary);
    deck << job.deck;
    if (!deck) throw Error(job.label + ": cannot write " + job.folder + "/run.sp");
}

std::string run_one(const std::string& folder, const std::string& label, const std::string& ngspice) {
    fs::path deck = fs::path(folder) / "run.sp";
    if (!fs::is_regular_file(deck)) throw Error(label + ": no deck " + deck.string());
    if (!fs::is_regular_file(fs::path(folder) / ".spiceinit"))
        throw Error(label + ": no .spiceinit in " + folder + " (ngspice would start two threads)");
    std::string command = "cd " + quoted(folder) + " && " + quoted(ngspice) + " -b run.sp > run.log 2>&1";
    int status = std::system(command.c_str());
    std::string log;
    try {
        log = read_text((fs::path(folder) / "run.log").string());
    } catch (const Error&) {
        throw Error(label + ": ngspice left no log in " + folder);
    }
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(label + ": ngspice failed (exit " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) +
                    ") in " + folder + "\n" + tail(log, 8));
    std::string bad = failure_line(log);
    if (!bad.empty()) throw Error(label + ": ngspice reported \"" + bad + "\" in " + folder);
    return log;
}

std::vector<std::string> run_jobs(const std::vector<Job>& jobs, int workers, const std::string& ngspice) {
    if (workers < 1) throw Error("the worker count must be at least 1");
    for (const auto& job : jobs) write_job(job);
    std::vector<std::string> logs(jobs.size());
    std::vector<std::string> errors(jobs.size());
    std::atomic<size_t> next{0};
    auto work = [&] {
        for (size_t i = next++; i < jobs.size(); i = next++) {
            try {
                logs[i] = run_one(jobs[i].folder, jobs[i].label, ngspice);
            } catch (const std::exception& e) {
                errors[i] = e.what();
            }
        }
    };
    std::vector<std::thread> threads;
    for (int w = 0; w < workers && static_cast<size_t>(w) < jobs.size(); ++w) threads.emplace_back(work);
    for (auto& t : threads) t.join();
    std::string message;
    for (const auto& e : errors)
        if (!e.empty()) message += (message.empty() ? "" : "\n") + e;
    if (!message.empty()) throw Error(message);
    return logs;
}

}  // namespace cellchar
