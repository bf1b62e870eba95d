import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice first on PATH that prints the given lines and exits."""
    def install(printed):
        folder = tmp_path / "fake"
        folder.mkdir(exist_ok=True)
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in printed))
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
