#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "characterise.hpp"
#include "error.hpp"
#include "liberty.hpp"

namespace fs = std::filesystem;
using namespace cellchar;

namespace {

const char* usage =
    "usage: cellchar --limits LIMITS.toml --library LIBRARY.toml --cell CELL.toml [--cell ...]\n"
    "                --extracted DIR --lef DIR --work DIR --out DIR [-j N] [--corner NAME ...] [--ngspice PATH]\n";

}  // namespace

int main(int argc, char** argv) {
    std::string limits, library_path, extracted, lef, work, out, ngspice = "ngspice";
    std::vector<std::string> cell_paths, only;
    int workers = 1;
    std::string command = "cellchar";
    try {
        for (int i = 1; i < argc; ++i) {
            std::string arg = argv[i];
            auto value = [&]() -> std::string {
                if (i + 1 >= argc) throw Error(arg + " needs a value");
                return argv[++i];
            };
            if (arg == "-j") {
                std::string text = value();
                size_t used = 0;
                try {
                    workers = std::stoi(text, &used);
                } catch (const std::exception&) {
                    used = 0;
                }
                if (used != text.size() || workers < 1) throw Error("-j needs a whole number of at least 1");
                continue;
            }
            std::string given;
            if (arg == "--limits") limits = given = value();
            else if (arg == "--library") library_path = given = value();
            else if (arg == "--cell") cell_paths.push_back(given = value());
            else if (arg == "--extracted") extracted = given = value();
            else if (arg == "--lef") lef = given = value();
            else if (arg == "--work") work = given = value();
            else if (arg == "--out") out = given = value();
            else if (arg == "--corner") only.push_back(given = value());
            else if (arg == "--ngspice") ngspice = given = value();
            else throw Error("unknown argument " + arg);
            // the worker count and the ngspice path leave the output unchanged, so they are not recorded
            if (arg != "--ngspice") command += " " + arg + " " + given;
        }
        if (limits.empty() || library_path.empty() || cell_paths.empty() || extracted.empty() || lef.empty() ||
            work.empty() || out.empty())
            throw Error("missing arguments");

        const char* pdk_root = std::getenv("PDK_ROOT");
        if (!pdk_root || !*pdk_root) throw Error("PDK_ROOT is not set");
        if (!fs::is_directory(fs::path(pdk_root) / "ihp-sg13g2"))
            throw Error(std::string("no ihp-sg13g2 under PDK_ROOT (") + pdk_root + ")");

        Library library = load_library(library_path);
        auto corners = load_corners(limits);
        std::vector<Corner> chosen;
        for (const auto& corner : corners)
            if (only.empty() || std::find(only.begin(), only.end(), corner.name) != only.end()) chosen.push_back(corner);
        for (const auto& name : only)
            if (std::none_of(corners.begin(), corners.end(), [&](const Corner& c) { return c.name == name; }))
                throw Error(limits + " has no corner " + name);

        Request request{library, chosen, {}, extracted, lef, work, pdk_root, ngspice, workers};
        for (const auto& path : cell_paths) request.cells.push_back(load_cell(path, library));
        auto results = characterise(request);

        fs::create_directories(out);
        for (const auto& corner : chosen) {
            fs::path file = fs::path(out) / (library.name + "_" + corner.name + ".lib");
            std::string text = write_liberty(library, corner, corners, results.at(corner.name), command);
            std::ofstream stream(file, std::ios::binary);
            stream << text;
            if (!stream) throw Error("cannot write " + file.string());
            std::cout << "cellchar: wrote " << file.string() << "\n";
        }
    } catch (const Error& e) {
        std::cerr << "cellchar: " << e.what() << "\n";
        if (std::string(e.what()) == "missing arguments" || std::string(e.what()).rfind("unknown argument", 0) == 0)
            std::cerr << usage;
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "cellchar: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
