"""The command benches: the production trim, and the model against it, at one corner and mismatch sample."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from amitrim import model, spice, trimsim  # noqa: E402
from amitrim.trim import TrimError  # noqa: E402

BENCHES = {"trim": trimsim.run, "model": model.compare}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: python3 benches/command.py {'|'.join(BENCHES)}")
    try:
        BENCHES[sys.argv[1]](*spice.bench_files())
    except (spice.SpiceError, TrimError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
