"""Figures that the benches compute from ngspice output, on inputs with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))

import loops_post  # noqa: E402
import noise  # noqa: E402

FREQUENCY = np.logspace(5, 11, 241)


def write_columns(path, columns):
    """A wrdata-style file: scale first, complex vectors as two columns under one name."""
    names, table = ["frequency"], [FREQUENCY]
    for name, values in columns.items():
        names += [name, name]
        table += [np.real(values), np.imag(values)]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.transpose(table)]
    path.write_text("\n".join(lines) + "\n")


def probe_files(folder, loop, gain, pole_hz):
    """Tian runs of a loop with driver admittance ya, load admittance yb and forward term k."""
    driver, loop_input, source = loops_post.PROBES[loop]
    s = 2j * np.pi * FREQUENCY
    ya = 1e-3 + s * 0.2e-12
    yb = 2e-3 + s * 0.5e-12
    k = -gain * (ya + yb) / (1 + s / (2 * np.pi * pole_hz)) / (1 + s / (2 * np.pi * 10 * pole_hz))
    determinant = k - ya - yb
    vb1 = ya / determinant
    vb2 = -1 / determinant
    write_columns(folder / f"tian_{loop}_v.txt", {f"v({driver})": vb1 + 1, f"v({loop_input})": vb1,
                                                   f"{source}#branch": yb * vb1})
    write_columns(folder / f"tian_{loop}_i.txt", {f"v({driver})": vb2, f"v({loop_input})": vb2,
                                                   f"{source}#branch": (k - ya) * vb2})
    return gain / (1 + s / (2 * np.pi * pole_hz)) / (1 + s / (2 * np.pi * 10 * pole_hz))


def expected_margin(loop_gain):
    level = np.abs(loop_gain)
    index = np.nonzero(level < 1)[0][0]
    return 180 + np.degrees(np.angle(loop_gain[index]))


def test_margin_of_a_known_loop(tmp_path):
    loop_gain = probe_files(tmp_path, "cm", 100, 1e6)
    crossing = loops_post.margin(tmp_path, "cm")
    assert crossing.phase_margin_deg == pytest.approx(expected_margin(loop_gain), abs=1.0)
    assert 15 < crossing.phase_margin_deg < 25


@pytest.mark.parametrize("weak", ["fp", "fn"])
def test_follower_figure_takes_the_weaker_side(tmp_path, weak, capsys):
    strong = "fn" if weak == "fp" else "fp"
    probe_files(tmp_path, "cm", 100, 1e6)
    probe_files(tmp_path, weak, 300, 1e6)
    probe_files(tmp_path, strong, 10, 1e6)
    for name in ("dm_0", "dm_31", "cm_0", "cm_31"):
        write_columns(tmp_path / f"yload_{name}.txt", {"v(x_p)": np.full(len(FREQUENCY), 500.0 + 0j),
                                                       "v(x_n)": np.zeros(len(FREQUENCY)) + 0j})
    weak_margin = loops_post.margin(tmp_path, weak).phase_margin_deg
    strong_margin = loops_post.margin(tmp_path, strong).phase_margin_deg
    assert weak_margin < strong_margin - 10
    loops_post.main.__globals__["os"].environ["SIGNOFF_DIR"] = str(tmp_path)
    assert loops_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["follower_pm_deg"]) == pytest.approx(weak_margin, abs=0.01)
    assert float(printed["g_load_min_ms"]) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("where", ["dm_0", "cm_31"])
def test_least_conductance_finds_the_lowest_and_keeps_its_sign(tmp_path, where):
    for name in ("dm_0", "dm_31", "cm_0", "cm_31"):
        admittance = np.full(len(FREQUENCY), 2e-3 + 1e-3j)
        if name == where:
            admittance[100] = -0.25e-3 + 1e-3j
        write_columns(tmp_path / f"yload_{name}.txt", {"v(x_p)": 1 / admittance, "v(x_n)": -1 / admittance})
    assert loops_post.least_conductance(tmp_path) == pytest.approx(-0.25, rel=1e-6)


def test_missing_and_garbled_probe_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        loops_post.margin(tmp_path, "cm")
    (tmp_path / "tian_cm_v.txt").write_text("frequency v(cmc_o)\n1e5 nonsense\n")
    (tmp_path / "tian_cm_i.txt").write_text("frequency v(cmc_o)\n1e5 1\n")
    with pytest.raises(ValueError):
        loops_post.margin(tmp_path, "cm")


def test_noise_device_totals_leave_out_parts():
    vectors = {
        "onoise_spectrum": np.array([0, 5.0, 0]),
        "onoise_n.xdut.xcore.xinput.xmin_p.nsg13_lv_nmos": np.array([0, 3.0, 0]),
        "onoise_n.xdut.xcore.xinput.xmin_p.nsg13_lv_nmos_idid": np.array([0, 2.9, 0]),
        "onoise_n.xdut.xcore.xload.xrl_p.nr1": np.array([0, 4.0, 0]),
        "onoise_n.xdut.xcore.xload.xrl_p.nr1_body thermal noise": np.array([0, 4.0, 0]),
    }
    totals = noise.device_totals(vectors)
    assert totals == {"n.xdut.xcore.xinput.xmin_p.nsg13_lv_nmos": 3.0, "n.xdut.xcore.xload.xrl_p.nr1": 4.0}


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xcore.xinput.xmin_p.nsg13_lv_nmos", "input_pair"),
    ("n.xdut.xcore.xinput.xmcas_n.nsg13_lv_nmos", "cascodes"),
    ("n.xdut.xcore.xinput.xmcm_a.nsg13_lv_pmos", "cmfb"),
    ("n.xdut.xcore.xload.xmai_p.nsg13_lv_pmos", "active_inductor"),
    ("n.xdut.xcore.xload.xrai_n.nr1", "active_inductor"),
    ("n.xdut.xcore.xload.xmtrim_p.nsg13_lv_pmos", "trim"),
    ("n.xdut.xcore.xload.xrst_n.nr1", "trim"),
    ("n.xdut.xcore.xload.xmx_n.nsg13_lv_pmos", "cross_coupled"),
    ("n.xdut.xcore.xload.xrl_p.nr1", "load_resistor"),
    ("r.xenv.xlg_p.rcoil", "coils"),
    ("r.xbaw.xbvd.r1", "resonator"),
    ("n.xdut.xcore.xfollower.xp.xmf.nsg13_lv_nmos", "follower"),
    ("r.somewhere_else", "other"),
])
def test_noise_groups(device, group):
    assert noise.group_of(device) == group


EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n s_p s_n x_p x_n out_p out_n vdd vss
X0 x_n vcas xinput_d_n vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u
X1 vdd xload_ga_n x_n vdd sg13_lv_pmos ad=1.7p pd=10.68u w=5u l=0.13u
X2 xinput_d_p xinput_gate_p s_p vss sg13_lv_nmos w=3.5u l=0.13u
X3 vdd x_p vss rppd l=11u w=4u b=0
X4 x_n x_p vdd vdd sg13_lv_pmos w=4u l=0.13u
X5 xbank_xbit0_sw_p xbank_xbit0_gate xbank_xbit0_sw_n vss sg13_lv_nmos w=5u l=0.13u
X6 vg xinput_gate_n vss rhigh l=1.85u w=0.5u b=0
X7 x_p cmc_i xload_st_p vdd sg13_lv_pmos w=6u l=0.5u
X8 xfollower_xp_drain vdd vss rppd l=3.2u w=2u b=0
X9 x_p xinput_x_cm vss rhigh l=7.35u w=0.5u b=0
Cw0 x_p vss 1e-15
.ends
"""


