// ----------------------------------------------------------------------------
// check_main.cpp : test program entry point
// ----------------------------------------------------------------------------
#include "check.hpp"

int main(int argc, char** argv) {
    using namespace gondo::test;
    args().assign(argv + 1, argv + argc);
    for (const auto& c : cases()) {
        int before = failures();
        try {
            c.body();
        } catch (const std::exception& e) {
            fail(c.name.c_str(), 0, std::string("unexpected exception: ") + e.what());
        }
        std::cout << (failures() == before ? "ok   " : "FAIL ") << c.name << "\n";
    }
    std::cout << cases().size() << " cases, " << failures() << " failed checks\n";
    return failures() == 0 ? 0 : 1;
}
