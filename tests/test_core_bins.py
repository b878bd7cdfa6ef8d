from pathlib import Path

import pytest

from amitrim import bins

ROOT = Path(__file__).resolve().parent.parent
CORE = [ROOT / "build/netlist/bmult.spice", ROOT / "build/netlist/tlbias.spice"]


def test_kit_bins_hold_the_known_split():
    table = bins.kit_bins()
    # W 0.42 to 0.55 um and W 1 to 3 um are different bins at the same length
    assert bins.bin_of(0.5, 10, table) != bins.bin_of(2, 10, table)
    assert bins.bin_of(1.2, 10, table) == bins.bin_of(2, 9, table)
    with pytest.raises(ValueError, match="no model bin"):
        bins.bin_of(0.3, 10, table)


def test_resistors_and_m4_share_one_bin():
    missing = [path for path in CORE if not path.is_file()]
    assert not missing, f"run 'make netlist' first: {missing}"
    found = bins.check_core(CORE)
    assert len([name for name in found if name.upper().startswith("XMR")]) == 10


def test_narrow_resistor_is_refused():
    with pytest.raises(ValueError, match="different model bins"):
        bins.check_core([ROOT / "tests/cases/core_narrow_mr1.spice"])
