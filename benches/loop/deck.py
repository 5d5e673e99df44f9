# ----------------------------------------------------------------------------
# deck.py : loop deck writer and logic node names
# ----------------------------------------------------------------------------

import string

from settings import (CODE_NODES, COSIM, DECK, DRIVEN_NODES, DRIVER_EDGE,
                      DRIVER_OHMS, INPUT_NODES, KICK_BAND, KICK_CURRENT,
                      KICK_TICK, KICK_WIDTH, REGISTER_NODES, ROOT,
                      TAIL_CURRENT, TRACE_WIDTHS, WAVES, fail)
from sources import pwl_points
from behavioural.fitted import FitError, fitted_top  # benches/ is on the path


def wrap(items, prefix="+ ", width=12):
    return "\n".join(prefix + " ".join(items[i:i + width])
                     for i in range(0, len(items), width))


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def cosim_ports(kind):
    """Port names and widths in the order the d_cosim shim takes them."""
    ports = []
    header = COSIM.parent / "_obj_dir" / f"{kind}.h"
    if not header.exists():
        fail(f"{header.relative_to(ROOT)} is missing; run make first")
    for line in header.read_text().splitlines():
        if line.startswith("VL_DATA("):
            _, name, msb, lsb = line[len("VL_DATA("):].rstrip(")").split(",")
            ports.append((name, int(msb), int(lsb)))
    if not ports:
        fail(f"no ports in {header.name}")
    return ports


def output_node(port, bit):
    if port.startswith("codes_"):
        index = 28 * int(port[-1]) + bit
        if index < len(DRIVEN_NODES):
            return f"logic_{DRIVEN_NODES[index]}"
        return f"logic_flag{index}"
    if port.startswith("trace_"):
        return f"trace{port[-1]}_{bit}"
    fail(f"unknown logic output {port}")


def trace_nodes():
    return [f"trace{k}_{bit}" for k, width in enumerate(TRACE_WIDTHS)
            for bit in range(width)]


def kick_lines(half, ticks):
    """Start kick, armed by the tail gate as the tail current comes up."""
    gate = "v(xanalog.xdco.xcore.gate)"
    diode = "v(xanalog.vbias_dco)"
    return f"""\
* The simulator has no noise, so the symmetric pair is kicked once. A kick at
* dco_en rings down in about 2 ns, long before the tail conducts, and a kick
* after the tail has settled comes after the pair has started from numerical
* residue. The kick is armed as the tail gate comes within {KICK_BAND * 1e3:.0f} mV of the
* mirror diode, shortly before the pair reaches its start-up gain.
btail tail_near 0 v = (v(dco_en) > {half} && {gate} - {diode} < {KICK_BAND}) ? 1 : 0
akick_sense [tail_near] [tail_near_d] kick_sense
.model kick_sense adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
akick_high kick_high kick_pullup
.model kick_pullup d_pullup
akick_low kick_low kick_pulldown
.model kick_pulldown d_pulldown
akick_ready kick_high tail_near_d kick_low kick_low kick_ready kick_ready_bar kick_latch
.model kick_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p
* The bridge sees the threshold one time step late at most, so the kick fires
* on a tick of a fixed grid to keep its time off the step sequence
aticks [kick_tick] kick_ticks
.model kick_ticks d_source input_file="{ticks}"
akick_armed kick_ready kick_tick kick_low kick_low kick_armed kick_armed_bar kick_latch
akick_width kick_armed kick_end kick_width
.model kick_width d_buffer rise_delay={KICK_WIDTH:.3e} fall_delay=1p
akick_pulse [kick_armed ~kick_end] kick_on kick_and
.model kick_and d_and rise_delay=1p fall_delay=1p
akick_bridge [kick_on] [kick_level] kick_bridge
.model kick_bridge dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p
gkick 0 xanalog.xp kick_level 0 {KICK_CURRENT}"""


def kick_ticks(path, stop):
    lines = ["* kick grid"]
    for k in range(1, int(stop / KICK_TICK) + 2):
        lines.append(f"{(k - 0.5) * KICK_TICK:.6e} 1s")
        lines.append(f"{k * KICK_TICK:.6e} 0s")
    path.write_text("\n".join(lines) + "\n")


