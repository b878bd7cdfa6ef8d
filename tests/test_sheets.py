import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_committed_core_sheets_are_current(tmp_path):
    spec = importlib.util.spec_from_file_location("refcore_sheets", ROOT / "cells/refcore/refcore_sheets.py")
    sheets = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sheets)
    for name in ("bmult", "tlbias", "startup"):
        getattr(sheets, name)().write(tmp_path / f"{name}.sch")
        assert (tmp_path / f"{name}.sch").read_text() == (ROOT / f"cells/refcore/{name}.sch").read_text(), name
