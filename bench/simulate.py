#!/usr/bin/env python3
# ==============================================================================
# simulate.py -- corner, ngspice runs and paused sessions
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import xhigh_tc
from link import SimError
from waveforms import read_raw

ROOT = Path(__file__).resolve().parent.parent
BIN = ROOT / "build" / "bin"

# ------------------------------------------------------------------------------
# Corner and simulation
# ------------------------------------------------------------------------------
class Corner:
    def __init__(self, environ=None):
        env = os.environ if environ is None else environ
        self.header = env.get("SIGNOFF_HEADER")
        self.netlist = env.get("SIGNOFF_NETLIST")
        self.folder = Path(env.get("SIGNOFF_DIR", "."))
        self.name = env.get("SIGNOFF_CORNER", "tt")
        if not self.header or not self.netlist:
            raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        for f in (self.header, self.netlist):
            if not Path(f).is_file():
                raise SimError("missing %s" % f)
        try:
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise SimError("SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers")

        # res_xhigh_po body coefficient, applied by hand when asked for
        self.xhigh_tc_devices = None
        try:
            if xhigh_tc.enabled(env):
                self.folder.mkdir(parents=True, exist_ok=True)
                self.netlist, self.xhigh_tc_devices = xhigh_tc.write_netlist(
                    self.header, self.netlist, self.temp, self.folder / "netlist_xhigh_tc.spice", env)
        except xhigh_tc.CoefficientError as err:
            raise SimError(str(err))

    def includes(self):
        files = [self.header, self.netlist,
                 ROOT / "spice/levels/tx_lane.spice",
                 ROOT / "spice/levels/rx_pin.spice",
                 ROOT / "spice/levels/rx_clock.spice",
                 ROOT / "channel/interposer.spice"]
        return "".join(".include %s\n" % f for f in files)

    def tables(self):
        folder = self.folder / "tables"
        folder.mkdir(parents=True, exist_ok=True)
        return folder


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s+=\s+([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|aborted|timestep too small|singular matrix|"
                     r"simulation interrupted|no such vector)", re.I)
SPICE_INIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
              "set ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\nset filetype=binary\n")


