# ------------------------------------------------------------------------------
# plots.py : datasheet curves from the last signoff run
# ------------------------------------------------------------------------------
"""Draw the datasheet's curves in doc/ from build/signoff/walltowall_cp/spec and,
for the closed loop, build/signoff/pll_top/spec.

Run `make plots` after `make test`; the figures are those of that run.
"""
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from walltowall.figures import ZERO_ERROR_NS, chain_cycles, chain_gains  # noqa: E402
from walltowall.post import chain_runs  # noqa: E402
from walltowall.waveform import read_table  # noqa: E402

RUN = Path("build/signoff/walltowall_cp/spec")
LOOP_RUN = Path("build/signoff/pll_top/spec")
OUT = Path("doc")
CORNERS = ["tt", "slow", "slow_cold", "fast"]


def sources():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        vcp, table = read_table(RUN / "sources" / corner / "sources.dat", ["iup", "idn"])
        line, = axes[0].plot(vcp, table["iup"] * 1e6, label=f"{corner} I_UP")
        axes[0].plot(vcp, table["idn"] * 1e6, "--", color=line.get_color(), label=f"{corner} I_DN")
        icp = 0.5 * (np.interp(vcp.mean(), vcp, table["iup"]) + np.interp(vcp.mean(), vcp, table["idn"]))
        axes[1].plot(vcp, 100 * (table["iup"] - table["idn"]) / icp, label=corner)
    axes[0].set(xlabel="VCP (V)", ylabel="current (uA)", title="I_UP and I_DN")
    axes[1].set(xlabel="VCP (V)", ylabel="(I_UP - I_DN) / ICP (%)", title="systematic mismatch")
    axes[1].axhline(2, color="grey", lw=0.8)
    axes[1].axhline(-2, color="grey", lw=0.8)
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "sources.png", dpi=80)


def chain():
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for offset, corner in zip((-0.06, -0.02, 0.02, 0.06), CORNERS):
        errors, gains = [], []
        for run in chain_runs(RUN / "chain" / corner).values():
            run_errors, run_charges = chain_cycles(*run)
            _, run_gains = chain_gains(run_errors, run_charges)
            errors += [error for error in run_errors if abs(error) >= ZERO_ERROR_NS]
            gains += list(run_gains)
        # step sizes on a symmetric log axis, corners side by side
        position = np.sign(errors) * (np.log10(np.abs(errors)) + 2)
        axis.plot(position + offset, gains, "o", ms=3, label=corner)
    for limit in (95, 105):
        axis.axhline(limit, color="grey", lw=0.8)
    ticks = [-2.7, -2, -1, 1, 2, 2.7]
    axis.set_xticks(ticks, ["-5", "-1", "-0.1", "0.1", "1", "5"])
    axis.set(xlabel="phase error (ns)", ylabel="gain (fC/ns)", title="charge per cycle over phase error",
             ylim=(93, 107))
    axis.legend(fontsize=7, ncol=4)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "chain.png", dpi=80)


def charge():
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        folder = RUN / "chain" / corner
        errors, charges = chain_cycles(*chain_runs(folder)[str(folder / "chain_mid.dat")])
        axis.plot(errors, charges, "o", ms=3, label=corner)
    axis.set(xlabel="phase error, REF leading (ns)", ylabel="charge per cycle (fC)",
             title="charge per cycle over phase error, VCP = VDD/2")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "charge.png", dpi=80)


def model():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        record = json.loads((RUN / "model" / corner / "model.json").read_text())
        line, = axes[0].plot(record["vcp_v"], record["offset_ps"], "o-", ms=3, label=corner)
        axes[1].plot(record["vcp_v"], record["charge_model_fc"], "o-", ms=3,
                     color=line.get_color(), label=f"{corner} model")
        axes[1].plot(record["vcp_v"], record["charge_transistor_fc"], "x--", ms=5,
                     color=line.get_color(), label=f"{corner} transistors")
    axes[0].set(xlabel="VCP (V)", ylabel="offset (ps)", title="static phase offset (model)")
    axes[1].set(xlabel="VCP (V)", ylabel="charge per cycle (fC)",
                title="net charge at zero phase error")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "model.png", dpi=80)


def loop():
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        record = json.loads((LOOP_RUN / "loop" / corner / "loop.json").read_text())
        line, = axes[0].plot(record["vcp_v"], record["f_mhz"], "o-", ms=3, label=corner)
        step = record["step"]
        skipped = len(step["error_ns"]) - len(step["model_ns"])
        cycles = np.arange(len(step["error_ns"])) - skipped
        axes[1].plot(cycles, step["error_ns"], "x--", ms=5, color=line.get_color(),
                     label=f"{corner} transistors")
        axes[1].plot(cycles[skipped:], step["model_ns"], "o-", ms=3, color=line.get_color(),
                     label=f"{corner} model")
    axes[0].axhline(160, color="grey", lw=0.8)
    axes[0].set(xlabel="VCP (V)", ylabel="CLK (MHz)", title="VCO with its divider")
    axes[1].set(xlabel="REF cycle after the step", ylabel="phase error (ns)",
                title="5 ns REF step from lock")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=6, ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "pll.png", dpi=80)


if __name__ == "__main__":
    sources()
    chain()
    charge()
    model()
    loop()
