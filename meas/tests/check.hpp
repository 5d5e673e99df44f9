// ----------------------------------------------------------------------------
// check.hpp : minimal test harness
// ----------------------------------------------------------------------------
#pragma once

#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace gondo::test {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& cases() {
    static std::vector<Case> all;
    return all;
}

inline int& failures() {
    static int count = 0;
    return count;
}

// Command-line words after the program name, for tests that need a path.
inline std::vector<std::string>& args() {
    static std::vector<std::string> words;
    return words;
}

struct Registrar {
    Registrar(const char* name, void (*body)()) { cases().push_back({name, body}); }
};

inline void fail(const char* file, int line, const std::string& what) {
    ++failures();
    std::cerr << file << ":" << line << ": FAILED: " << what << "\n";
}

}  // namespace gondo::test

#define TEST(name)                                                       \
    static void name();                                                  \
    static gondo::test::Registrar name##_registrar(#name, &name);        \
    static void name()

#define CHECK(cond)                                                      \
    do {                                                                 \
        if (!(cond)) gondo::test::fail(__FILE__, __LINE__, #cond);       \
    } while (0)

// |actual - expected| <= tol, printing both numbers when it is not.
#define CHECK_NEAR(actual, expected, tol)                                          \
    do {                                                                           \
        double a_ = (actual), e_ = (expected), t_ = (tol);                         \
        if (!(std::fabs(a_ - e_) <= t_))                                           \
            gondo::test::fail(__FILE__, __LINE__,                                  \
                              std::string(#actual) + " = " + std::to_string(a_) +  \
                                  ", expected " + std::to_string(e_) + " +- " +    \
                                  std::to_string(t_));                             \
    } while (0)

// `expr` throws ExceptionType whose message contains `text`.
#define CHECK_THROWS(ExceptionType, expr, text)                                         \
    do {                                                                                \
        bool thrown_ = false;                                                           \
        try {                                                                           \
            (void)(expr);                                                               \
        } catch (const ExceptionType& e_) {                                             \
            thrown_ = true;                                                             \
            if (std::string(e_.what()).find(text) == std::string::npos)                 \
                gondo::test::fail(__FILE__, __LINE__,                                   \
                                  std::string("message '") + e_.what() +               \
                                      "' lacks '" + (text) + "'");                      \
        }                                                                               \
        if (!thrown_)                                                                   \
            gondo::test::fail(__FILE__, __LINE__, "no " #ExceptionType " from " #expr); \
    } while (0)
