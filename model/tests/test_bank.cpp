// ----------------------------------------------------------------------------
// test_bank.cpp : bank units switching on and off at their own delays
// ----------------------------------------------------------------------------
#include "check.hpp"
#include "fit_text.hpp"

#include "bank.hpp"
#include "error.hpp"
#include "fit.hpp"
#include "loop.hpp"
#include "runs.hpp"

#include <cmath>
#include <limits>

using namespace gondo::model;

namespace {

constexpr double kEdge = 20e-9;
constexpr double kInf = std::numeric_limits<double>::infinity();

// Drive word of a fine code as the logic's pins give it
std::uint32_t fine_pins(int code) { return fine_word(code, (1 << (code >> 7)) - 1); }

struct Expected {
    double moment;
    int code;
};

// Drives `to` at kEdge from `from` and walks the bank through its moments
void check_change(const BankDelays& delays, int from, int to, const Expected& first,
                  const Expected& second) {
    Bank bank(fine_weights(), delays, fine_pins(from));
    CHECK(bank.code() == from);
    bank.drive(fine_pins(to), kEdge);
    CHECK(bank.code() == from);
    CHECK(bank.next_moment() == first.moment);

    bank.advance(std::nextafter(first.moment, 0.0));
    CHECK(bank.code() == from);
    bank.advance(first.moment);
    CHECK(bank.code() == first.code);
    CHECK(bank.next_moment() == second.moment);

    bank.advance(std::nextafter(second.moment, 0.0));
    CHECK(bank.code() == first.code);
    bank.advance(second.moment);
    CHECK(bank.code() == second.code);
    CHECK(bank.next_moment() == kInf);
}

// HOLD with the fine override at `from`, then a FINE write of `to`; the
// switching moments are returned against the logic's edge
struct Switched {
    double edge = 0;
    std::vector<BankCodes> after;
};

Switched loop_change(const std::string& delay_keys, int from, int to) {
    std::string keys = gondo::test::fit_keys();
    auto start = keys.find("fine_delay_on_s");
    auto end = keys.find("dither_delay_on_s");
    keys.replace(start, end - start, delay_keys);
    Fit fit = parse_fit(keys + gondo::test::fit_rows(), "carry.fit");
    LoopSettings settings;
    settings.keep_bank_history = true;
    Loop loop(fit, settings);
    write_field(loop, reg::kCoarse, 0x1F, 9);
    write_field(loop, reg::kFine, 0x7FF, from);
    loop.write_register(reg::kFraction, 0);
    loop.write_register(reg::kHoldCycles, 0xFFFF);
    loop.write_register(reg::kControl, reg::kRun | reg::kStoredGain | reg::kBandOverride |
                                           reg::kFineOverride);
    run_to_state(loop, State::hold, 4000, "carry");
    for (int n = 0; n < 10; ++n) loop.step();

    Switched s;
    write_field(loop, reg::kFine, 0x7FF, to);
    for (int n = 0; n < 8 && s.edge == 0; ++n)
        if (loop.step().codes.fine == to) s.edge = loop.last().t_ref;
    for (int n = 0; n < 4; ++n) loop.step();
    for (const BankCodes& b : loop.bank_history())
        if (b.time > s.edge) s.after.push_back(b);
    return s;
}

}  // namespace

// ============================================================================
// Bank alone
// ============================================================================
TEST(weights_of_the_banks) {
    CHECK(coarse_weights().size() == 5);
    CHECK(fine_weights().size() == 22);
    CHECK(dither_weights().size() == 32);
    int full = 0;
    for (int w : fine_weights()) full += w;
    CHECK(full == kFineMax);
    CHECK(fine_pins(1023) == 0x3FFFu);
    CHECK(fine_pins(1024) == 0x7F80u);
}

// 1023 to 1024: b0..b6 (127 LSB) turn off and the eighth segment (128 LSB)
// turns on
TEST(carry_up_on_before_off) {
    BankDelays delays{0.5e-9, 1.4e-9};
    check_change(delays, 1023, 1024, {kEdge + 0.5e-9, 1023 + 128}, {kEdge + 1.4e-9, 1024});
}

