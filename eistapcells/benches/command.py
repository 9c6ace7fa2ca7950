"""A command bench's command line, shared by the benches: --schematic, --corner and --dir (and
the bench's own options) off signoff; the figures printed as `name = value`, or the error and
exit status 1."""

import argparse
import sys
from pathlib import Path

from .figures import format_figures


def bench_main(argv, name: str, description: str, measure, errors: tuple,
               options=None, with_schematic: tuple = ("corner", "dir")) -> int:
    """measure(args) -> figures; errors: the exceptions that end the bench with status 1;
    options(ap) adds the bench's own options; with_schematic: the options (dest names) that go
    only with --schematic."""
    ap = argparse.ArgumentParser(description=description)
    if options:
        options(ap)
    ap.add_argument("--schematic", action="store_true",
                    help="the schematic netlists with the kit's corner libraries")
    ap.add_argument("--corner", help="corner name, with --schematic (default tt)")
    ap.add_argument("--dir", type=Path, help="run folder, with --schematic")
    args = ap.parse_args(argv)
    given = ["--" + o for o in with_schematic if getattr(args, o)]
    if not args.schematic and given:
        ap.error(f"{', '.join(given)}: only with --schematic (under signoff, signoff gives the "
                 "corner and the netlists)")
    try:
        figures = measure(args)
    except errors as err:
        print(f"{name}: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(format_figures(figures))
    return 0
