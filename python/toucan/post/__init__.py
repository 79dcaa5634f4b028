import importlib
import math
import numbers
from pathlib import Path


class UnknownBench(Exception):
    pass


def load(bench):
    if not bench.isidentifier() or bench.startswith("_"):
        raise UnknownBench(f"no post script for bench {bench!r}")
    module_name = f"{__name__}.{bench}"
    try:
        return importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name == module_name:
            raise UnknownBench(f"no post script for bench {bench!r}") from error
        raise


def measure(bench, run_dir):
    """Figures of one bench as a dict of name to number, checked to be finite."""
    module = load(bench)
    figures = module.main(Path(run_dir))
    if not isinstance(figures, dict) or not figures:
        raise TypeError(f"{bench}.main returned {type(figures).__name__}, expected a dict of figures")
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TypeError(f"figure {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is {value!r}")
    return figures


def format_figure(name, value):
    if isinstance(value, numbers.Integral):
        return f"{name} = {int(value)}"
    return f"{name} = {float(value)!r}"