def test_extracted_core_groups():
    groups = noise.extracted_groups(EXTRACTED)
    assert groups == {"x0": "cascodes", "x1": "active_inductor", "x2": "input_pair", "x3": "load_resistor",
                      "x4": "cross_coupled", "x5": "bank", "x6": "gate_bias", "x7": "trim", "x8": "follower",
                      "x9": "cmfb"}
    assert noise.group_of("n.xdut.xcore.x2.nsg13_lv_nmos", groups) == "input_pair"
    assert noise.group_of("r.xenv.xlg_p.rcoil", groups) == "coils"
    assert noise.group_of("n.xdut.xcore.x99.nr1", groups) == "other"


def test_extracted_groups_need_the_core():
    assert noise.extracted_groups("* nothing here\n.subckt lna_bias a b\nX0 a b rppd w=1u l=1u\n.ends\n") == {}


import lna_bench  # noqa: E402


class FakeNetlist:
    def __init__(self, text):
        self.text = text

    def read_text(self):
        return self.text


def test_inner_names_follow_the_netlist():
    schematic = {"netlist": FakeNetlist(".subckt lna_core a b\nxinput a b lna_input\n.ends\n.subckt lna_input a b\n.ends\n")}
    flat = {"netlist": FakeNetlist(EXTRACTED)}
    assert lna_bench.inner(schematic, "xfollower.xp.drain") == "xdut.xcore.xfollower.xp.drain"
    assert lna_bench.inner(flat, "xfollower.xp.drain") == "xdut.xcore.xfollower_xp_drain"
    macro = {"netlist": FakeNetlist("* lna_top, extracted by Magic\n.subckt lna_top a b\nX0 a b rppd w=1u l=1u\n.ends\n")}
    assert lna_bench.inner(macro, "xfollower.xp.drain") == "xdut.xcore_xfollower_xp_drain"
    assert lna_bench.flat_top(macro) and not lna_bench.flat_top(flat) and not lna_bench.flat_top(schematic)


def test_copies_take_the_cell_sizes():
    assert lna_bench.device_size("lna_follower", "xr3") == ("2u", "3.2u")
    lines = lna_bench.resistor_copy("copy_r3", "lna_follower", "xr3", "node")
    assert "rppd w=2u l=3.2u" in lines and "ecopy_r3 copy_r3_c 0 node 0 1" in lines
    trim = lna_bench.pmos_copy("copy_trim", "lna_load", "xmtrim_p", "g", "d", "s")
    assert "sg13_lv_pmos w=12u l=0.5u ng=2" in trim and "ecopy_trim_s copy_trim_s 0 s 0 1" in trim
    ai = lna_bench.pmos_copy("copy_ai", "lna_load", "xmai_p", "g", "d")
    assert "xcopy_ai copy_ai_d copy_ai_g vdd vdd" in ai and "_s " not in ai


def test_copy_of_a_missing_device_fails():
    with pytest.raises(lna_bench.BenchError):
        lna_bench.device_size("lna_follower", "xnothere")
    with pytest.raises(KeyError):
        lna_bench.device_size("lna_follower", "xr3", ("w", "nf"))