def write_deck(run_dir, args, edges, stop, live=False):
    """The loop deck. A batch deck (the timing run) has the reference as a
    PWL source, the register port as a d_source file and its own .control
    block; in a live deck the reference is an external source and the
    register port a set of sources that the bench alters between halts of
    the libngspice run, with no .control block."""
    vdd = args.vdd
    half = vdd / 2
    logic_outputs = [output_node(name, bit)
                     for name, msb, lsb in cosim_ports("outputs")
                     for bit in range(msb, lsb - 1, -1)]
    (name, msb, lsb), = cosim_ports("inputs")
    if msb - lsb + 1 != len(INPUT_NODES):
        fail(f"the logic takes {msb - lsb + 1} input bits, the deck drives "
             f"{len(INPUT_NODES)}")
    logic_inputs = [INPUT_NODES[bit] for bit in range(msb, lsb - 1, -1)]
    if args.behavioural:
        cells = f".include {ROOT}/benches/behavioural/analog_behavioural.sp"
        top = "analog_behavioural"
        # The stand-in's sampler holds from each reference edge's middle
        if live:
            kick = "vwindow ref_window 0 dc 0 external"
        else:
            kick = ("vwindow ref_window 0 pwl("
                    + pwl_points([e + 50e-12 for e in edges], 0, 1, 1e-12, 5e-9) + ")")
        traced = trace_nodes()
        waves = list(WAVES)
    elif args.fitted:
        try:
            fitted_top(args.fitted, args.coarse, run_dir / "analog_fitted.sp")
        except FitError as error:
            fail(f"fitted top: {error}")
        cells = (f".include {args.netlist}\n"
                 f".include {run_dir / 'analog_fitted.sp'}")
        top = "analog_fitted"
        kick = ""
        traced = trace_nodes()
        waves = list(WAVES)
    else:
        cells = (f".include {args.netlist}\n"
                 f".include {ROOT}/analog/dco.sp\n"
                 f".include {ROOT}/analog/gondo_analog.sp")
        top = "gondo_analog"
        kick = kick_lines(half, run_dir / "kick_ticks.txt")
        kick_ticks(run_dir / "kick_ticks.txt", stop)
        traced = trace_nodes() + ["kick_on"]
        waves = WAVES + [TAIL_CURRENT]
    resistors = [f"rdrive_{node} drive_{node} {node} {DRIVER_OHMS}"
                 for node in DRIVEN_NODES]
    if live:
        ref_source = "vref   ref_source  0  dc 0 external"
        sources = [f"vport_{node} port_{node} 0 dc 0" for node in REGISTER_NODES]
        register_source = "\n".join(sources) + (
            f"\naregisters [{' '.join('port_' + node for node in REGISTER_NODES)}] "
            f"[{' '.join(REGISTER_NODES)}] to_logic")
        control = ""
    else:
        ref_source = f"vref   ref_source  0  pwl({pwl_points(edges, vdd, 0, 100e-12, 4.9e-9)})"
        register_source = (f"aregisters [{' '.join(REGISTER_NODES)}] register_source\n"
                           '.model register_source d_source input_file="registers.txt"')
        control = "\n".join([
            ".control", "run", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"wrdata waves.txt {' '.join(waves)}",
            f"eprvcd {' '.join(traced)} > trace.vcd", ".endc"])
    fields = {
        "header": f".include {args.header}" if args.header else "",
        "cells": cells,
        "root": ROOT,
        "vdd": f"{vdd}",
        "half": f"{half}",
        "ref_source": ref_source,
        "code_nodes": wrap(CODE_NODES),
        "top": top,
        "kick": kick,
        "logic_outputs": " ".join(logic_outputs),
        "logic_inputs": " ".join(logic_inputs),
        "register_source": register_source,
        "cosim": COSIM,
        "bridged_digital": " ".join(f"logic_{node}" for node in DRIVEN_NODES),
        "bridged_drive": " ".join(f"drive_{node}" for node in DRIVEN_NODES),
        "driver_edge": f"{DRIVER_EDGE:.3e}",
        "driver_resistors": "\n".join(resistors),
        "stop": f"{stop:.6e}",
        "saves": " ".join(waves + ["v(early)"]),
        "control": control,
    }
    text = string.Template(DECK.read_text()).substitute(fields)
    (run_dir / "deck.sp").write_text(text)
    write_spiceinit(run_dir)
    return text, traced, waves


def write_spiceinit(run_dir):
    """One thread a run, and the kit's own compatibility settings."""
    (run_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
