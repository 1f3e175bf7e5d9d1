# ------------------------------------------------------------------------------
# cli.py  command line of the figure scripts
# ------------------------------------------------------------------------------

import argparse
import os
import sys


class SetupError(RuntimeError):
    pass


def arguments(description, argv=None, benches=None):
    parser = argparse.ArgumentParser(description=description)
    if benches is not None:
        parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser.parse_args(argv)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise SetupError("SIGNOFF_VDD is not set")
    try:
        return float(value)
    except ValueError:
        raise SetupError(f"SIGNOFF_VDD is {value!r}, not a number") from None


def report(name, compute, errors, form="{:.6g}"):
    """Print the figures that compute returns, a dict or (name, value) pairs,
    or the error and exit status 1."""
    try:
        figures = compute()
    except (SetupError,) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    pairs = figures.items() if isinstance(figures, dict) else figures
    for key, value in pairs:
        print(f"{key} = {form.format(value)}")
    return 0
