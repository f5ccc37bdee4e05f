import pytest


# Run folder of a command bench, with an empty header and netlist
@pytest.fixture
def bench_folder(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    for name, value in (("header", tmp_path / "header.spice"), ("netlist", tmp_path / "cells.spice"), ("dir", tmp_path),
                        ("vdd", "1.8"), ("temp", "25"), ("corner", "tt")):
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    return tmp_path
