# ==============================================================================
# test_binning.py        Kit FETs cut to one bin
# ==============================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from agoring import binning
from agoring.ngspice import SPICEINIT, SimulationError, parse

CASES  = Path(__file__).parent / "cases"
MODELS = CASES / "binned_fet.spice"


def header(tmp_path, *files):
    path = tmp_path / "header.spice"
    path.write_text("* test header\n" + "".join(f".include {name}\n" for name in files))
    return path


@pytest.fixture
def device(tmp_path):
    devices, scale = binning.kit_models(header(tmp_path, MODELS))
    assert scale == pytest.approx(1e-6)
    assert list(devices) == ["test_nfet"]
    return devices["test_nfet"]


# Bins
@pytest.mark.parametrize("width, length, card", [
    (0.42, 0.15, "test_model.1"), (0.42, 1.0, "test_model.2"), (5.0, 0.15, "test_model.3"),
    (5.0, 1.0, "test_model.4"), (0.42, 0.5, "test_model.2"), (1.0, 0.15, "test_model.3"),
])
def test_bin_of_each_size(device, width, length, card):
    assert device.card_for(width * 1e-6, length * 1e-6)[0] == card


@pytest.mark.parametrize("width, length", [(0.3, 0.15), (0.42, 3.0), (200.0, 1.0)])
def test_size_outside_every_bin_fails(device, width, length):
    with pytest.raises(SimulationError, match="0 bins"):
        device.card_for(width * 1e-6, length * 1e-6)


# Cuts
def test_shared_card_takes_the_sheet_resistance_of_its_width(device):
    card = device.card_for(0.42e-6, 0.15e-6)
    name, body, shared = device.shared_cut(card, 0.42)
    assert name == "test_nfet__test_model_bin1_w0p42"
    assert body.startswith(f".subckt {name} ")
    assert f" {name}_card " in body and ".model" not in body
    assert "delvto = {swx_vth}" in body
    assert shared.startswith(f".model {name}_card.1 nmos")
    # 89.1 / 0.42 + 443.5
    assert "rsh = 655.6428571 " in shared and "{swx_nrds}" not in shared
    assert "test_model.2" not in shared


def test_card_that_depends_on_the_instance_stays_inside(device):
    card = device.card_for(5e-6, 1e-6)
    assert device.shared_cut(card, 5.0) is None
    name, body, shared = device.cut(card)
    assert name == "test_nfet__test_model_bin4" and shared == ""
    assert body.count(".model") == 1 and ".model test_model.4 nmos" in body
    assert "Mtest_nfet d g s b test_model " in body


def test_prebin_moves_only_the_binned_calls(tmp_path):
    devices, scale = binning.kit_models(header(tmp_path, MODELS))
    netlist = "\n".join([
        ".subckt cell A Y VGND VNB",
        "X0 Y A VGND VNB test_nfet w=420000u l=150000u",
        "X1 Y A VGND VNB test_nfet w=420000u l=150000u",
        "X2 Y A VGND VNB test_nfet w=5 l=1",
        "X3 Y A VGND VNB other_fet w=0.42 l=0.15",
        ".ends"])
    text, cuts, moved = binning.prebin(netlist, devices, scale)
    assert moved == 3
    lines = text.splitlines()
    assert lines[1].endswith("test_nfet__test_model_bin1_w0p42 w=420000u l=150000u")
    assert lines[2] == lines[1].replace("X0", "X1")
    assert "test_nfet__test_model_bin4 w=5 l=1" in lines[3]
    assert lines[4] == "X3 Y A VGND VNB other_fet w=0.42 l=0.15"
    assert cuts.count(".subckt") == 2 and cuts.count("_card.1") == 1


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VGND VNB test_nfet l=0.15", "no width"),
    ("X0 Y A VGND VNB test_nfet w=0.84 l=0.15 nf=2", "fingers"),
    ("X0 Y A VGND VNB test_nfet w=0.1 l=0.15", "0 bins"),
    ("X0 Y A VGND VNB test_nfet w=wide l=0.15", "unreadable"),
])
def test_unbinnable_calls_fail(tmp_path, line, message):
    devices, scale = binning.kit_models(header(tmp_path, MODELS))
    with pytest.raises(SimulationError, match=message):
        binning.prebin(line, devices, scale)


def test_header_without_models_or_scale_fails(tmp_path):
    plain = tmp_path / "plain.spice"
    plain.write_text("* nothing\n.param vdd = 1.8\n")
    with pytest.raises(SimulationError, match="no binned"):
        binning.kit_models(header(tmp_path, plain))
    rescaled = tmp_path / "rescaled.spice"
    rescaled.write_text(".option scale=1.0n\n")
    with pytest.raises(SimulationError, match="scale"):
        binning.kit_models(header(tmp_path, MODELS, rescaled))
    with pytest.raises(SimulationError, match="missing"):
        binning.kit_models(header(tmp_path, tmp_path / "absent.spice"))


