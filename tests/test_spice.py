import subprocess

import pytest

from lift_charge import spice
from lift_charge.spice import SimulationError


def test_session_that_fails_to_start_leaves_no_process(tmp_path, monkeypatch):
    # sh stands in for ngspice: it prints an error on loading, then answers the echoes
    children = []
    popen = subprocess.Popen

    def start(arguments, **options):
        children.append(popen(["sh", "-c", "echo 'Error: no such model'; exec sh"], **options))
        return children[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", start)
    with pytest.raises(SimulationError, match="no such model"):
        spice.Session("deck.sp", tmp_path / "deck.log")
    assert children[0].poll() is not None and children[0].returncode < 0
