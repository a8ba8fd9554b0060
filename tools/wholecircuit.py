"""The two ways a whole-circuit deck runs the sequencer.

Co-simulated (function): top/spelter_trip.spice's spelter_trip_cosim, whose
sequencer is the synthesised gate netlist with the kit's Verilog cell models in
ngspice's d_cosim (Icarus, build/seq/seq_cosim.vvp, built by make), behind adc
and dac bridges; with no transistor flip-flops the deck runs at ngspice's
default tolerances.

Transistors (supply current): spelter_trip, whose sequencer is the `seq` cell
of the netlist that signoff gives (the routed netlist), under the settings the
kit's flip-flops need to hold their state in ngspice.
"""

from pathlib import Path

import tripsearch as ts

ROOT = Path(__file__).resolve().parent.parent
COSIM_VVP = ROOT / "build" / "seq" / "seq_cosim.vvp"
TOP = ROOT / "top" / "spelter_trip.spice"
# supply ramp, clock and rst_n of benches/whole.sp and benches/power.sp, from
# the .param vdd and tsel of signoff's header
STIMULUS = ROOT / "benches" / "power_up.inc"

# the nets that the period check reads (tools/periods.py), under xtop
SEQUENCER_PROBES = ("v(xtop.reset) v(xtop.sample) v(xtop.clear) "
                    "v(xtop.xfront.samplep) v(xtop.xfront.clearp)")
SEQUENCER_NAMES = ["reset", "sample", "clear", "samplep", "clearp"]
# the vectors of whole_trace.txt, as benches/whole.sp and benches/power.sp write it
WHOLE_TRACE = ["ovt", "valid", "vdd", "idd"] + SEQUENCER_NAMES + ["vb", "vh"]

TRANSISTOR_OPTIONS = (
    "* the kit's flip-flops lose their state at looser tolerances, and under the\n"
    "* trapezoidal rule even at this one (a flop changed on a falling clock edge);\n"
    "* gear alone still let one slip at ff_hot, a 100 ns maximum step held it\n"
    ".option reltol=1e-5 method=gear\n")
TRANSISTOR_MAX_STEP = "100n"


def top(cosim):
    """Instance line of the top level, and the lines it needs."""
    if not cosim:
        return "xtop vdd 0 clk rst_n tsel ovt valid spelter_trip\n" + TRANSISTOR_OPTIONS
    if not COSIM_VVP.is_file():
        raise ts.SimError(f"{COSIM_VVP}: missing; make build compiles it")
    return ("xtop vdd 0 clk rst_n tsel ovt valid spelter_trip_cosim\n"
            "* the sequencer's gate netlist in Icarus; the front end runs at\n"
            "* ngspice's default tolerances\n"
            f'.model seq_gates d_cosim simulation="ivlng" sim_args=["{COSIM_VVP}"]\n')


def tran(step, stop, cosim):
    """The transient line: a maximum step only for the transistor flip-flops."""
    if cosim:
        return f"tran {step} {stop:.6e}\n"
    return f"tran {step} {stop:.6e} 0 {TRANSISTOR_MAX_STEP}\n"


def power_up_deck(title, header, netlist, cosim, probes, stop, trace, temp=None):
    """The circuit and stimulus of benches/whole.sp (cosim) or benches/power.sp,
    from signoff's header and netlist, at temp where given; probes go to trace."""
    return (
        f"{title}\n"
        f".include {header}\n"
        f".include {netlist}\n"
        f".include {TOP}\n"
        f".include {STIMULUS}\n"
        + (f".temp {temp}\n" if temp is not None else "")
        + top(cosim)
        + ".control\n"
        "set num_threads=1\n"
        f"save {probes}\n"
        + tran("0.25u", stop, cosim)
        + f"wrdata {trace} {probes}\n"
        ".endc\n"
        ".end\n"
    )
