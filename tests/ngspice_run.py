from dromo.spice import NgspiceError, figures as parse_figures, run as run_ngspice  # noqa: F401


def build_deck(bench_text, params, cells_text):
    """Put a bench together as the sign-off does: title, parameters, cells, then the bench."""
    title, _, body = bench_text.partition("\n")
    param_line = ".param " + " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([title, param_line, cells_text, body])
