import os
import re
import sys
from pathlib import Path

# a plain or exponent number as ngspice prints it
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class MeasureError(Exception):
    pass


def post_file(program, argv, name, measure):
    """Runs a bench's post script on one file of the folder in argv or SIGNOFF_DIR."""
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    path = folder / name
    try:
        if not folder.name or not path.is_file():
            raise MeasureError(f"{path} is missing")
        lines = measure(path)
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def post(program, argv, report):
    """Runs a bench's post script on the run.log of the folder in argv or SIGNOFF_DIR."""
    return post_file(program, argv, "run.log", lambda log: report(log.read_text(errors="replace")))
