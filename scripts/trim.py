#!/usr/bin/env python3
"""make trim: the trim state machine through d_cosim on the whole ts_dac, typical corner, one
mismatch sample, then the stored codes, flags and DNL at each carry."""

import argparse
import glob
import os
import resource
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
CELLS = ["ts_lshift", "ts_bias", "ts_array", "ts_trimdac", "ts_cell", "ts_driver", "ts_sense",
         "ts_preamp", "ts_latch"]


def spice_options():
    """The simulator options of the sign-off configuration, so both runs simulate alike."""
    with open(os.path.join(ROOT, "signoff", "tick_steer.toml"), "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def header(seed):
    lines = [f"* tick-steer trim at tt, 3.3 V, 27 C, mismatch seed {seed}"]
    for library, section in (("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
                             ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch")):
        lines.append(f".lib {os.path.join(MODELS, library)} {section}")
    lines += [f".option seed={seed} {spice_options()}", ".temp 27", ".param vdd=3.3", ".param dvdd=1.2"]
    lines += [f".include {os.path.join(ROOT, 'spice', cell + '.spice')}" for cell in CELLS]
    lines.append(f".include {os.path.join(KIT, 'libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--range", choices=("hi", "lo"), required=True)
    args = parser.parse_args()

    folder = os.path.join(ROOT, "build", f"trim_{args.range}_seed{args.seed}")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    stimulus = os.path.join(ROOT, "build", "stimulus")
    shutil.copy(os.path.join(stimulus, f"trim_{args.range}.vec"), os.path.join(folder, "trim.vec"))
    shutil.copy(os.path.join(stimulus, f"trim_{args.range}_schedule.txt"),
                os.path.join(folder, "trim_schedule.txt"))
    duration = measure.read_schedule(os.path.join(folder, "trim_schedule.txt"))[-1][0] + 100e-9

    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in sorted(glob.glob(os.path.join(OSDI, "*.osdi"))):
            handle.write(f"osdi {model}\n")
    # the bench's includes and a private copy of the logic, so a rebuild cannot pull it from the run
    shutil.copy(os.path.join(ROOT, "build", "ts_logic_cosim.so"), os.path.join(folder, "ts_logic_cosim.so"))

    def local(text):
        text = text.replace("$ROOT/build/ts_logic_cosim.so", os.path.join(folder, "ts_logic_cosim.so"))
        return text.replace("$ROOT/benches/", folder + "/").replace("$ROOT", ROOT)

    for include in glob.glob(os.path.join(ROOT, "benches", "*.inc")):
        with open(include) as source, open(os.path.join(folder, os.path.basename(include)), "w") as copy:
            copy.write(local(source.read()))
    with open(os.path.join(ROOT, "benches", "trim.sp")) as handle:
        bench = local(handle.read()).splitlines()[1:]
    with open(os.path.join(folder, "trim.sp"), "w") as handle:
        handle.write("\n".join(header(args.seed) + [f".csparam tstop={duration:.4e}"] + bench) + "\n")

    print(f"make trim SEED={args.seed} RANGE={args.range}: ngspice in {os.path.relpath(folder, ROOT)}")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        print(f"ngspice failed (exit {result.returncode}); see {os.path.join(folder, 'run.log')}")
        return 1
    try:
        measure.trim_bench(folder, folder)
    except measure.MeasureError as error:
        print(f"trim read-back failed: {error}")
        return 1
    print(f"CPU time of the simulation: {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
