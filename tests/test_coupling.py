"""Tests of scampmeas.coupling on small netlists with known sums."""
import subprocess
import sys
from pathlib import Path

import pytest

from scampmeas.coupling import main, read_netlist, spice_value
from scampmeas.wave import MeasError
from cli import run_main

ROOT = Path(__file__).resolve().parent.parent

# X nets to output nets: 0.25 + 0.5 + 1.5 + 0.75 fF = 3.0 fF for pair xo;
# C5 sits inside one group and the X line is a device, neither counts.
NETLIST = """\
* extracted cap_array
.subckt cap_array XP XN BSP BSN BFP BFN BG1P BG1N BG2P BG2N VSS
XCSP1 XP BSP cap_cmim w=20u l=10u
XCFP1 xp bfp cap_cmim w=20u l=10u
C0 XP BFP 0.25f
C1 bfp BG1P 5e-16
C2 xn
+ BFN
+ 1.5fF
C3 BFN XN c=0.75f
C4 XP VSS 12f
C5 XP BG1P 9f
C6 BSN VSS 0.1p m=2
.ends cap_array
"""


def write(tmp_path, text, name="cap_array.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def run(argv, capsys):
    rc, figs, _, err = run_main(main, argv, capsys)
    return rc, figs, err


@pytest.mark.parametrize("text, farads", [("1.2f", 1.2e-15), ("3e-15", 3e-15), ("0.1p", 1e-13),
                                          ("2fF", 2e-15), ("1MEG", 1e6), ("4", 4.0), ("5a", 5e-18)])
def test_spice_value(text, farads):
    assert spice_value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "f1", "1..2f", "", "{cx}"])
def test_spice_value_garbled(text):
    with pytest.raises(MeasError):
        spice_value(text)


