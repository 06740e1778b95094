import math
import re
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"^\s*(error\b|warning from checkvalid)", re.IGNORECASE)


class NgspiceError(RuntimeError):
    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


def build_deck(bench_text, params, cells_text):
    title, _, body = bench_text.partition("\n")
    param_line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([title, param_line, cells_text, body])


def run_ngspice(deck_text, workdir):
    deck = Path(workdir) / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    output = result.stdout + result.stderr

    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with status {result.returncode}", output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise NgspiceError(f"ngspice reported: {errors[0]}", output)
    return result.stdout


def parse_figures(output, names):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in figures:
            raise ValueError(f"{name} is printed more than once")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()!r}")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return figures
