import argparse
import os
import sys

from toucan.post import UnknownBench, format_figure, measure


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m toucan.post",
        description="Print the figures of a bench from the waveforms in its run folder.",
    )
    parser.add_argument("bench")
    parser.add_argument("run_dir", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args(argv)
    prefix = f"toucan.post {arguments.bench}"

    run_dir = arguments.run_dir or os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print(f"{prefix}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures = measure(arguments.bench, run_dir)
    except UnknownBench as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"{prefix}: {type(error).__name__}: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