def test_known_sum_any_case_and_continuation(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", "xo:xp,XN,bg1p,BG1N:bfp,bfn", "--pair", "p:XP:BFP"], capsys)
    assert rc == 0
    assert figs["xo_ff"] == pytest.approx(3.0, abs=1e-9)
    assert figs["p_ff"] == pytest.approx(0.25, abs=1e-9)


def test_groups_in_either_order(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    _, one, _ = run([p, "--pair", "n:XN:BFN"], capsys)
    _, two, _ = run([p, "--pair", "n:BFN:XN"], capsys)
    assert one["n_ff"] == two["n_ff"] == pytest.approx(2.25, abs=1e-9)


def test_sides_apart(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", "p:XP,BG1P:BFP", "--pair", "n:XN,BG1N:BFN"], capsys)
    assert rc == 0
    assert figs["p_ff"] == pytest.approx(0.75, abs=1e-9)
    assert figs["n_ff"] == pytest.approx(2.25, abs=1e-9)


def test_multiplier_and_devices_left_out(tmp_path):
    caps, nets = read_netlist(write(tmp_path, NETLIST))
    assert len(caps) == 7
    assert caps[-1][:2] == ("bsn", "vss") and caps[-1][2] == pytest.approx(2e-13)
    assert {"xp", "xn", "bsp", "bg1n", "bg2p", "vss"} <= nets


def test_cell_selects_one_subcircuit(tmp_path, capsys):
    text = NETLIST + ".subckt other XP BFP\nC9 XP BFP 100f\n.ends other\n"
    p = write(tmp_path, text)
    _, figs, _ = run([p, "--pair", "p:XP:BFP", "--cell", "CAP_ARRAY"], capsys)
    assert figs["p_ff"] == pytest.approx(0.25, abs=1e-9)
    _, figs, _ = run([p, "--pair", "p:XP:BFP", "--cell", "other"], capsys)
    assert figs["p_ff"] == pytest.approx(100.0, abs=1e-9)


def test_no_coupling_is_zero(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", "z:BSP:BFN"], capsys)
    assert rc == 0 and figs["z_ff"] == 0.0


# ---- inputs that must fail


def test_missing_net_fails(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, figs, err = run([p, "--pair", "xo:XP,XQ:BFP"], capsys)
    assert rc == 1 and not figs
    assert "no net xq" in err


def test_garbled_value_fails(tmp_path, capsys):
    p = write(tmp_path, NETLIST.replace("0.25f", "0.2.5f"))
    rc, figs, err = run([p, "--pair", "p:XP:BFP"], capsys)
    assert rc == 1 and not figs
    assert "0.2.5f" in err


def test_capacitor_without_value_fails(tmp_path, capsys):
    p = write(tmp_path, NETLIST.replace("C4 XP VSS 12f", "C4 XP VSS"))
    rc, _, err = run([p, "--pair", "p:XP:BFP"], capsys)
    assert rc == 1 and "no value" in err


def test_missing_file_fails(tmp_path, capsys):
    rc, _, err = run([tmp_path / "none.spice", "--pair", "p:XP:BFP"], capsys)
    assert rc == 1 and "cannot read" in err


def test_binary_file_fails(tmp_path, capsys):
    p = tmp_path / "cap_array.spice"
    p.write_bytes(b"\xff\xfe\x00C0 XP BFP 1f")
    rc, _, _ = run([p, "--pair", "p:XP:BFP"], capsys)
    assert rc == 1


def test_missing_cell_fails(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, _, err = run([p, "--pair", "p:XP:BFP", "--cell", "ota_fc"], capsys)
    assert rc == 1 and "no subcircuit" in err


@pytest.mark.parametrize("pair", ["p:XP", "p:XP:BFP:BFN", "1p:XP:BFP", "p:XP,:BFP", "p:XP,BFP:BFP"])
def test_malformed_pair_fails(tmp_path, capsys, pair):
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", pair], capsys)
    assert rc == 1 and not figs


def test_no_pair_fails(tmp_path, capsys):
    rc, _, _ = run([write(tmp_path, NETLIST)], capsys)
    assert rc == 1


def test_command_line(tmp_path):
    p = write(tmp_path, NETLIST)
    r = subprocess.run([sys.executable, "-m", "scampmeas.coupling", str(p), "--pair", "xo:XP,XN:BFP,BFN"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0
    assert r.stdout.strip() == "xo_ff = 2.5"
    r = subprocess.run([sys.executable, "-m", "scampmeas.coupling", str(tmp_path / "none")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and r.stdout == ""


# ---- a share taken off
def test_less_takes_the_share_off(tmp_path, capsys):
    # 0.25 fF less an eighth of XP to VSS (12 fF): -1.25 fF, below zero
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", "p:XP:BFP", "--less", "p:XP:VSS:0.125", "--pair", "n:XN:BFN"], capsys)
    assert rc == 0
    assert figs["p_ff"] == pytest.approx(-1.25, abs=1e-9)
    assert figs["n_ff"] == pytest.approx(2.25, abs=1e-9)


def test_less_of_a_small_share(tmp_path, capsys):
    # 2.25 fF less a quarter of BSN to VSS (0.2 pF): -47.75 fF
    p = write(tmp_path, NETLIST)
    _, figs, _ = run([p, "--pair", "n:XN:BFN", "--less", "n:BSN:VSS:0.25"], capsys)
    assert figs["n_ff"] == pytest.approx(2.25 - 50.0, abs=1e-9)


def test_gain4_groups(tmp_path, capsys):
    # Cg1 on the output side: C5 (XP to BG1P, 9 fF) counts beside C0, less a
    # quarter of XP to VSS (12 fF): 0.25 + 9 - 3 = 6.25 fF; at gain 8 it is inside X's group
    p = write(tmp_path, NETLIST)
    rc, figs, _ = run([p, "--pair", "g4:XP,BG2P:BFP,BFN,BG1P,BG1N", "--less", "g4:XP:VSS:0.25",
                       "--pair", "g8:XP,BG1P,BG2P:BFP,BFN"], capsys)
    assert rc == 0
    assert figs["g4_ff"] == pytest.approx(6.25, abs=1e-9)
    assert figs["g8_ff"] == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("less, message", [
    ("q:XP:VSS:0.125", "no pair q"),
    ("p:XP:VSS", "not a fraction"),
    ("p:XP:VSS:x", "not a fraction"),
    ("p:XP:VSS:2", "fraction must lie"),
    ("p:XP:VSS:-0.5", "fraction must lie"),
    ("p:XQ:VSS:0.5", "no net xq"),
])
def test_less_garbled_fails(tmp_path, capsys, less, message):
    p = write(tmp_path, NETLIST)
    rc, figs, err = run([p, "--pair", "p:XP:BFP", "--less", less], capsys)
    assert rc == 1 and not figs
    assert message in err


def test_less_twice_fails(tmp_path, capsys):
    p = write(tmp_path, NETLIST)
    rc, _, err = run([p, "--pair", "p:XP:BFP", "--less", "p:XP:VSS:0.1", "--less", "p:XN:BFN:0.1"], capsys)
    assert rc == 1 and "two --less" in err
