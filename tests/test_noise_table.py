import math

import pytest

from tools import noise_table

SCHEMATIC_CELLS = """.subckt vga VDD VSS VIN VOUT
XRD1 D1 VSS VDD VDD sg13_lv_pmos w=4u l=32u ; degeneration
XR1P1 G1P IB_VGA R1P1 VSS sg13_lv_nmos w=0.3u l=150u
.ends vga
"""

EXTRACTED_CELLS = """.subckt vga VDD VSS VIN VOUT
X7 d1 VSS VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=32u
X3 r1p1 IB_VGA g1p VSS sg13_lv_nmos w=0.3u l=150u
X9 VSS VSS VSS VSS sg13_lv_nmos w=1u l=1u
.ends vga
"""


def device(path, total, flicker):
    thermal = math.sqrt(total**2 - flicker**2)
    return [f"onoise_total_{path} = {total:e}", f"onoise_total_{path}_flicker = {flicker:e}",
            f"onoise_total_{path}_idid = {thermal:e}"]


def run_folder(tmp_path, names, cells):
    lines = ["inoise_total = 3.0e-05"]
    lines += device(f"n.xdut.xcore.xvga.{names[0]}.nsg13_lv_pmos", 3e-4, 2e-4)
    lines += device(f"n.xdut.xcore.xvga.{names[1]}.nsg13_lv_nmos", 4e-4, 1e-5)
    lines += ["onoise_total_rs = 1e-5", "onoise_total_rs_thermal = 1e-5"]
    total = math.sqrt(3e-4**2 + 4e-4**2 + 1e-5**2)
    lines.insert(0, f"onoise_total = {total:e}")
    (tmp_path / "contrib.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("clamp_gain_db = 33.3\nvn_in_uvrms = 30.0\n")
    (tmp_path / "cells.spice").write_text(cells)
    return tmp_path


def test_schematic_devices_are_grouped_by_network(tmp_path):
    run = noise_table.load_run(run_folder(tmp_path, ["xrd1", "xr1p1"], SCHEMATIC_CELLS))
    output = run["output"] ** 2
    assert run["power"]["Mirror degeneration"] / output == pytest.approx(9 / 25.001, rel=1e-3)
    assert run["power"]["Gm1 gate-bias stacks and VGB"] / output == pytest.approx(16 / 25.001, rel=1e-3)
    assert run["check"] == pytest.approx(1.0, rel=1e-6)
    assert not run["extracted"]


def test_extracted_devices_take_schematic_names_by_terminals(tmp_path):
    run = noise_table.load_run(run_folder(tmp_path, ["x7", "x3"], EXTRACTED_CELLS))
    assert run["extracted"]
    assert run["devices"]["xvga.xrd1"] == pytest.approx(9e-8)
    assert run["devices"]["xvga.xr1p1"] == pytest.approx(16e-8)


def test_swapped_networks_swap_their_shares(tmp_path):
    run = noise_table.load_run(run_folder(tmp_path, ["xr1p1", "xrd1"], SCHEMATIC_CELLS))
    output = run["output"] ** 2
    assert run["power"]["Gm1 gate-bias stacks and VGB"] / output == pytest.approx(9 / 25.001, rel=1e-3)


def test_summary_without_devices_fails(tmp_path):
    (tmp_path / "contrib.txt").write_text("onoise_total = 1e-3\ninoise_total = 3e-5\n")
    (tmp_path / "run.log").write_text("vn_in_uvrms = 30.0\n")
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(ValueError):
        noise_table.load_run(tmp_path)


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "contrib.txt").write_text("onoise_total_xyz = banana\n")
    (tmp_path / "run.log").write_text("")
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(ValueError):
        noise_table.load_run(tmp_path)
