#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet plots: channel, eye, training, bathtub, skew
# ==============================================================================
"""Writes the datasheet's plots.

    plots.py                                             doc/channel_loss.png
    plots.py eye EYE_CSV OUT [--title T] [--clock-ui X]  eye at the sampler input
    plots.py training TRACE OUT [--title T]              training sweep from link_model --trace
    plots.py bathtub FILE OUT [--title T]                margin scan from link_model --bathtub
    plots.py skew tt=FILE ss=FILE ff=FILE OUT            skew sweeps from link_model --skew-sweep

channel_loss.png comes from an AC run of the channel model made here. The eye
folds the far-end victim waveform of a lane run, which is the samplers'
input; pass the eye.csv that bench/lane.py wrote
(build/signoff/.../lane/CORNER/lane/eye.csv) and clk_phase_ui from the same
run, the trained sampling edge, both against the transmit clock.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CHANNEL_DECK = """channel S21 sweep
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_diodes.spice
.include {root}/channel/interposer.spice
vio  vio 0 1.8
vb   bias 0 0.9
vs   src bias dc 0 ac 1
rs   src a2 50
rt1a a1 bias 50
rt3a a3 bias 50
xch  a1 a2 a3 b1 b2 b3 vio interposer3
rl   b2 bias 50
rt1b b1 bias 50
rt3b b3 bias 50
.control
set wr_singlescale
set wr_vecnames
ac lin 400 10meg 4g
let s21_db = db(2 * v(b2))
let fext_db = db(2 * v(b1))
let next_db = db(2 * v(a1))
wrdata {out} s21_db fext_db next_db
.endc
.end
"""


def channel_loss():
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "s21.txt"
        deck = Path(work) / "s21.sp"
        deck.write_text(CHANNEL_DECK.format(root=ROOT, out=out, kit=KIT))
        subprocess.run(["ngspice", "-b", str(deck)], cwd=work, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        rows = [l.split() for l in out.read_text().splitlines()[1:] if l.strip()]
    freq_ghz = [float(r[0]) / 1e9 for r in rows]
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(freq_ghz, [float(r[1]) for r in rows], label="S21, victim")
    ax.plot(freq_ghz, [float(r[2]) for r in rows], label="far-end crosstalk")
    ax.plot(freq_ghz, [float(r[3]) for r in rows], label="near-end crosstalk")
    ax.axvline(0.6, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 50 ohm reference")
    ax.set_title("3 mm interposer trace with 150 fF pads (channel model)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(DOC / "channel_loss.png")


def eye(csv_path, out_path, title, clock_ui=None):
    traces = {}
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            traces.setdefault(row["trace"], []).append((float(row["phase_ui"]), float(row["voltage_v"])))
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for points in traces.values():
        ax.plot([p[0] for p in points], [p[1] for p in points], color="tab:blue", lw=0.5, alpha=0.6)
    if clock_ui is not None:
        ax.axvline(clock_ui, color="tab:red", lw=1.0, label="trained sampling edge")
        ax.legend(fontsize=8, loc="center")
    ax.set_xlabel("phase against the transmit clock (UI)")
    ax.set_ylabel("sampler input (V)")
    ax.set_title(title)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_path)


# ------------------------------------------------------------------------------
# link_model output
# ------------------------------------------------------------------------------

TAP_COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]
RUN_GAP_UI = 0.06  # the training rule's largest gap inside a passing run


def read_trace(path):
    """Swept settings (tap, code, phase_ui, passed) and the chosen one."""
    settings, chosen = [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            if words[0] == "chosen" and len(words) == 4:
                chosen = (int(words[1]), int(words[2]), float(words[3]))
            elif len(words) == 4 and words[3] in ("0", "1"):
                settings.append((int(words[0]), int(words[1]), float(words[2]), words[3] == "1"))
            else:
                raise ValueError
        except ValueError:
            sys.exit(f"{path}:{number}: not a trace line: {line.strip()}")
    if not settings or chosen is None:
        sys.exit(f"{path}: no swept setting or no chosen line")
    return settings, chosen


def passing_window(settings):
    """Widest run of passing phases on the 1 UI circle, as (start, width).

    A failing setting, or a gap wider than RUN_GAP_UI between neighbouring
    phases, ends a run, as in training.
    """
    ordered = sorted(settings, key=lambda s: (s[2], s[3]))
    count = len(ordered)
    if all(s[3] for s in ordered):
        gaps = [(ordered[(i + 1) % count][2] - ordered[i][2]) % 1.0 for i in range(count)]
        if max(gaps) <= RUN_GAP_UI:
            return 0.0, 1.0
    # start after a break so that no run is cut by the wrap
    def breaks_after(i):
        gap = (ordered[(i + 1) % count][2] - ordered[i][2]) % 1.0
        return not ordered[i][3] or not ordered[(i + 1) % count][3] or gap > RUN_GAP_UI
    first = next((i for i in range(count) if breaks_after(i)), count - 1) + 1
    best, run_start, run_width = None, None, 0.0
    for step in range(count):
        i = (first + step) % count
        if ordered[i][3]:
            if run_start is None:
                run_start, run_width = ordered[i][2], 0.0
            else:
                run_width += (ordered[i][2] - ordered[(i - 1) % count][2]) % 1.0
            if best is None or run_width > best[1]:
                best = (run_start, run_width)
        if breaks_after(i):
            run_start = None
    return best


def training(trace_path, out_path, title):
    settings, chosen = read_trace(trace_path)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    window = passing_window(settings)
    if window is not None:
        start, width = window
        label = f"passing window, {width:.2f} UI"
        for left, right in ([(start, start + width)] if start + width <= 1.0
                            else [(start, 1.0), (0.0, start + width - 1.0)]):
            ax.axvspan(left, right, color="tab:green", alpha=0.12, lw=0, label=label)
            label = None

    for tap in sorted({s[0] for s in settings}):
        colour = TAP_COLOURS[tap % 4]
        passed = [s for s in settings if s[0] == tap and s[3]]
        failed = [s for s in settings if s[0] == tap and not s[3]]
        ax.scatter([s[2] for s in passed], [s[1] for s in passed], s=14, color=colour, label=f"tap {tap}")
        ax.scatter([s[2] for s in failed], [s[1] for s in failed], s=18, color=colour, marker="x", lw=1.0)
    ax.scatter([], [], s=18, color="grey", marker="x", lw=1.0, label="fails")
    ax.scatter([chosen[2]], [chosen[1]], s=140, marker="*", facecolor="gold", edgecolor="black",
               lw=0.8, zorder=3, label=f"chosen: tap {chosen[0]}, code {chosen[1]}, {chosen[2]:.3f} UI")

    ax.set_xlim(0.0, 1.0)
    ax.set_xlabel("sampling phase in the model, modulo 1 UI (UI)")
    ax.set_ylabel("DAC code")
    ax.set_title(title)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=4, frameon=False)
    fig.tight_layout()
    fig.savefig(out_path)


def read_bathtub(path):
    """Keys (name = number) and rows (offset_ui, bits, errors, log10_ber)."""
    keys, rows = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        try:
            if "=" in text:
                name, value = text.split("=")
                keys[name.strip()] = float(value)
            else:
                offset, bits, errors, log10_ber = text.split()
                rows.append((float(offset), int(bits), int(errors), float(log10_ber)))
        except ValueError:
            sys.exit(f"{path}:{number}: not a bathtub line: {line.strip()}")
    needed = ("bathtub_open_ui", "bits_a_step", "sj_ui", "sj_mhz", "rj_ps")
    missing = [name for name in needed if name not in keys]
    if missing or not rows:
        sys.exit(f"{path}: missing {', '.join(missing) or 'rows'}")
    return keys, rows


def bathtub(bathtub_path, out_path, title, floor=1e-18):
    keys, rows = read_bathtub(bathtub_path)
    bits = int(keys["bits_a_step"])
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    offsets = [r[0] for r in rows]
    centre = min(range(len(rows)), key=lambda i: abs(rows[i][0]))
    if rows[centre][2] == 0:
        low = high = centre
        while low > 0 and rows[low - 1][2] == 0:
            low -= 1
        while high + 1 < len(rows) and rows[high + 1][2] == 0:
            high += 1
        ax.axvspan(rows[low][0], rows[high][0], color="tab:green", alpha=0.12, lw=0,
                   label=f"no error in {bits} bits a step, {keys['bathtub_open_ui']:.2f} UI")

    estimate = [max(10.0 ** r[3], floor * 1e-3) for r in rows]
    ax.plot(offsets, estimate, color="tab:blue", lw=1.2,
            label=f"estimate, {keys['rj_ps']:g} ps rms RJ on strobe and data")
    failing = [r for r in rows if r[2] > 0]
    ax.scatter([r[0] for r in failing], [r[2] / r[1] for r in failing], s=16, color="tab:red", zorder=3,
               label="errors counted / bits")
    ax.axhline(1.0 / bits, color="grey", lw=0.8, ls=":", label=f"one error in {bits} bits")
    ax.axvline(0.0, color="black", lw=0.8, ls="--", label="trained point")

    ax.set_yscale("log")
    ax.set_ylim(floor, 1.0)
    ax.set_xlim(min(offsets), max(offsets))
    ax.set_xlabel("sampling offset from the trained point (UI)")
    ax.set_ylabel("bit-error ratio")
    ax.set_title(title)
    note = (f"SJ {keys['sj_ui']:g} UI at {keys['sj_mhz']:g} MHz common to strobe and data\n"
            f"estimate at the trained point: 1e{rows[centre][3]:.0f}")
    ax.text(0.5, 0.03, note, transform=ax.transAxes, ha="center", fontsize=7, color="dimgrey",
            bbox=dict(facecolor="white", edgecolor="none", alpha=0.9))
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper center", framealpha=0.9)
    fig.tight_layout()
    fig.savefig(out_path)


SKEW_COLUMNS = 10                           # columns of link_model --skew-sweep


def read_skew_table(path):
    """Rows (skew_ui, offset_ui, margin_left_ui, margin_right_ui) of a skew sweep.

    offset_ui is the trained point less the window centre, wrapped to
    +-0.5 UI, so that its sign shows which side the point fell.
    """
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        try:
            if len(words) != SKEW_COLUMNS:
                raise ValueError
            skew, phase, centre, left, right, trained = (float(words[i]) for i in (0, 3, 4, 6, 7, 8))
        except ValueError:
            sys.exit(f"{path}:{number}: not a skew sweep line: {line.strip()}")
        if trained != 1:
            sys.exit(f"{path}:{number}: training failed at skew {skew:g} UI")
        rows.append((skew, (phase - centre + 0.5) % 1.0 - 0.5, left, right))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def skew(tables, out_path, title):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for name, path in tables:
        rows = read_skew_table(path)
        colour = colours.get(name, "tab:grey")
        skews = [r[0] for r in rows]
        top.plot(skews, [r[1] for r in rows], marker="o", ms=3, lw=1.0, color=colour, label=name)
        bottom.plot(skews, [r[2] for r in rows], lw=1.0, color=colour, label=f"{name} left")
        bottom.plot(skews, [r[3] for r in rows], lw=1.0, ls="--", color=colour, label=f"{name} right")
    for limit in (-0.03, 0.03):
        top.axhline(limit, color="grey", lw=0.8, ls=":")
    bottom.axhline(0.35, color="grey", lw=0.8, ls=":", label="0.35 UI")
    top.set_ylabel("trained point less\nwindow centre (UI)")
    bottom.set_ylabel("margin (UI)")
    bottom.set_xlabel("data late against the strobe (UI)")
    top.set_title(title)
    top.legend(fontsize=7, ncol=3)
    bottom.legend(fontsize=7, ncol=3, loc="lower center")
    for ax in (top, bottom):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out_path)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv):
    if not argv:
        channel_loss()
        return
    parser = argparse.ArgumentParser(prog="plots.py")
    commands = parser.add_subparsers(dest="plot", required=True)
    fold = commands.add_parser("eye", help="eye from the eye.csv of a lane run")
    fold.add_argument("eye", help="eye.csv written by bench/lane.py")
    fold.add_argument("out", help="PNG to write")
    fold.add_argument("--title", default="Eye at the sampler input")
    fold.add_argument("--clock-ui", type=float, default=None,
                      help="trained sampling edge against the transmit clock, UI")
    trace = commands.add_parser("training", help="training sweep from link_model --trace")
    trace.add_argument("trace", help="file written by link_model --trace")
    trace.add_argument("out", help="PNG to write")
    trace.add_argument("--title", default="Training sweep (model)")
    scan = commands.add_parser("bathtub", help="margin scan from link_model --bathtub")
    scan.add_argument("bathtub", help="file written by link_model --bathtub")
    scan.add_argument("out", help="PNG to write")
    scan.add_argument("--title", default="Bathtub about the trained point (model)")
    sweep = commands.add_parser("skew", help="skew sweeps from link_model --skew-sweep")
    sweep.add_argument("tables", nargs="+", help="CORNER=FILE, the skew_sweep.txt of each corner's model run")
    sweep.add_argument("out", help="PNG to write")
    sweep.add_argument("--title", default="Training at 32 strobe-to-data skews (model)")
    args = parser.parse_args(argv)
    if args.plot == "skew":
        pairs = [item.split("=", 1) for item in args.tables]
        if any(len(pair) != 2 for pair in pairs):
            sys.exit("skew: give each table as CORNER=FILE")
        skew(pairs, args.out, args.title)
    elif args.plot == "eye":
        eye(args.eye, args.out, args.title, args.clock_ui)
    elif args.plot == "training":
        training(args.trace, args.out, args.title)
    else:
        bathtub(args.bathtub, args.out, args.title)


if __name__ == "__main__":
    main(sys.argv[1:])
