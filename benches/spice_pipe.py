"""One ngspice process driven through its pipe mode, for benches that decide between runs."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "__tqp_done__"
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


class SpiceError(Exception):
    pass


def signoff_environment():
    """Header, netlist, run folder and corner that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names} | {
        "seed": os.environ.get("SIGNOFF_SEED", "")}


def write_deck(folder, title, body):
    """A deck that loads signoff's models and cells, then the levels above them."""
    folder = pathlib.Path(folder)
    env = signoff_environment()
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"
        f"setcs sourcepath = ( {ROOT} )\n")
    deck = folder / f"{title}.sp"
    deck.write_text(f"{title}\n.include {env['header']}\n.include {env['netlist']}\n{body}\n.end\n")
    return deck


class Ngspice:
    def __init__(self, deck, log):
        self.kept = []
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=pathlib.Path(deck).parent,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def command(self, *lines):
        """Send commands and return every line printed until they are done."""
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice has exited with {self.process.returncode}")
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARK}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                return output
            output.append(line)
        raise SpiceError(f"ngspice stopped during: {'; '.join(lines)}")

    def keep(self, *lines):
        """Send commands, such as save and stop, that a reset clears, and send them again after every reset."""
        self.kept.extend(lines)
        return self.checked(*lines)

    def checked(self, *lines, stopped=False):
        """Like command, but any error that ngspice prints fails the bench.

        With stopped, a run that a stop condition ended is no failure, but any other interruption is.
        """
        output = self.command(*lines)
        condition_met = stopped and any("condition met" in line for line in output)
        for line in output:
            if condition_met and re.search(r"simulation interrupted", line, re.IGNORECASE):
                continue
            if re.search(r"\berror\b|simulation interrupted|timestep too small", line, re.IGNORECASE):
                raise SpiceError(f"ngspice failed: {line.strip()}")
        return output

    def run(self, changes=(), options=(), stopped=False):
        """Run the deck's analysis from the start after parameter changes.

        Options such as temp go after the reset, which would restore the deck's own.
        """
        return self.checked(*changes, "reset", *self.kept, *options, "run", stopped=stopped)

    def values(self, *lines):
        """Run measure or print commands and return the numbers they print by name."""
        found = {}
        for line in self.command(*lines):
            match = NUMBER.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        code = self.process.wait(timeout=60)
        self.log.close()
        return code
