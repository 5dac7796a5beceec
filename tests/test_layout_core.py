import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "core.py"


def draw(tmp_path, circuits=ROOT / "circuits"):
    routes = tmp_path / "routes.sp"
    result = subprocess.run([sys.executable, str(SCRIPT), "--gds", str(tmp_path / "core.gds"), "--routes", str(routes),
                             "--circuits", str(circuits)], capture_output=True, text=True)
    return result, routes


def test_committed_routes_are_the_drawing_s(tmp_path):
    result, routes = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert routes.read_text() == (ROOT / "circuits" / "routes.sp").read_text()
    assert (tmp_path / "core.gds").stat().st_size > 0


def test_every_pin_route_and_the_current_density_are_reported(tmp_path):
    result, _ = draw(tmp_path)
    for net in ("base", "coll", "emit", "out"):
        for side in "pn":
            assert f"current density {net}_{side}:" in result.stdout
            assert f"{net}_{side} " in result.stdout.splitlines()[0]
    assert "tie0 " in result.stdout.splitlines()[0]


def test_a_device_the_drawing_does_not_place_fails(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", circuits)
    core = circuits / "core.sp"
    core.write_text(core.read_text().replace(".ends core", "xcextra vcc gnd cap_cmim w=5u l=5u\n.ends core"))
    result, routes = draw(tmp_path, circuits)
    assert result.returncode != 0
    assert "xcextra" in result.stderr and "not drawn" in result.stderr
    assert not routes.exists()


def test_a_resized_device_reaches_the_drawing(tmp_path):
    circuits = tmp_path / "circuits"
    shutil.copytree(ROOT / "circuits", circuits)
    core = circuits / "core.sp"
    core.write_text(core.read_text().replace("xcdvcc vcc gnd cap_cmim w=40u l=40u", "xcdvcc vcc gnd cap_cmim w=30u l=30u"))
    result, _ = draw(tmp_path, circuits)
    assert result.returncode == 0, result.stderr
    import gdstk
    cells = {cell.name for cell in gdstk.read_gds(str(tmp_path / "core.gds")).cells}
    assert "cmim_l30u_w30u" in cells and "cmim_l40u_w40u" not in cells
