"""An ngspice that fails on loading its deck, for tests of the sessions."""

import subprocess

from lift_charge import spice


def failing_ngspice(monkeypatch):
    """Make spice.Session start sh, which prints an error and then answers the echoes.

    Returns the list of the processes started, so a test can see that each was stopped.
    """
    children = []
    popen = subprocess.Popen

    def start(arguments, **options):
        children.append(popen(["sh", "-c", "echo 'Error: no such model'; exec sh"], **options))
        return children[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", start)
    return children
