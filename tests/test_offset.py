import os
import subprocess

import pytest

from scripts import ROOT, figure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def absolute(text, fixture):
    """Deck text with its bench includes made absolute and the receiver's fixture replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".include benches/fixture.sp"):
            line = ".include " + fixture
        elif line.startswith(".include benches/"):
            line = ".include " + os.path.join(ROOT, line.split()[1])
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_source_drops_read_vdd_less_each_source_node(tmp_path, ngspice):
    stub = tmp_path / "stub.sp"
    with open(os.path.join(CASES, "offset_stub.sp")) as stream:
        stub.write_text(absolute(stream.read(), ""))
    deck = tmp_path / "offset.sp"
    with open(os.path.join(ROOT, "benches", "offset.sp")) as stream:
        deck.write_text(absolute(stream.read(), str(stub)))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-400:]
    assert figure(result.stdout, "mc_drop_dark_mv") == pytest.approx(31.0, rel=1e-6)
    assert figure(result.stdout, "md_drop_dark_mv") == pytest.approx(187.0, rel=1e-6)
    assert figure(result.stdout, "offset_dark_mv") == pytest.approx(1.3, rel=1e-6)
    assert "mc_dark_ua" not in result.stdout
