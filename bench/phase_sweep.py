#!/usr/bin/env python3
# ==============================================================================
# phase_sweep.py -- locked phase at every code, one-code steps
# ==============================================================================
"""Steps the locked ring one code at a time from FIRST to LAST and holds each
code until two holds agree, on the netlists of an ilo bench run folder.

    python3 bench/phase_sweep.py build/signoff/lane.sim.ilo/spec/ilo/ss 46 88

It is not run in CI (8 to 12 CPU minutes a corner). It writes phase_sweep.txt
(code, ring phase in UI against time zero, step from the previous code) in
the run folder and prints the largest one-code step.
"""

import os
import re
import sys
from pathlib import Path

import link
import lock
import phase_table
import simulate
import table_io
import ilo


def corner_environment(folder):
    """SIGNOFF_* of an ilo run folder, from its header."""
    header = (folder / "header.spice").read_text()
    temp = re.search(r"^\.temp\s+(\S+)", header, re.M)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M)
    if not temp or not vdd:
        raise link.SimError("%s: no .temp or vdd in header.spice" % folder)
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder / "phase_sweep"), "SIGNOFF_CORNER": folder.name,
            "SIGNOFF_VDD": vdd.group(1), "SIGNOFF_TEMP": temp.group(1)}


def sweep(corner, first, last):
    """(code, ring_ps) of every code from first to last, each held until settled."""
    run = lock.LockRun(corner, "sweep", first, None)
    found = []
    try:
        row = run.pull_in(first)
        if row is None:
            raise link.SimError("the ring does not lock at code %d" % first)
        found.append(phase_table.held_row(run, first, row))
        for code in range(first + 1, last + 1):
            row = run.trial(code, row=True) or run.pull_in(code)
            if row is None:
                raise link.SimError("the ring does not hold lock at code %d" % code)
            found.append(phase_table.held_row(run, code, row))
    finally:
        run.close()
    return [(row.code, row.ring_ps) for row in found]


def main(folder, first, last):
    folder = Path(folder).resolve()
    os.environ.update(corner_environment(folder))
    corner = simulate.Corner()
    rows = sweep(corner, first, last)
    phases, previous = [], None
    for code, ring_ps in rows:
        phase = ring_ps / link.UI_PS
        if previous is not None:
            phase += 2.0 * round((previous - phase) / 2.0)
        phases.append((code, phase))
        previous = phase
    steps = [(a[0], b[1] - a[1]) for a, b in zip(phases, phases[1:])]
    table_io.write_table(folder / "phase_sweep.txt", "ring phase at every code, one-code steps, corner %s" % corner.name,
                   columns=["code", "phase_ui", "step_ui"],
                   rows=[[code, phase, 0.0 if i == 0 else steps[i - 1][1]] for i, (code, phase) in enumerate(phases)])
    step, code, count = ilo.largest_step(steps)
    print("sweep_step_ui = %.4f" % step)
    print("sweep_step_code = %d" % code)
    print("sweep_pairs = %d" % count)
    print("sweep_cpu_s = %.0f" % simulate.children_cpu_s())
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: phase_sweep.py ILO_RUN_FOLDER FIRST LAST", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], int(sys.argv[2]), int(sys.argv[3])))
    except (link.SimError, ValueError) as err:
        print("phase_sweep: %s" % err, file=sys.stderr)
        sys.exit(1)
