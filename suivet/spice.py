# ============================================================================
# spice.py               One interactive ngspice process over a pipe
# ============================================================================

import os
import re
import subprocess

MARK = "SUIVET_COMMAND_DONE"
# a failed gmin step is only a warning: ngspice goes on to the next method
ERROR = re.compile(r"^\s*(error|fatal)|doanalyses|simulation\(s\) aborted|"
                   r"no such vector|timestep too small", re.I)


# the lines of signoff's own .spiceinit, for runs outside signoff
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# A failed Newton solution falls back to a 400 us transient from power-up,
# long enough for the start-up's release timer to expire.
OPERATING_FALLBACK = "optran 1 1 1 0.5u 400u 0"


class SpiceError(RuntimeError):
    pass


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "build", "model", "suivet.osdi")


def environment(folder):
    """Environment that gives every ngspice the .spiceinit of signoff's decks.

    Under signoff SPICE_USERINIT_DIR already points at its .spiceinit, which
    loads the compiled model. Outside it, the same lines are written into the
    run folder, with the model when it has been built.
    """
    variables = dict(os.environ)
    if not variables.get("SPICE_USERINIT_DIR"):
        lines = SPICEINIT
        if os.path.exists(MODEL):
            lines += f"osdi {MODEL}\n"
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(lines)
        variables["SPICE_USERINIT_DIR"] = folder
    return variables


class Simulator:
    """An ngspice process fed one command at a time, so that a Python step
    (the trim function) can sit between analyses of one loaded circuit."""

    def __init__(self, deck, folder):
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
        self.process = subprocess.Popen(
            ["ngspice", "-i", deck], cwd=folder, env=environment(folder),
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1)
        self.command("echo loaded")
        self.command(OPERATING_FALLBACK)

    def command(self, text):
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice ended with code {self.process.returncode}")
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            raise SpiceError(f"ngspice ended during '{text}'")
        for line in lines:
            if ERROR.search(line.replace(MARK, "")):
                raise SpiceError(f"ngspice failed during '{text}': {line.strip()}")
        return lines

    def value(self, expression):
        for line in self.command(f"print {expression}"):
            match = re.match(r"^\s*\S+\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                return float(match.group(1))
        raise SpiceError(f"ngspice printed no value for {expression}")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
