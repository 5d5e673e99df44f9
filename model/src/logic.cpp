// ----------------------------------------------------------------------------
// logic.cpp : Verilated gondo_logic behind a plain interface
// ----------------------------------------------------------------------------
#include "logic.hpp"

#include "Vgondo_logic.h"
#include "verilated.h"

#include <bitset>

namespace gondo::model {

const char* state_name(int code) {
    static const char* const kNames[] = {"IDLE",    "BIAS",    "START", "SEARCH",
                                         "PRESET",  "NORMALISE", "RESTART", "HOLD",
                                         "ACQUIRE", "TRACK",   "FAILED"};
    return code >= 0 && code <= 10 ? kNames[code] : "UNKNOWN";
}

Status Status::decode(int word) {
    Status s;
    s.state = word & 0xF;
    s.gear = (word >> 4) & 0x3;
    s.tracking = (word >> 6) & 1;
    s.locked = (word >> 7) & 1;
    s.cal_failed = (word >> 8) & 1;
    s.restarts = (word >> 9) & 0x3;
    s.slip = (word >> 11) & 1;
    return s;
}

struct Logic::Verilated {
    VerilatedContext context;
    Vgondo_logic top{&context};
};

Logic::Logic() : impl_(std::make_unique<Verilated>()) {
    Vgondo_logic& t = impl_->top;
    t.ref_clk = 0;
    t.div_clk = 0;
    t.rst_n = 1;
    t.early = 0;
    t.div_q = 0;
    t.reg_address = reg::kStatus;
    t.reg_write_data = 0;
    t.reg_write = 0;
    t.eval();
}

Logic::~Logic() { impl_->top.final(); }

void Logic::reset() {
    Vgondo_logic& t = impl_->top;
    t.ref_clk = 0;
    t.div_clk = 0;
    t.rst_n = 0;
    t.eval();
    t.rst_n = 1;
    t.eval();
}

void Logic::set_ref_clk(bool level) { impl_->top.ref_clk = level; }
void Logic::set_div_clk(bool level) { impl_->top.div_clk = level; }
void Logic::set_early(bool level) { impl_->top.early = level; }
void Logic::set_div_q(bool level) { impl_->top.div_q = level; }

void Logic::set_register_port(int address, int data, bool write) {
    Vgondo_logic& t = impl_->top;
    t.reg_address = static_cast<CData>(address & 0xF);
    t.reg_write_data = static_cast<SData>(data & 0xFFFF);
    t.reg_write = write;
}

void Logic::eval() { impl_->top.eval(); }

Codes Logic::codes() const {
    const Vgondo_logic& t = impl_->top;
    Codes c;
    c.power_down = t.power_down;
    c.dco_enable = t.dco_enable;
    c.bypass = t.bypass;
    c.div_reset = t.div_reset;
    c.coarse = t.coarse;
    c.fine = t.fine;
    c.fine_segments = t.fine_segments;
    c.dither = t.dither;
    c.dither_units = static_cast<int>(std::bitset<32>(t.dither).count());
    c.tracking = t.tracking;
    c.locked = t.locked;
    c.cal_failed = t.cal_failed;
    return c;
}

int Logic::read_data() const { return impl_->top.reg_read_data; }

}  // namespace gondo::model
