#!/usr/bin/env python3
# ==============================================================================
# characterise.py -- block measurements of one corner, shared between benches
# ==============================================================================
"""The block measurements of one corner and the stages that benches share.

Every measurement runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST and
writes its table into the tables folder of the bench's run folder.
"""

import fcntl
import hashlib
import io
import pickle
import shutil
import sys
from pathlib import Path

from block_runs import pulse_response, sampler_timing
from free_running import fcode
from link import BIT_RATE_GBPS, SimError, STROBE_MHZ, TAPS, UI_PS
from lock import lock_range, sampling_delay
from phase_table import (anchor_codes, anchor_rows, dac_currents, locked_rails, per_code_phases,
                         write_current_table)
from simulate import ROOT, children_cpu_s
from table_io import write_table
from waveforms import interpolate

# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------
class Characterisation:
    """What the block measurements of one corner found, as written to its tables."""

    def __init__(self):
        self.points = {}                    # code: free-running MHz
        self.rails = {}                     # code: ring rail V
        self.cal_code = None
        self.lock_low = None
        self.lock_high = None
        self.rows = []                      # locked Rows, codes rising
        self.held = []                      # held Rows of the phase table
        self.current_a = {}                 # I-DAC current at each code, locked rail
        self.phases = []                    # (code, phase_ui) of the table, unwrapped
        self.taps_ui = []                   # offsets of taps 1..3
        self.delay_ps = None
        self.sampler = None

    def f_mhz(self, code):
        return interpolate(sorted(self.points.items()), code)

    def phase_ui(self, code):
        return interpolate(self.phases, code)

    def row_nearest(self, code):
        return min(self.rows, key=lambda r: (abs(r.code - code), r.code))

class Stopwatch:
    """Children's CPU seconds of each stage, printed as the stages end."""

    def __init__(self):
        self.last = children_cpu_s()

    def lap(self, stage):
        now = children_cpu_s()
        print("cpu: %s %.0f s" % (stage, now - self.last))
        self.last = now


def characterise(corner, data=True):
    """Measure the blocks of one corner and write their tables; data adds pulse and sampler."""
    found = characterise_free_running(corner)
    return characterise_locked(corner, found, data)


def characterise_free_running(corner):
    """f(code) of the free-running ring, with the corner and f(code) tables."""
    return shared_stage(corner, "free-running", ("corner.txt", "ring_fcode.txt"),
                        lambda: measure_free_running(corner))


def characterise_locked(corner, found, data=True):
    """Lock range, phase table and, with data, pulse and sampler tables."""
    locked = shared_stage(corner, "locked", ("ring_lock.txt", "idac_current.txt", "ring_phase.txt"),
                          lambda: measure_locked(corner, found))
    found.__dict__.update(locked.__dict__)
    if data:
        found.sampler = shared_stage(corner, "data", ("pulse.txt", "sampler.txt"),
                                     lambda: measure_data(corner))
    return found


def measure_free_running(corner):
    tables = corner.tables()
    found = Characterisation()
    watch = Stopwatch()
    write_table(tables / "corner.txt", "corner %s" % corner.name,
                [("vdd_v", corner.vdd), ("temp_c", corner.temp), ("f_strobe_mhz", STROBE_MHZ)])

    found.points, found.cal_code, found.rails = fcode(corner)
    watch.lap("f(code)")
    write_table(tables / "ring_fcode.txt", "free-running ring, injection off, corner %s" % corner.name,
                columns=["code", "f_mhz"], rows=[[c, f] for c, f in sorted(found.points.items())])
    return found


def measure_locked(corner, found):
    tables = corner.tables()
    watch = Stopwatch()
    found.lock_low, found.lock_high, found.rows, _ = lock_range(corner, found.points, found.rails,
                                                                  found.cal_code)
    write_table(tables / "ring_lock.txt", "lowest and highest locked code, corner %s" % corner.name,
                [("f_strobe_mhz", STROBE_MHZ), ("lock_low_code", found.lock_low),
                 ("lock_high_code", found.lock_high)])
    watch.lap("lock range")

    found.delay_ps = sampling_delay(corner, found.cal_code, found.rails[found.cal_code],
                                    1e6 / found.points[found.cal_code])
    watch.lap("sampling delay")

    # phase at every code, from held rows and the DAC's current steps
    found.held = anchor_rows(corner, found.rows, anchor_codes(found.lock_low, found.lock_high, found.cal_code))
    found.rows = sorted(found.rows + found.held, key=lambda r: r.code)
    watch.lap("held rows")
    rails_v = locked_rails(found.held)
    found.current_a = dac_currents(corner, rails_v)
    write_current_table(tables / "idac_current.txt", corner.name, rails_v, found.current_a)
    found.phases = per_code_phases(found.held, found.current_a, found.delay_ps, found.cal_code,
                                   found.lock_low, found.lock_high)
    watch.lap("DAC current")
    found.taps_ui = [sum(r.taps_ps[k] for r in found.rows) / len(found.rows) / UI_PS for k in range(TAPS - 1)]
    write_table(tables / "ring_phase.txt",
                "sampler A's clk_local against time zero, tap 0, locked, corner %s" % corner.name,
                [("tap%d_ui" % (k + 1), found.taps_ui[k]) for k in range(TAPS - 1)],
                ["code", "phase_ui"], [[c, p] for c, p in found.phases])
    return found


