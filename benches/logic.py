"""Logic bench: the reset test of dll_ctrl in Icarus."""

import os
import pathlib
import sys
import tempfile
import time

from damtap import logic


def reset_part(folder):
    count, output = logic.reset_test(folder / "reset")
    for line in output.splitlines():
        if line.startswith("reset test:"):
            print(line)
    print(f"reset_unknown_outputs = {count}")


def main():
    started = time.time()
    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory() as scratch:
        folder = pathlib.Path(work or scratch) / "logic"
        reset_part(folder)
    print(f"logic bench took {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except logic.LogicError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
