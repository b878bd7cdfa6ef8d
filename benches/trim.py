"""Trim bench: the production trim on the transistor circuit at one corner and mismatch sample."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from amitrim import trimsim  # noqa: E402
from amitrim.spice import SpiceError  # noqa: E402
from amitrim.trim import TrimError  # noqa: E402


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as missing:
        sys.exit(f"error: {missing.args[0]} is not set; signoff runs this bench")
    try:
        trimsim.run(folder, header, netlist)
    except (SpiceError, TrimError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
