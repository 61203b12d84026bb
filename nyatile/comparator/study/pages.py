"""The command of a generated page of study tables: write it from the records, or check that it is theirs."""
import argparse
import sys

from .provenance import ROOT
from .static.figures import StudyError


def page_main(prog, render, target, argv=None):
    """render() gives the page's text from the records; a record it cannot read stops the command with 2, and
    --check fails with 1 where the page on disk is missing or differs."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--check", action="store_true", help="fail when the page differs from the records")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        text = render()
    except (StudyError, KeyError, TypeError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 2
    if args.check:
        if not target.exists() or target.read_text() != text:
            print(f"tables: {target} differs from the records", file=sys.stderr)
            return 1
        return 0
    target.write_text(text)
    print(f"wrote {target.relative_to(ROOT)}")
    return 0