TEST(carry_up_off_before_on) {
    BankDelays delays{1.4e-9, 0.5e-9};
    check_change(delays, 1023, 1024, {kEdge + 0.5e-9, 1023 - 127}, {kEdge + 1.4e-9, 1024});
}

// 1024 to 1023: the segment turns off and b0..b6 turn on
TEST(carry_down_on_before_off) {
    BankDelays delays{0.5e-9, 1.4e-9};
    check_change(delays, 1024, 1023, {kEdge + 0.5e-9, 1024 + 127}, {kEdge + 1.4e-9, 1023});
}

TEST(carry_down_off_before_on) {
    BankDelays delays{1.4e-9, 0.5e-9};
    check_change(delays, 1024, 1023, {kEdge + 0.5e-9, 1024 - 128}, {kEdge + 1.4e-9, 1023});
}

TEST(equal_delays_step_once) {
    Bank bank(fine_weights(), {0.7e-9, 0.7e-9}, fine_pins(1023));
    bank.drive(fine_pins(1024), kEdge);
    bank.advance(kEdge + 0.7e-9);
    CHECK(bank.code() == 1024);
    CHECK(bank.next_moment() == kInf);
}

// A unit driven on, then off again before its slow turn-on is due, ends off
TEST(later_drive_wins) {
    Bank bank(dither_weights(), {1e-9, 0.1e-9}, 0xFFFFu);
    bank.drive(0x1FFFFu, kEdge);
    bank.drive(0xFFFFu, kEdge + 0.5e-9);
    bank.advance(kEdge + 0.6e-9);
    CHECK(bank.code() == 16);
    bank.advance(kEdge + 2e-9);
    CHECK(bank.code() == 16);
    CHECK(bank.next_moment() == kInf);
}

TEST(word_wider_than_the_bank_fails) {
    Bank bank(coarse_weights(), {0, 0}, 0);
    CHECK_THROWS(ModelError, bank.drive(1u << 5, kEdge), "more units than the bank");
}

// ============================================================================
// Through the logic's pins
// ============================================================================
TEST(loop_carry_on_before_off) {
    Switched up = loop_change("fine_delay_on_s = 0.5e-9\nfine_delay_off_s = 1.4e-9\n", 1023, 1024);
    CHECK(up.edge > 0);
    CHECK(up.after.size() >= 2);
    if (up.after.size() < 2) return;
    CHECK(up.after[0].time == up.edge + 0.5e-9);
    CHECK(up.after[0].fine == 1023 + 128);
    CHECK(up.after[1].time == up.edge + 1.4e-9);
    CHECK(up.after[1].fine == 1024);
    CHECK(up.after.back().fine == 1024 && up.after.back().coarse == 9);

    Switched down = loop_change("fine_delay_on_s = 0.5e-9\nfine_delay_off_s = 1.4e-9\n", 1024, 1023);
    CHECK(down.after.size() >= 2);
    if (down.after.size() < 2) return;
    CHECK(down.after[0].time == down.edge + 0.5e-9);
    CHECK(down.after[0].fine == 1024 + 127);
    CHECK(down.after[1].time == down.edge + 1.4e-9);
    CHECK(down.after[1].fine == 1023);
}

TEST(loop_carry_off_before_on) {
    Switched up = loop_change("fine_delay_on_s = 1.4e-9\nfine_delay_off_s = 0.5e-9\n", 1023, 1024);
    CHECK(up.after.size() >= 2);
    if (up.after.size() < 2) return;
    CHECK(up.after[0].time == up.edge + 0.5e-9);
    CHECK(up.after[0].fine == 1023 - 127);
    CHECK(up.after[1].time == up.edge + 1.4e-9);
    CHECK(up.after[1].fine == 1024);

    Switched down = loop_change("fine_delay_on_s = 1.4e-9\nfine_delay_off_s = 0.5e-9\n", 1024, 1023);
    CHECK(down.after.size() >= 2);
    if (down.after.size() < 2) return;
    CHECK(down.after[0].time == down.edge + 0.5e-9);
    CHECK(down.after[0].fine == 1024 - 128);
    CHECK(down.after[1].time == down.edge + 1.4e-9);
    CHECK(down.after[1].fine == 1023);
}
