#pragma once
#include <functional>
#include <iostream>
#include <string>
#include <vector>

struct TestCase {
    std::string suite, name;
    std::function<void()> body;
};

std::vector<TestCase>& registry();

struct Register {
    Register(const char* suite, const char* name, std::function<void()> body) {
        registry().push_back({suite, name, std::move(body)});
    }
};

struct Failure {
    std::string what;
};

#define TEST(suite, name)                                        \
    static void test_##suite##_##name();                         \
    static Register reg_##suite##_##name(#suite, #name, test_##suite##_##name); \
    static void test_##suite##_##name()

#define EXPECT(cond)                                                                  \
    do {                                                                              \
        if (!(cond)) throw Failure{std::string(__FILE__) + ":" + std::to_string(__LINE__) + ": " #cond}; \
    } while (0)

#define EXPECT_THROWS(expr)                                                                   \
    do {                                                                                      \
        bool thrown = false;                                                                  \
        try {                                                                                 \
            expr;                                                                             \
        } catch (const cellgen::Error&) {                                                     \
            thrown = true;                                                                    \
        }                                                                                     \
        if (!thrown) throw Failure{std::string(__FILE__) + ":" + std::to_string(__LINE__) + ": no error from " #expr}; \
    } while (0)