def run_spice(corner, name, text):
    """Run one deck in its own folder and return the folder and the figures that it echoed."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    text_log = (folder / "run.log").read_text(errors="replace")
    bad = [l for l in text_log.splitlines() if FAILURE.search(l)
           and not l.lstrip().startswith("*")]
    if done.returncode != 0 or bad:
        raise SimError("%s failed (exit %d): %s" % (name, done.returncode,
                                                     "; ".join(bad[:3]) or "see run.log"))
    return folder, figures_in(text_log)


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def run_tool(tool, args):
    """Run one of the project's measurement tools and return its figures."""
    exe = BIN / tool
    if not exe.is_file():
        raise SimError("measurement tool %s is not built (make model)" % exe)
    done = subprocess.run([str(exe)] + [str(a) for a in args],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError("%s failed: %s" % (tool, done.stderr.strip()[:400]))
    return figures_in(done.stdout)


def children_cpu_s():
    used = os.times()
    return used.children_user + used.children_system


class Session:
    """One ngspice process in pipe mode, paused and resumed by time.

    A transient can stop at any time, be read, have its sources altered and go
    on. ngspice 45 reloads a snapshot (snload) with its devices at 27 C
    whatever the corner's temperature, so no run here branches from one. A
    transient whose operating point took gmin stepping reports a pause as a
    failure to converge and cannot go on, so every session starts from
    nodesets, tried in turn until one starts without gmin stepping: those
    that last started a deck of its kind in this run, the deck's own first
    transient point under its .ic, and the deck's own operating point. The
    first pause comes after PROBE_STEPS time steps, so a start that still
    takes gmin stepping costs its operating point and not a stretch of ring.
    """

    LONG_STOP_PS = 5e6                      # the transient's nominal end, never reached
    PROBE_STEPS = 2                         # time steps before the first pause
    WAYS = {"kind": "the last deck of its kind that started", "initial": "its own first transient point",
            "own": "its own operating point"}
    nodeset_memo = {}                       # kind: .nodeset lines, for this process only

    def __init__(self, corner, name, text, saves, kind, step_ps=20.0):
        self.folder = corner.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICE_INIT)
        self.text = text
        self.saves = list(saves)
        self.log = open(self.folder / "run.log", "w")
        self.count = 0
        self.step_ps = step_ps
        self.started = False
        self.time_ps = 0.0
        self.key = (str(corner.folder), kind)
        if self.key not in Session.nodeset_memo:
            Session.nodeset_memo[self.key] = self.nodesets()
        self.start(text + Session.nodeset_memo[self.key])

    def start(self, text):
        (self.folder / "run.sp").write_text(text + ".save %s\n.end\n" % " ".join(self.saves))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("source run.sp")

    def command(self, text, check=True):
        """Send commands and return what ngspice printed until they were done."""
        self.count += 1
        mark = "@@done%d" % self.count
        self.log.write(text + "\n")
        try:
            self.process.stdin.write(text + "\necho " + mark + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimError("%s: ngspice has ended" % self.folder.name)
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.flush()
                raise SimError("%s: ngspice ended during '%s'" % (self.folder.name, text.splitlines()[0]))
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line.rstrip("\n"))
        if check:
            self.check(lines)
        return lines

    def run_to(self, stop_ps):
        """Go on with the transient until stop_ps."""
        if stop_ps <= self.time_ps:
            raise SimError("%s: stop at %g ps is not after %g ps" % (self.folder.name, stop_ps, self.time_ps))
        if not self.started:
            probe_ps = min(stop_ps, self.PROBE_STEPS * self.step_ps)
            begin = "stop when time > %gp\ntran %gp %gp" % (probe_ps, self.step_ps, self.LONG_STOP_PS)
            lines = self.command(begin, check=False)
            for way in list(self.WAYS)[1:]:
                if not any("gmin stepping" in l for l in lines):
                    break
                self.log.write("* gmin stepping: starting again from nodesets of %s\n" % self.WAYS[way])
                self.restart(self.nodesets(initial=(way == "initial")))
                lines = self.command(begin, check=False)
            self.check(lines)
            self.started = True
            self.time_ps = probe_ps
            if stop_ps <= probe_ps:
                return
        self.command("delete all\nstop when time > %gp\nresume" % stop_ps)
        self.time_ps = stop_ps

    def restart(self, nodesets):
        self.close_process()
        Session.nodeset_memo[self.key] = nodesets
        self.start(self.text + nodesets)

    def check(self, lines):
        paused = any("pause requested" in l for l in lines)
        bad = [l for l in lines if FAILURE.search(l) and "->" not in l
               and not (paused and "simulation interrupted" in l)]
        if bad:
            self.log.flush()
            raise SimError("%s: %s" % (self.folder.name, "; ".join(bad[:3])))

    def nodesets(self, initial=False):
        """The deck's operating point as .nodeset lines, less nodes that a source drives.

        With initial, the point is the transient's first, under the deck's .ic.
        """
        folder = self.folder / ("op_initial" if initial else "op")
        folder.mkdir(exist_ok=True)
        (folder / ".spiceinit").write_text(SPICE_INIT)
        if initial:
            analysis = "tran %gp %gp" % (0.05 * self.step_ps, 0.1 * self.step_ps)
            body = self.text
        else:
            analysis = "op"
            body = re.sub(r"^\.ic .*$", "", self.text, flags=re.M)
        (folder / "op.sp").write_text(body + ".control\n%s\nwrnodev op.txt\n.endc\n.end\n" % analysis)
        with open(folder / "op.log", "w") as log:
            subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if not (folder / "op.txt").is_file():
            raise SimError("%s: no operating point for nodesets" % self.folder.name)
        driven = {"0"}
        for line in self.text.splitlines():
            words = line.split()
            if len(words) >= 3 and words[0][0] in "vV":
                driven.update(words[1:3])
        lines = []
        for line in (folder / "op.txt").read_text().splitlines():
            m = re.match(r"^\.ic v\(([^)]+)\)\s*=\s*(\S+)", line)
            if m and m.group(1) not in driven:
                lines.append(".nodeset v(%s)=%s" % (m.group(1), m.group(2)))
        return "\n".join(lines) + "\n"

    def alter(self, values):
        self.command("\n".join("alter %s dc=%.6g" % (name, value) for name, value in sorted(values.items())))

    def wave(self):
        """Every saved vector since the start of the transient."""
        self.command("write wave.raw %s" % " ".join(self.saves))
        return read_raw(self.folder / "wave.raw")

    def close_process(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except BrokenPipeError:
                pass

    def close(self):
        self.close_process()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
