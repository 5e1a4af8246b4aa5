"""Reset test of the controller in Icarus: every output known from reset on.

Runs the start testbench with the RTL and prints the count of unknown
outputs and of failed checks that the testbench reports.
"""

import os
import pathlib
import sys

from hallock import icarus


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", icarus.ROOT / "build" / "controller_reset"))
    try:
        log = icarus.run("controller_start_tb", folder)
        for name in ("unknown_outputs", "failures"):
            print(f"{name} = {icarus.count(log, name)}")
    except icarus.IcarusError as error:
        sys.exit(f"controller_reset: {error}")


if __name__ == "__main__":
    main()
