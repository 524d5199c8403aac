# ----------------------------------------------------------------------------
# spice.py  ngspice runs of the model bench
# ----------------------------------------------------------------------------
import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
           "set ngbehavior=hsa"]

# lines of an ngspice log that void its results
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|"
                   r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|failed!", re.M)

STANDARD_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref",
                              "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


class SimulationError(RuntimeError):
    pass


def expand(line):
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("ROOT/"):
        with open(os.path.join(ROOT, words[1][len("ROOT/"):])) as handle:
            return handle.read().replace("$ROOT", ROOT)
    return line.replace("ROOT/", ROOT + "/")


class Runner:
    """ngspice in one folder, with the corner's models and the leaf blocks."""

    def __init__(self, folder, header=None, netlist=None, minutes=20, supply=None):
        """A supply in place of a corner runs decks without the kit, at that vdd."""
        self.folder = os.path.abspath(folder)
        self.minutes = minutes
        self.supply = supply
        if supply is None:
            self.header = header or os.environ.get("SIGNOFF_HEADER")
            self.netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
            if not self.header or not os.path.isfile(self.header):
                raise SimulationError("no corner header (SIGNOFF_HEADER)")
            if not self.netlist or not os.path.isfile(self.netlist):
                raise SimulationError("no block netlist (SIGNOFF_NETLIST)")
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(STARTUP) + "\n")

    def deck(self, name, body, blocks=True):
        """Write NAME.sp: title, corner, leaf blocks and standard cells, then body.

        A body line `.include ROOT/path` takes the project file in place, with
        $ROOT in it set to the project's root, because the deck runs in its
        own folder and ngspice does not expand $ROOT itself.
        """
        body = "\n".join(expand(line) for line in body.splitlines())
        lines = ["Wanlock model bench, %s" % name]
        if self.supply is not None:
            if blocks:
                raise SimulationError("%s needs the kit, and this runner has none" % name)
            lines += [".param vdd=%g" % self.supply]
        else:
            lines += [".include %s" % self.header]
        if blocks:
            lines += [".include %s" % self.netlist, ".include %s" % STANDARD_CELLS]
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
        return path

    def run(self, name, body, blocks=True):
        """Simulate a deck body; returns the log text, raises on any error."""
        path = self.deck(name, body, blocks)
        log = os.path.join(self.folder, name + ".log")
        environment = dict(os.environ, SPICE_USERINIT_DIR=self.folder)
        try:
            done = subprocess.run(["ngspice", "-b", path], cwd=self.folder, env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError("%s ran past %d minutes" % (name, self.minutes))
        text = done.stdout.decode("latin-1")
        with open(log, "w") as handle:
            handle.write(text)
        found = [line.strip() for line in text.splitlines() if ERROR.search(line)]
        if done.returncode != 0 or found:
            raise SimulationError("%s failed (exit %d): %s" % (name, done.returncode,
                                                                "; ".join(found[:3]) or "no message"))
        return text

    def path(self, name):
        return os.path.join(self.folder, name)

    def compile_model(self):
        """Compile model/wanlock.va into the run folder, for the decks' pre_osdi."""
        target = self.path("wanlock.osdi")
        done = subprocess.run(["openvaf", os.path.join(ROOT, "model", "wanlock.va"), "-o", target],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if done.returncode != 0 or not os.path.isfile(target):
            raise SimulationError("openvaf failed: %s" % done.stdout.decode("latin-1")[-400:])
        return target
