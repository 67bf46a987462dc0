#!/usr/bin/env python3
"""Cold start of the behavioural model at typical, drawn as vtune, mid code and lock against time.

usage: plot_lock.py RUN_DIR OUTPUT.png

RUN_DIR must hold ilm_osc.osdi and pll_ctrl_cosim (make model builds them in build/model).
"""

import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
STOP = 25e-6
VDD = 1.2


def deck():
    port = ["psel", "penable", "pwrite"] + [f"paddr{bit}" for bit in range(7, -1, -1)] \
        + [f"pwdata{bit}" for bit in range(15, -1, -1)]
    read = [f"prdata{bit}" for bit in range(15, -1, -1)]
    pins = ["ref", "outi_p", "outi_n", "outq_p", "outq_n", "lock", "rst_n"] + port + read \
        + ["pready", "vcc", "vdd", "0"]
    lines = [
        "model cold start at typical",
        f".include {ROOT / 'model' / 'params' / 'typical.spice'}",
        f".include {ROOT / 'model' / 'ilmsubsampler_model.spice'}",
        "vvcc vcc 0 2.5",
        f"vvdd vdd 0 {VDD}",
        f"vrefsource refsource 0 pulse(0 {VDD} 0 100p 100p 1.15n 2.5n)",
        "rrefsource refsource ref 50",
        f"vrst rst_n 0 pwl(0 0 50n 0 51n {VDD})",
    ]
    lines += [f"v{pin} {pin} 0 0" for pin in port]
    lines += [
        "xdut " + " ".join(pins) + " ilmsubsampler_model",
        ".ic v(xdut.phase)=0",
        ".option interp",
        f".tran 5n {STOP} 0 200p",
        ".control",
        "pre_osdi ilm_osc.osdi",
        "set num_threads=1",
        "run",
        "wrdata lock_transient.txt v(xdut.vtune) v(xdut.mid_code) v(lock)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_columns(path, count):
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 * count:
            raise SystemExit(f"{path} line {number}: {len(fields)} fields, not {2 * count}")
        values = [float(field) for field in fields]
        columns[0].append(values[0])
        for index in range(count):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 100:
        raise SystemExit(f"{path}: only {len(columns[0])} points")
    return columns


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    run = pathlib.Path(sys.argv[1]).resolve()
    output = pathlib.Path(sys.argv[2]).resolve()
    for name in ("ilm_osc.osdi", "pll_ctrl_cosim"):
        if not (run / name).exists():
            raise SystemExit(f"{run / name} is missing (make model)")
    (run / "lock_transient.sp").write_text(deck())
    with open(run / "lock_transient.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lock_transient.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed, see {run / 'lock_transient.log'}")
    times, vtune, mid, lock = read_columns(run / "lock_transient.txt", 3)
    micro = [time * 1e6 for time in times]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                gridspec_kw={"height_ratios": [3, 2, 1]})
    axes[0].plot(micro, vtune, linewidth=0.8)
    axes[0].set_ylabel("vtune (V)")
    axes[1].plot(micro, mid, linewidth=0.8, color="tab:green")
    axes[1].set_ylabel("mid code")
    axes[2].plot(micro, lock, linewidth=0.8, color="tab:red")
    axes[2].set_ylabel("lock (V)")
    axes[2].set_xlabel("time after start (us)")
    axes[0].set_title("behavioural model, cold start at typical", fontsize=10)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.align_ylabels(axes)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    main()
