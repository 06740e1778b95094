"""Run ngspice decks in batch mode, one thread each, and read the figures that they print."""

import math
import re
import shutil
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"^\s*(error\b|warning from checkvalid|.*\btimestep too small\b|.*\bsingular matrix\b"
                        r"|warning: .* instance line, ignored)", re.IGNORECASE)
# The sign-off runs start ngspice with these settings, so the study's decks do too.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class NgspiceError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def run(deck_text, folder, name="deck.sp", timeout=None):
    """Run one deck in folder and return its standard output; any error line or exit status fails."""
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / name
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice did not finish {deck}") from None
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".out")).write_text(output)
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with status {result.returncode} on {deck}", output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise NgspiceError(f"ngspice reported on {deck}: {errors[0]}", output)
    return result.stdout


def finite(text, where):
    """The number in text; a garbled or non-finite one fails, naming where it was read."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where} is not finite: {text!r}")
    return value


def figures(output, names):
    """Read "name = number" lines for the given names; a missing, repeated or garbled one fails."""
    found = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{name} is printed more than once")
        found[name] = finite(text, name)
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return found


class Session:
    """One ngspice process in pipe mode, so that a search loads the models once.

    Each call sends commands and reads up to a sentinel line; an error line fails the call.
    """

    SENTINEL = "__dromo_done__"

    def __init__(self, deck_text, folder, name="deck.sp"):
        if shutil.which("ngspice") is None:
            raise NgspiceError("ngspice is not on PATH")
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT + "set noaskquit\n")
        (self.folder / name).write_text(deck_text)
        self.log = open(self.folder / (Path(name).stem + ".out"), "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(f"source {name}")

    def send(self, commands):
        """Send one or more command lines and return what ngspice printed for them."""
        if self.process.poll() is not None:
            raise NgspiceError("ngspice has exited")
        self.process.stdin.write(commands.rstrip("\n") + f"\necho {self.SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise NgspiceError("ngspice stopped before answering", "".join(lines))
            self.log.write(line)
            if line.strip() == self.SENTINEL:
                break
            lines.append(line)
        output = "".join(lines)
        errors = [line.strip() for line in lines if ERROR_LINE.match(line.split("-> ")[-1])]
        if errors:
            raise NgspiceError(f"ngspice reported: {errors[0]}", output)
        return output

    def values(self, expressions):
        """Evaluate named expressions, {name: expression}, and return them as floats."""
        commands = [f"let {name} = {expression}" for name, expression in expressions.items()]
        commands.append("print " + " ".join(expressions))
        return figures(self.send("\n".join(commands)), list(expressions))

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
