// ----------------------------------------------------------------------------
// bank.cpp : bank units switching on and off at their own delays
// ----------------------------------------------------------------------------
#include "bank.hpp"

#include "error.hpp"

#include <algorithm>
#include <limits>

namespace gondo::model {

namespace {

constexpr int kFineBinaryBits = 7;
constexpr int kFineSegments = 15;
constexpr int kDitherUnits = 32;

std::vector<int> binary(int bits) {
    std::vector<int> weights;
    for (int bit = 0; bit < bits; ++bit) weights.push_back(1 << bit);
    return weights;
}

}  // namespace

const std::vector<int>& coarse_weights() {
    static const std::vector<int> weights = binary(5);
    return weights;
}

const std::vector<int>& fine_weights() {
    static const std::vector<int> weights = [] {
        std::vector<int> w = binary(kFineBinaryBits);
        w.insert(w.end(), kFineSegments, 1 << kFineBinaryBits);
        return w;
    }();
    return weights;
}

const std::vector<int>& dither_weights() {
    static const std::vector<int> weights(kDitherUnits, 1);
    return weights;
}

std::uint32_t fine_word(int fine, int fine_segments) {
    return (static_cast<std::uint32_t>(fine) & ((1u << kFineBinaryBits) - 1)) |
           (static_cast<std::uint32_t>(fine_segments) << kFineBinaryBits);
}

Bank::Bank(const std::vector<int>& weights, const BankDelays& delays, std::uint32_t word)
    : weights_(weights), delays_(delays) {
    if (weights_.empty() || weights_.size() > taken_.size())
        throw ModelError("a bank holds 1 to 32 units");
    check(word);
    driven_ = on_ = word;
    sum();
}

void Bank::check(std::uint32_t word) const {
    if (weights_.size() < 32 && (word >> weights_.size()) != 0)
        throw ModelError("bank drive word " + std::to_string(word) + " has more units than the bank");
}

void Bank::sum() {
    code_ = 0;
    for (std::size_t unit = 0; unit < weights_.size(); ++unit)
        if (on_ & (1u << unit)) code_ += weights_[unit];
}

void Bank::drive(std::uint32_t word, double time) {
    if (word == driven_) return;
    check(word);
    ++changes_;
    std::uint32_t turning_on = word & ~driven_, turning_off = driven_ & ~word;
    driven_ = word;
    for (Switching s : {Switching{time + delays_.on_s, turning_on, true, changes_},
                        Switching{time + delays_.off_s, turning_off, false, changes_}}) {
        if (s.units == 0) continue;
        auto after = std::upper_bound(pending_.begin(), pending_.end(), s.moment,
                                      [](double t, const Switching& p) { return t < p.moment; });
        pending_.insert(after, s);
    }
}

double Bank::next_moment() const {
    return pending_.empty() ? std::numeric_limits<double>::infinity() : pending_.front().moment;
}

void Bank::advance(double time) {
    std::size_t due = 0;
    for (; due < pending_.size() && pending_[due].moment <= time; ++due) {
        const Switching& s = pending_[due];
        for (std::size_t unit = 0; unit < weights_.size(); ++unit) {
            std::uint32_t bit = 1u << unit;
            if (!(s.units & bit) || taken_[unit] > s.order) continue;
            taken_[unit] = s.order;
            on_ = s.on ? on_ | bit : on_ & ~bit;
        }
    }
    pending_.erase(pending_.begin(), pending_.begin() + static_cast<std::ptrdiff_t>(due));
    sum();
}

}  // namespace gondo::model
