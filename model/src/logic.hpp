// ----------------------------------------------------------------------------
// logic.hpp : Verilated gondo_logic behind a plain interface
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <memory>

namespace gondo::model {

// Register addresses and STATUS fields of gondo_logic
namespace reg {
constexpr int kControl = 0;
constexpr int kCoarse = 1;
constexpr int kFine = 2;
constexpr int kFraction = 3;
constexpr int kGain = 4;
constexpr int kPresetGain = 5;
constexpr int kBeta = 6;
constexpr int kBiasCycles = 7;
constexpr int kStartCycles = 8;
constexpr int kHoldCycles = 9;
constexpr int kGear0 = 10;
constexpr int kStatus = 14;
constexpr int kReadback = 15;

constexpr int kRun = 1 << 0;
constexpr int kStoredGain = 1 << 1;
constexpr int kBandOverride = 1 << 2;
constexpr int kFineOverride = 1 << 3;
constexpr int kTrackOnly = 1 << 4;
constexpr int kReadbackShift = 8;
}  // namespace reg

// Sequencer state codes
enum class State : int {
    idle = 0,
    bias = 1,
    start = 2,
    search = 3,
    preset = 4,
    normalise = 5,
    restart = 6,
    hold = 7,
    acquire = 8,
    track = 9,
    failed = 10,
};

const char* state_name(int code);

struct Status {
    int state = 0;
    int gear = 0;
    bool tracking = false;
    bool locked = false;
    bool cal_failed = false;
    int restarts = 0;
    bool slip = false;

    static Status decode(int word);
};

// Outputs that reach the analog blocks
struct Codes {
    bool power_down = true;
    bool dco_enable = false;
    bool bypass = false;
    bool div_reset = true;
    int coarse = 0;
    int fine = 0;
    int fine_segments = 0;       // thermometer of fine[10:7], one bit a segment
    std::uint32_t dither = 0;    // one bit a unit
    int dither_units = 0;
    bool tracking = false;
    bool locked = false;
    bool cal_failed = false;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // rst_n low, then high, with every clock low
    void reset();

    void set_ref_clk(bool level);
    void set_div_clk(bool level);
    void set_early(bool level);
    void set_div_q(bool level);
    void set_register_port(int address, int data, bool write);
    void eval();

    Codes codes() const;
    int read_data() const;

private:
    struct Verilated;
    std::unique_ptr<Verilated> impl_;
};

}  // namespace gondo::model