def measure_data(corner):
    """Pulse and crosstalk responses and the sampler's timing; returns the sampler's figures."""
    tables = corner.tables()
    watch = Stopwatch()
    keys, rows = pulse_response(corner)
    write_table(tables / "pulse.txt", "victim far-end pad less the all-zeros level, corner %s" % corner.name,
                [(k, keys[k]) for k in ("ui_ps", "step_ps", "v_low", "v_high", "vref_v")],
                ["t_ps", "victim_v", "xtalk_a_v", "xtalk_b_v"], rows)
    watch.lap("pulse")
    sampler = sampler_timing(corner)
    write_table(tables / "sampler.txt", "sampler against clk_local, corner %s" % corner.name,
                [(k, sampler[k]) for k in ("offset_mv", "setup_ps", "hold_ps")])
    watch.lap("sampler")
    return sampler


# ------------------------------------------------------------------------------
# Stages shared between benches
# ------------------------------------------------------------------------------
# The ilo, model and lane benches of one corner characterise the same netlist
# the same way. Each stage is stored under a digest of everything that it
# reads, and a bench whose digest is stored takes the stage from the store,
# waiting while another bench is still measuring it. What the measuring bench
# printed is printed again, each line marked as shared.
SHARED = ROOT / "build" / "characterise"
KEY_SOURCES = ("bench/*.py", "bench/*.sp", "bench/blocks/*", "spice/*.spice", "spice/levels/*",
               "channel/*", "build/bin/*")
SHARED_MARK = "shared: "
shared_cpu_s = 0.0                          # CPU of the stages taken from the store, this process


def simulated_lines(path):
    """The lines of a netlist that ngspice reads as circuit, comments and blank lines left out."""
    return [line for line in Path(path).read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def stage_key(corner, stage, root=None):
    """Digest of a stage's inputs: corner, bit rate, header, netlist and the project's sources."""
    root = ROOT if root is None else Path(root)
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(label.encode() + b"\0" + data + b"\0")

    add("stage", stage.encode())
    add("corner", repr((corner.name, corner.vdd, corner.temp, BIT_RATE_GBPS)).encode())
    add("header", "\n".join(simulated_lines(corner.header)).encode())
    add("netlist", "\n".join(simulated_lines(corner.netlist)).encode())
    for pattern in KEY_SOURCES:
        for path in sorted(root.glob(pattern)):
            if path.is_file():
                add(str(path.relative_to(root)), path.read_bytes())
    return digest.hexdigest()[:32]


class Tee(io.TextIOBase):
    """Writes to the bench's output and keeps a copy."""

    def __init__(self, stream):
        self.stream = stream
        self.kept = []

    def write(self, text):
        self.kept.append(text)
        return self.stream.write(text)

    def flush(self):
        self.stream.flush()


def shared_stage(corner, stage, table_names, measure, store=None):
    """What measure() returns, measured here or taken from the store with its tables."""
    global shared_cpu_s
    folder = (SHARED if store is None else Path(store)) / stage_key(corner, stage)
    folder.mkdir(parents=True, exist_ok=True)
    tables = corner.tables()
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = folder / "stage.pickle"
        if stored.is_file():
            try:
                record = pickle.loads(stored.read_bytes())
                found, by, cpu_s, printed = (record["found"], record["by"], float(record["cpu_s"]),
                                             record["printed"])
                for name in table_names:
                    shutil.copyfile(folder / name, tables / name)
            except (OSError, pickle.UnpicklingError, EOFError, KeyError, TypeError, ValueError) as err:
                raise SimError("stored %s stage in %s cannot be read: %s" % (stage, folder, err))
            print("%s%s stage measured in %s, %.0f CPU s there" % (SHARED_MARK, stage, by, cpu_s))
            for line in printed.splitlines():
                print(SHARED_MARK + line)
            shared_cpu_s += cpu_s
            return found

        before = children_cpu_s()
        tee = Tee(sys.stdout)
        sys.stdout = tee
        try:
            found = measure()
        finally:
            sys.stdout = tee.stream
        record = {"found": found, "by": str(corner.folder), "cpu_s": children_cpu_s() - before,
                  "printed": "".join(tee.kept)}
        for name in table_names:
            shutil.copyfile(tables / name, folder / name)
        part = folder / "stage.part"
        part.write_bytes(pickle.dumps(record))
        part.rename(stored)
        return found
