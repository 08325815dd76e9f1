#include "geom.hpp"
#include "harness.hpp"

std::vector<TestCase>& registry() {
    static std::vector<TestCase> cases;
    return cases;
}

int main(int argc, char** argv) {
    std::string suite = argc > 1 ? argv[1] : "";
    int passed = 0, failed = 0;
    for (const auto& t : registry()) {
        if (!suite.empty() && t.suite != suite) continue;
        try {
            t.body();
            ++passed;
        } catch (const Failure& f) {
            ++failed;
            std::cout << "FAIL " << t.suite << "." << t.name << ": " << f.what << "\n";
        } catch (const std::exception& e) {
            ++failed;
            std::cout << "FAIL " << t.suite << "." << t.name << ": unexpected " << e.what() << "\n";
        }
    }
    std::cout << suite << ": " << passed << " passed, " << failed << " failed\n";
    if (passed + failed == 0) return 1;
    return failed ? 1 : 0;
}
