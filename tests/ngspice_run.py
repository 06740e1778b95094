from pathlib import Path

from dromo.spice import NgspiceError, figures as parse_figures, run as run_ngspice  # noqa: F401


def build_deck(bench_text, params, cells_text):
    """Put a bench together as the sign-off does: title, parameters, cells, then the bench."""
    title, _, body = bench_text.partition("\n")
    param_line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([title, param_line, cells_text, body])


GM_BENCH = Path(__file__).resolve().parents[1] / "benches" / "gm.sp"


def balance_servo(node):
    """The gm bench's bisection of BP's source, acting on XOUT at node, for decks of the tests."""
    text = GM_BENCH.read_text()
    start, stop = text.index("* BALANCE SERVO"), text.index("let bp_mv")
    return text[start:stop].replace("v(xout_core)", f"v({node})").rstrip() + "\n"
