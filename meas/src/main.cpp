// ----------------------------------------------------------------------------
// main.cpp : gondo_meas entry point
// ----------------------------------------------------------------------------
#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv) {
    std::vector<std::string> args(argv + 1, argv + argc);
    return gondo::meas::run_cli(args, std::cout, std::cerr);
}
