// ----------------------------------------------------------------------------
// bank.hpp : bank units switching on and off at their own delays
// ----------------------------------------------------------------------------
#pragma once

#include "fit.hpp"

#include <array>
#include <cstdint>
#include <vector>

namespace gondo::model {

// Unit weights in code LSB, in the bit order of the drive word
const std::vector<int>& coarse_weights();
const std::vector<int>& fine_weights();     // b0..b6, then 15 segments of 128
const std::vector<int>& dither_weights();

// Fine drive word: fine[6:0], then fine_segments from bit 7
std::uint32_t fine_word(int fine, int fine_segments);

// A change of the drive word at t switches the units that turn on at
// t + delay_on and those that turn off at t + delay_off. The code in effect
// is the sum of the weights of the units that are on.
class Bank {
public:
    // Units of `word` are in effect from the start
    Bank(const std::vector<int>& weights, const BankDelays& delays, std::uint32_t word);

    void drive(std::uint32_t word, double time);

    // Earliest pending switching moment, infinity when none
    double next_moment() const;

    // Switches every unit due at or before `time`
    void advance(double time);

    int code() const { return code_; }
    std::uint32_t driven() const { return driven_; }

private:
    struct Switching {
        double moment;
        std::uint32_t units;
        bool on;
        std::uint64_t order;    // drive change it belongs to
    };

    void check(std::uint32_t word) const;
    void sum();

    std::vector<int> weights_;
    BankDelays delays_;
    std::uint32_t driven_ = 0;
    std::uint32_t on_ = 0;
    int code_ = 0;
    std::uint64_t changes_ = 0;

    // A unit driven again before its earlier switching is due keeps the
    // later drive, so each unit remembers the change it last took.
    std::array<std::uint64_t, 32> taken_{};
    std::vector<Switching> pending_;   // in moment order
};

}  // namespace gondo::model
