import os
import pathlib
import stat
import sys

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def fake_program(tmp_path, monkeypatch):
    """Put a script of tests/cases on the PATH as ngspice, and return an empty run folder."""
    def install(script):
        program = tmp_path / "bin" / "ngspice"
        program.parent.mkdir()
        program.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / script} \"$@\"\n")
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
        run = tmp_path / "run"
        run.mkdir()
        return run
    return install
