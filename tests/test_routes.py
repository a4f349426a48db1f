# Committed routes

import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from hoplib import layout
from hoplib.errors import StickError


def test_cls_routes_again_to_its_committed_routes(tmp_path):
    # Route from scratch in a fresh process with another hash seed; the router must give the same shapes
    out = tmp_path / "routes.txt"
    environment = dict(os.environ, PYTHONHASHSEED="7", PYTHONPATH=str(ROOT))
    schematic = ROOT / "build/views/spice/hop_lscls_1.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing; run make first")
    done = subprocess.run([sys.executable, "-m", "hoplib.layout", "cells/hop_lscls_1/stick.txt", str(schematic),
                           str(tmp_path / "cell.gds"), "--write-routes", str(out)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == (ROOT / "cells/hop_lscls_1/routes.txt").read_text()


def test_routes_made_from_other_inputs_are_not_used(tmp_path):
    routes = tmp_path / "routes.txt"
    layout.generate(CASES / "inv.txt", CASES / "inv.spice", tmp_path / "a.gds", routes_out=routes)
    digest = layout.inputs_digest(CASES / "inv.txt", CASES / "inv.spice")
    assert layout.read_routes(routes, digest)
    assert layout.read_routes(routes, "0" * 64) is None


def test_cached_routes_draw_the_same_cell(tmp_path):
    routes = tmp_path / "routes.txt"
    layout.generate(CASES / "inv.txt", CASES / "inv.spice", tmp_path / "a.gds", routes_out=routes)
    again = tmp_path / "again.txt"
    layout.generate(CASES / "inv.txt", CASES / "inv.spice", tmp_path / "b.gds", routes=routes, routes_out=again)
    assert again.read_text() == routes.read_text()


def test_garbled_route_fails(tmp_path):
    routes = tmp_path / "routes.txt"
    layout.generate(CASES / "inv.txt", CASES / "inv.spice", tmp_path / "a.gds", routes_out=routes)
    lines = routes.read_text().splitlines()
    lines.insert(2, "Metal7 A 1 2 3")
    routes.write_text("\n".join(lines) + "\n")
    digest = layout.inputs_digest(CASES / "inv.txt", CASES / "inv.spice")
    with pytest.raises(StickError, match="cannot read the route"):
        layout.read_routes(routes, digest)


def test_missing_digest_line_fails(tmp_path):
    routes = tmp_path / "routes.txt"
    routes.write_text("# no inputs here\nMetal1 A 0 0 10 10\n")
    with pytest.raises(StickError, match="no '# inputs' line"):
        layout.read_routes(routes, "0" * 64)
