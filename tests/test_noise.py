import math

import pytest

from denharm import noise

# one noise point as ngspice writes it: a summer unit, an amplifier transistor with two
# sources, the pin resistor and a top-level load resistor, in volts per root hertz
PARTS = {
    "frequency": 1e6,
    "inoise_spectrum": 1e-7,
    "onoise_n.xsummer.xr_i0_l1_1.nr1": 3e-9,
    "onoise_n.xsummer.xr_i0_l1_1.nr1_body thermal noise": 3e-9,
    "onoise_n.xamp_i.xpm2.nsg13_lv_pmos": 5e-9,
    "onoise_n.xamp_i.xpm2.nsg13_lv_pmos_flicker": 4e-9,
    "onoise_n.xamp_i.xpm2.nsg13_lv_pmos_idid": 3e-9,
    "onoise_n.xamp_i.xro.nr1": 1e-9,
    "onoise_rseries_i": 2e-9,
    "onoise_rseries_i_thermal": 2e-9,
}
TOTAL = math.sqrt(3e-9**2 + 5e-9**2 + 1e-9**2 + 2e-9**2)


def write_raw(path, vectors):
    lines = [
        "Title: test",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines += ["Values:", f" 0\t{list(vectors.values())[0]:.15e}"]
    lines += [f"\t{value:.15e}" for value in list(vectors.values())[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sources_are_not_counted_twice():
    totals = noise.device_totals(PARTS | {"onoise_spectrum": TOTAL})
    assert sorted(totals) == ["n.xamp_i.xpm2.nsg13_lv_pmos", "n.xamp_i.xro.nr1", "n.xsummer.xr_i0_l1_1.nr1", "rseries_i"]


def test_groups_by_instance_path():
    assert noise.group_of("n.xamp_q.xro.nr1") == "pin_resistor"
    assert noise.group_of("n.xamp_q.xrf1.nr1") == "amplifier"
    assert noise.group_of("r.xladder_i.xc1.r1") == "ladder"
    assert noise.group_of("n.xbias.xrt1.nr1") == "bias"
    assert noise.group_of("rtap_i3") == "drivers"
    assert noise.group_of("rtissue_q") == "load"
    assert noise.group_of("rsupply") == "other"


def test_shares_from_a_rawfile(tmp_path):
    path = write_raw(tmp_path / "noise_parts_i.raw", PARTS | {"onoise_spectrum": TOTAL})
    shares = noise.shares(noise.read_raw(path))
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["amplifier"] == pytest.approx(100 * 25 / 39)
    assert shares["pin_resistor"] == pytest.approx(100 * 1 / 39)
    assert shares["summer"] == pytest.approx(100 * 9 / 39)
    assert shares["load"] == pytest.approx(100 * 4 / 39)


def test_parts_that_miss_the_total_fail(tmp_path):
    path = write_raw(tmp_path / "noise_parts_i.raw", PARTS | {"onoise_spectrum": 2 * TOTAL})
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.shares(noise.read_raw(path))


def test_short_rawfile_fails(tmp_path):
    path = write_raw(tmp_path / "noise_parts_i.raw", PARTS | {"onoise_spectrum": TOTAL})
    path.write_text(path.read_text().rsplit("\n", 2)[0] + "\n")
    with pytest.raises(noise.NoiseError, match="values for"):
        noise.read_raw(path)


def test_missing_rawfiles_fail(tmp_path, capsys):
    assert noise.main([str(tmp_path)]) == 1
    assert "no such rawfile" in capsys.readouterr().err
