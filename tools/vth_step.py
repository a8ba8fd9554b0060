"""NMOS threshold step: the rising trip at tt, 1.8 V, with the kit's nfet_01v8 vth0
shifted by 0, +-15 and +-27 mV (the ss/ff and skewed-section offsets), and dTc/dVth.

Outside CI: python3 tools/vth_step.py [build/vth_step]
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
COMBINED = KIT / "libs.tech" / "combined"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
SHIFTS_MV = (-27, -15, 0, 15, 27)

MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header(shift_mv):
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / name}" for name in MODELS]
    lines += [".option seed=1", ".temp 27",
              f".param sw_vth0_sky130_fd_pr__nfet_01v8 = {shift_mv / 1000.0}"]
    return "\n".join(lines) + "\n"


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "vth_step").resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(out)
    netlist = out / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text()
                               for cell in ("ctscore", "sh", "schmitt"))
                       + f".include {CELLS}\n")
    sys.path.insert(0, str(ROOT / "benches"))
    import trip

    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    rises = {}
    for tsel in (0, 1):
        for shift in SHIFTS_MV:
            folder = out / f"shift{shift:+d}_tsel{tsel}"
            folder.mkdir(exist_ok=True)
            (folder / "header.spice").write_text(header(shift))
            os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
            os.environ["SIGNOFF_DIR"] = str(folder)
            bench = trip.Bench()
            rises[(shift, tsel)] = bench.rising(1.8, tsel, *trip.WINDOW[tsel])
    for tsel in (0, 1):
        for shift in SHIFTS_MV:
            print(f"rise_t{tsel}_shift{shift:+d}mv_c = {rises[(shift, tsel)]:.2f}")
        slope = (rises[(27, tsel)] - rises[(-27, tsel)]) / 54.0
        print(f"dtc_dvth_t{tsel}_c_per_mv = {slope:.3f}")


if __name__ == "__main__":
    main()
