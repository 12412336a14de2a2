#!/usr/bin/env python3
# ==============================================================================
# plots.py -- datasheet plots: channel loss and lane eye
# ==============================================================================
"""Writes doc/channel_loss.png and doc/eye_tt.png.

channel_loss.png comes from an AC run of the channel model made here.
eye_tt.png folds the far-end victim waveform of a lane run at tt; pass the
eye.csv that bench/lane.py wrote (build/signoff/.../lane/tt/lane/eye.csv), a
title, and clk_phase_ui less eye_centre_ui from the same run.
"""

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"

CHANNEL_DECK = """channel S21 sweep
.include {root}/channel/interposer.spice
vs   src 0 dc 0 ac 1
rs   src a2 50
rt1a a1 0 50
rt3a a3 0 50
xch  a1 a2 a3 b1 b2 b3 interposer3
rl   b2 0 50
rt1b b1 0 50
rt3b b3 0 50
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
        deck.write_text(CHANNEL_DECK.format(root=ROOT, out=out))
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


def eye(csv_path, title, clock_ui=None):
    traces = {}
    with open(csv_path) as f:
        for row in csv.DictReader(f):
            traces.setdefault(row["trace"], []).append((float(row["phase_ui"]), float(row["voltage_v"])))
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for points in traces.values():
        ax.plot([p[0] for p in points], [p[1] for p in points], color="tab:blue", lw=0.5, alpha=0.6)
    if clock_ui is not None:
        ax.axvline(clock_ui, color="tab:red", lw=1.0, label="sampling clock")
        ax.legend(fontsize=8, loc="center")
    ax.set_xlabel("phase from the eye centre (UI)")
    ax.set_ylabel("far-end pad (V)")
    ax.set_title(title)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(DOC / "eye_tt.png")


if __name__ == "__main__":
    channel_loss()
    if len(sys.argv) > 2:
        # eye.csv, title, and the clock phase less the eye centre in UI
        eye(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) > 3 else None)