def test_library_without_binned_calls_fails(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text("* no cells\n")
    with pytest.raises(SimulationError, match="calls no binned"):
        binning.prebinned_library(header(tmp_path, MODELS), library, tmp_path / "cut.spice")

# ------------------------------------------------------------------------------
# Against the kit
# ------------------------------------------------------------------------------
KIT_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__mux4_2")


def kit_header(tmp_path):
    root = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined")
    if not root.is_dir() or shutil.which("ngspice") is None:
        pytest.fail("the kit's combined models and ngspice are needed")
    parts = ["fet_tt", "res_nom", "cap_nom"]
    lines = ["* tt without mismatch", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {root}/continuous/parameters_{part}.spice" for part in parts]
    lines += [f".include {root}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/tt.spice", f".include {root}/corners/tt/specialized_cells.spice",
              f".include {root}/rescap/res_typical__cap_typical.spice",
              f".include {root}/rescap/res_typical__cap_typical__lin.spice", ".temp 27"]
    path = tmp_path / "kit_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def cells_of(library_text, names):
    found = {match.group(1): match.group(0)
             for match in re.finditer(r"^\.subckt (\S+) .*?^\.ends", library_text, re.M | re.S)}
    assert all(name in found for name in names)
    return "\n".join(found[name] for name in names) + "\n"


def clocked_deck(kit_header_path, library, title):
    return "\n".join([
        f"* {title}", f".include {kit_header_path}", f".include {library}",
        "vdd vpwr 0 1.8",
        "vclk clk 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)",
        "vd d 0 pulse(0 1.8 3n 50p 50p 9.95n 20n)",
        "xinv clk 0 0 vpwr vpwr clkb sky130_fd_sc_hd__inv_1",
        "xflop clk d vpwr 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1",
        "xmux d q clk clkb clk q 0 0 vpwr vpwr y sky130_fd_sc_hd__mux4_2",
        "cq q 0 2f", "cy y 0 2f",
        ".control", "op", "let idle = -i(vdd)", 'echo "result idle $&idle"',
        "tran 10p 60n", "meas tran mean avg i(vdd) from=5n to=60n",
        'echo "result mean $&mean"', ".endc", ".end", ""])


def test_cut_library_draws_the_kit_current(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref",
               "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not kit.is_file():
        pytest.fail(f"{kit} is missing")
    models = kit_header(tmp_path)
    library = tmp_path / "cells.spice"
    library.write_text(cells_of(kit.read_text(errors="replace"), KIT_CELLS))
    moved = binning.prebinned_library(models, library, tmp_path / "cut.spice")
    assert moved == library.read_text().count("sky130_fd_pr__nfet_01v8 ") + library.read_text(
    ).count("sky130_fd_pr__pfet_01v8_hvt ") + library.read_text().count(
        "sky130_fd_pr__special_nfet_01v8 ")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    results = {}
    for name, path in (("kit", library), ("cut", tmp_path / "cut.spice")):
        (tmp_path / f"{name}.sp").write_text(clocked_deck(models, path, name))
        process = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path,
                                 capture_output=True, text=True, timeout=300)
        assert process.returncode == 0, process.stdout[-2000:]
        results[name] = parse(process.stdout, name)
    assert results["kit"]["mean"] < 0 and results["kit"]["idle"] > 0
    assert results["cut"]["mean"] == pytest.approx(results["kit"]["mean"], rel=1e-4)
    assert results["cut"]["idle"] == pytest.approx(results["kit"]["idle"], rel=1e-3)


# Mismatch drawn outside ngspice
DRAWN_LIBRARY = """.subckt fet_cut d g s b mult=1
.param l = 1 w = 1
+ vth = {0.4+sw_mm*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + tox = {AGAUSS(0,1.0,1)}
m0 d g s b card l = {l} w = {w} delvto = {vth}
.ends fet_cut
.subckt special_cut d g s b
.model special_card nmos
+ toxe = {4e-9+MC_MM_SWITCH*AGAUSS(0,1.0,1)*1e-10} voff = {-0.2+MC_MM_SWITCH*AGAUSS(0, 1, 1)}
m0 d g s b special_card
.ends special_cut
.subckt cell A Y VGND VPWR
X0 Y A VGND VGND fet_cut w=0.42 l=0.15
X1 Y A VPWR VPWR fet_cut w=1 l=0.15
X2 Y A VGND VGND special_cut w=0.36 l=0.15
C0 A Y 0.1f
.ends cell
"""


def test_mismatch_draws_become_parameters_of_each_cell():
    text, keys = binning.explicit_mismatch(DRAWN_LIBRARY)
    lines = text.splitlines()
    assert "AGAUSS" not in "".join(line for line in lines if not line.startswith("*"))
    assert "* + tox = {AGAUSS(0,1.0,1)}" in lines
    assert ".subckt fet_cut d g s b mult=1 mm1=0" in lines
    assert ".subckt special_cut d g s b mm1=0 mm2=0" in lines
    assert "+ vth = {0.4+sw_mm*MC_MM_SWITCH*mm1/sqrt(l*w*mult)}" in lines
    assert "+ toxe = {4e-9+MC_MM_SWITCH*mm1*1e-10} voff = {-0.2+MC_MM_SWITCH*mm2}" in lines
    assert keys == {"cell": ["mm_x0_1", "mm_x1_1", "mm_x2_1", "mm_x2_2"]}
    assert ".subckt cell A Y VGND VPWR mm_x0_1=0 mm_x1_1=0 mm_x2_1=0 mm_x2_2=0" in lines
    assert "X0 Y A VGND VGND fet_cut w=0.42 l=0.15 mm1={mm_x0_1}" in lines
    assert "X2 Y A VGND VGND special_cut w=0.36 l=0.15 mm1={mm_x2_1} mm2={mm_x2_2}" in lines
