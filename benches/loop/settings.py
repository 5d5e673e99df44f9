# ----------------------------------------------------------------------------
# settings.py : loop bench constants, register map and messages
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import bank_codes  # noqa: E402
DECK = ROOT / "benches" / "loop" / "loop_deck.sp"
MODEL_STAGE = ROOT / "benches" / "model" / "model_stage.py"
MEAS = ROOT / "build" / "meas" / "gondo_meas"
COSIM = ROOT / "build" / "cosim" / "loop_cosim.so"
MODEL = ROOT / "build" / "model" / "gondo_model"

# ----------------------------------------------------------------------------
# Loop settings
# ----------------------------------------------------------------------------
REF_PERIOD    = 10e-9
F_TARGET      = 1.6e9
DIVIDE_RATIO  = 16
FRAC_ONE      = 4096          # integral word LSB in fraction counts
BETA          = 9.5e3         # tracking proportional step, Hz
# The DCO is off in BIAS. In the tt loop run of the CI of e49715e the supply
# current settled about 85 ns after the power-down released.
BIAS_CYCLES   = 10
# START is never written: the run takes the register's reset value, so that a
# wrong reset value is simulated. A shorter START left the tail gate off its
# final level when the bypass opened, and the filter then carried that
# residue through the preset segments. START_RESET tells the bench where to
# write the start codes and when to look for HOLD, and a START that ends
# before START_RESET cycles fails the bench.
START_RESET   = 50
# The live run starts at the COARSE and FINE reset codes and writes the start
# codes BAND_LEAD cycles before START ends. The band then steps while the
# bypass is closed, where the coarse off-nodes and the bias settle in about
# 30 ns, and RESTART loads the fine code as the bypass opens.
RESET_CODES   = (16, 1024)
BAND_LEAD     = 15
PRESET_HOLD   = 12            # open-loop cycles fitted in each preset segment
PRESET_SKIP   = 20e-9         # tank settling after a code step, before the fit
CLOSE_FIT     = 4             # cycles fitted at the preset, and after the step
LIVE_CYCLES   = 1000          # reference edges laid out for the live run
PROGRESS_CYCLES = 50
HOLD_FOREVER  = 0xffff
PRESET_ROUNDS = 3
WIDE_STEP     = 64            # fine codes between a preset pair's segments
PRESET_REACH  = 0.25          # of the pair's span, beyond it
CLOSED_HOLD   = 2             # HOLD_CYCLES written to end the hold
# The loop slews about 0.06 ps a cycle on its proportional step, and the
# integral winds up while it slews, so the settling grows faster than the
# start error. 4 ps is twice the flip-point clause, so a loop that does not
# pull in fails it. At tt with START 50 the first flip comes after 65
# cycles and the loop settles after 95 (the first cycle from which every
# window meets every clause), and the verdict needs a 100-cycle window and
# END_WINDOWS end windows after that: 95 + 100 + 30 = 225.
TRACK_CYCLES  = 225
START_ERROR   = 4e-12         # divided edge later than the flip point at closure
LAST          = 100           # cycles of each judged window
# Every window ending in the run's last END_WINDOWS cycles must meet every
# clause, so that the verdict does not hang on the cycle at which the run
# stops; a stationary window's fitted drift scatters by about 0.0009 ps a
# cycle at tt, under half its clause
END_WINDOWS   = 30
# At ss and ff the whole transistor loop would take over 30 minutes, so a
# settling run with the fitted behavioural DCO and divider, and TEN_CYCLES
# on transistors closed at the flip point, serve in its place
TEN_CYCLES    = 10
SETTLING_CYCLES = 300
# After the ten cycles a phase step is pulled in at PULL_GAIN times the
# tracking Kp, so that the slew (about 0.18 ps a cycle) stands well above
# the 0.25 ps scatter of a divided edge and the first flip comes within
# about 17 cycles; the model repeats the step at the same gain
PULL_ERROR    = 3e-12
PULL_GAIN     = 3
PULL_CYCLES   = 30
GAIN_MAX      = 4095          # GAIN register, 12 bits
# The model repeats the pull-in at the same step in hertz on its own dither
# unit, which lies up to 9% below the transistor LSB (0.91 LSB at ss), so the
# pull-in's step stays 12% below the register's top for both to hold it
PULL_KP_MAX   = 3600
MODEL_STEP_CYCLES = 1000      # the model's step runs 200 cycles at least
TIMING_CYCLES = 20
TIMING_CODES  = RESET_CODES
BEHAVIOURAL_CODES = (20, 316) # 1.6 GHz in the phase-domain stand-in

# Lock clauses over the last LAST cycles
TE_BAND       = 1e-12         # about the mean
WORD_MOVE     = 1.0           # integral word, LSB
PRESET_BAND   = 0.5           # preset against the code held, LSB
FLIP_BAND     = 2e-12         # mean against the sampler flip point
DRIFT_LIMIT   = 0.002e-12     # fitted drift, s a cycle

# Wall seconds a simulated nanosecond of the live loop run at tt, for the
# progress lines only: about 1 s in tracking, where the bank codes switch
# every cycle, and about 0.45 s open loop, on an otherwise quiet machine.
WALL_PER_NS   = 1.0

# sky130_fd_sc_hd__buf_2 driving a bank input, from the tt Liberty tables
# (slope of the 20-80% transition against load, and the unloaded edge). The
# resistor gives the output resistance and the bridge edge the intrinsic one.
DRIVER_OHMS   = 2500
DRIVER_EDGE   = 30e-12

# Kick into xp once the tail gate is within KICK_BAND of the mirror diode,
# on the next tick of a KICK_TICK grid
KICK_BAND     = 150e-3
KICK_TICK     = 1e-9
KICK_CURRENT  = 1e-3
KICK_WIDTH    = 200e-12

# Register map and sequencer states
CONTROL, COARSE, FINE, FRACTION, GAIN = 0, 1, 2, 3, 4
BIAS_REGISTER, HOLD_REGISTER, STATUS = 7, 9, 14
RUN, STORED_GAIN, BAND_OVERRIDE, FINE_OVERRIDE, TRACK_ONLY = 1, 2, 4, 8, 16
START_STATE, HOLD_STATE, TRACK_STATE = 2, 7, 9
SETTLE_FIELD = 30 << 8        # reset values of the fields that share
NORM_FIELD = 1 << 12          # the COARSE and FINE registers
SLIP_SEEN = 1 << 11
LOCKED_FLAG = 1 << 7

# Logic outputs in d_cosim bit order
CODE_NODES = bank_codes.CODE_PINS
CONTROL_NODES = ["pd", "dco_en", "bypass", "div_rst"]
DRIVEN_NODES = CODE_NODES + CONTROL_NODES
REGISTER_NODES = (["reg_write"] + [f"reg_address{k}" for k in range(4)]
                  + [f"reg_data{k}" for k in range(16)])
INPUT_NODES = ["ref_d", "rst_d", "early_d", "div_clk_d", "div_q_d"] + REGISTER_NODES
TRACE_WIDTHS = (27, 25)
WAVES = ["v(ref_clk)", "v(xanalog.div_p)", "v(xanalog.div_n)", "v(clk_out)", "i(vdd)"]
# Drain current of the DCO tail, saved from the device itself so that no
# element is added to the circuit; the transistor top only
TAIL_CURRENT = "@m.xanalog.xdco.xcore.xmtail.msky130_fd_pr__pfet_01v8[id]"
REF_RISE, REF_WIDTH = 100e-12, 4.9e-9


def fail(message):
    print(f"loop_bench: {message}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"loop_bench: {message}", file=sys.stderr, flush=True)
