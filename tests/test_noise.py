import math

import numpy as np
import pytest

from commands import figures, run_module
from tsense.noise import (NoiseError, band_power, block_of, device_of, device_spectra, noise_shares, read_raw,
                          share_under, summary)

FREQS = 10 ** np.linspace(0, 9, 181)
BAND = FREQS[-1] - FREQS[0]
MOS_PARTS = ("flicker", "flicker", "idid", "igig")


def write_raw(path, freqs, columns, body=None):
    """An ngspice binary raw file of one real plot: frequency, then the named columns."""
    names = ["frequency", *(name for name, _ in columns)]
    lines = ["Title: noise test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(freqs)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    table = np.column_stack([freqs, *(values for _, values in columns)]).astype("<f8")
    data = table.tobytes() if body is None else body
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)
    return path


def mos(name, density):
    """A MOS source with its components, the first flicker empty as ngspice writes it."""
    parts = [(f"onoise_{name}", density)]
    shares = (0.0, 0.5, 0.3, 0.2)
    parts += [(f"onoise_{name}_{part}", density * math.sqrt(share)) for part, share in zip(MOS_PARTS, shares)]
    return parts


def plot(ota=2e-7, core=4e-7, cap=1e-8, top=5e-9):
    """Four devices with white spectra; their powers add up to the total."""
    columns = [*mos("n.x1.xota.xm1.nsg13_lv_nmos", np.full(FREQS.size, ota)),
               *mos("n.x1.xcore.xmp1a.nsg13_lv_pmos", np.full(FREQS.size, core)),
               ("onoise_r.xcload.r1", np.full(FREQS.size, cap)),
               ("onoise_r.xcload.r1_thermal", np.full(FREQS.size, cap)),
               ("onoise_rsup", np.full(FREQS.size, top))]
    total = math.sqrt(ota ** 2 + core ** 2 + cap ** 2 + top ** 2)
    columns.append(("onoise_spectrum", np.full(FREQS.size, total)))
    return columns


# integration

def test_white_noise_integrates_to_its_band():
    assert band_power(FREQS, np.full(FREQS.size, 1e-6)) == pytest.approx(1e-12 * BAND, rel=1e-9)


def test_flicker_noise_integrates_to_its_logarithm():
    density = np.sqrt(1e-10 / FREQS)
    assert band_power(FREQS, density) == pytest.approx(1e-10 * math.log(1e9), rel=1e-9)


def test_steeper_slope_is_exact_too():
    density = np.sqrt(1e-6 / FREQS ** 2)
    assert band_power(FREQS, density) == pytest.approx(1e-6 * (1 - 1e-9), rel=1e-9)


def test_density_is_squared():
    once = band_power(FREQS, np.full(FREQS.size, 1e-6))
    assert band_power(FREQS, np.full(FREQS.size, 2e-6)) == pytest.approx(4 * once, rel=1e-12)


def test_zero_stretch_falls_back_to_the_trapezoid():
    density = np.where(FREQS < 1e3, 0.0, 1e-6)
    expected = 1e-12 * (FREQS[-1] - FREQS[FREQS >= 1e3][0])
    previous = FREQS[FREQS < 1e3][-1]
    expected += 0.5 * 1e-12 * (FREQS[FREQS >= 1e3][0] - previous)
    assert band_power(FREQS, density) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("freqs", [FREQS[::-1], np.r_[0.0, FREQS[1:]], FREQS[:1]])
def test_bad_frequencies_fail(freqs):
    with pytest.raises(NoiseError):
        band_power(freqs, np.full(freqs.size, 1e-6))


# names

@pytest.mark.parametrize("source, device, block", [
    ("n.x1.xota.xm1.nsg13_lv_nmos", "x1.xota.xm1", "x1.xota"),
    ("q.x1.xcore.xq1.qnpn13g2", "x1.xcore.xq1", "x1.xcore"),
    ("r.x1.xcore.xq1.rsub", "x1.xcore.xq1", "x1.xcore"),
    ("r.xcload.r1", "xcload", "top"),
    ("rsup", "rsup", "top"),
])
def test_devices_and_blocks(source, device, block):
    assert device_of(source) == device
    assert block_of(device_of(source)) == block


def test_components_are_left_out():
    own = device_spectra(dict((name, [values]) for name, values in plot()))
    assert sorted(own) == ["n.x1.xcore.xmp1a.nsg13_lv_pmos", "n.x1.xota.xm1.nsg13_lv_nmos", "r.xcload.r1", "rsup"]


def test_a_repeated_source_fails():
    columns = {name: [values] for name, values in plot()}
    columns["onoise_rsup"].append(columns["onoise_rsup"][0])
    with pytest.raises(NoiseError, match="listed 2 times"):
        device_spectra(columns)


# shares

def shares_of(tmp_path, **sizes):
    freqs, columns = read_raw(write_raw(tmp_path / "plot.raw", FREQS, plot(**sizes)))
    return noise_shares(freqs, columns)


def test_known_shares(tmp_path):
    total, devices, blocks = shares_of(tmp_path)
    powers = {"x1.xota.xm1": 4e-14, "x1.xcore.xmp1a": 16e-14, "xcload": 1e-16, "rsup": 2.5e-17}
    assert total == pytest.approx(sum(powers.values()) * BAND, rel=1e-9)
    for device, power in powers.items():
        assert devices[device] == pytest.approx(power * BAND, rel=1e-9)
    assert blocks["top"] == pytest.approx((1e-16 + 2.5e-17) * BAND, rel=1e-9)
    assert share_under(devices, "x1.xota", total) == pytest.approx(400 / (20 + 0.01 + 0.0025), rel=1e-6)


@pytest.mark.parametrize("ota, core", [(4e-7, 2e-7), (2e-7, 4e-7)])
def test_unequal_devices_in_both_orders(tmp_path, ota, core):
    total, devices, blocks = shares_of(tmp_path, ota=ota, core=core)
    lines, values = summary(total, devices, blocks)
    expected = 100 * ota ** 2 / (ota ** 2 + core ** 2 + 1e-16 + 2.5e-17)
    assert values["ota_share_pct"] == pytest.approx(expected, rel=1e-6)
    assert values["covered_pct"] == pytest.approx(100, rel=1e-9)
    first = "x1.xota.xm1" if ota > core else "x1.xcore.xmp1a"
    assert lines[0].split()[1] == first


def test_noise_uv_rms(tmp_path):
    _, values = summary(*shares_of(tmp_path))
    assert values["noise_uv_rms"] == pytest.approx(math.sqrt((16e-14 + 4e-14 + 1e-16 + 2.5e-17) * BAND) * 1e6,
                                                   rel=1e-9)


def test_a_missing_device_fails(tmp_path):
    columns = [column for column in plot() if not column[0].startswith("onoise_n.x1.xcore")]
    freqs, read = read_raw(write_raw(tmp_path / "plot.raw", FREQS, columns))
    with pytest.raises(NoiseError, match="add up to"):
        summary(*noise_shares(freqs, read))


def test_no_ota_fails(tmp_path):
    total, devices, blocks = shares_of(tmp_path)
    with pytest.raises(NoiseError, match="no device under x1.xamp"):
        summary(total, devices, blocks, ota="x1.xamp")


def test_no_total_fails(tmp_path):
    columns = [column for column in plot() if column[0] != "onoise_spectrum"]
    freqs, read = read_raw(write_raw(tmp_path / "plot.raw", FREQS, columns))
    with pytest.raises(NoiseError, match="no onoise_spectrum"):
        noise_shares(freqs, read)


# the raw file

def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


def test_text_file_fails(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_text("frequency onoise_spectrum\n1 1e-6\n")
    with pytest.raises(NoiseError, match="Binary"):
        read_raw(path)


def test_short_body_fails(tmp_path):
    path = write_raw(tmp_path / "plot.raw", FREQS, plot(), body=b"\0" * 100)
    with pytest.raises(NoiseError, match="bytes of values"):
        read_raw(path)


def test_nan_fails(tmp_path):
    columns = plot()
    columns[0][1][5] = np.nan
    with pytest.raises(NoiseError, match="NaN|nan"):
        read_raw(write_raw(tmp_path / "plot.raw", FREQS, columns))


def test_complex_plot_fails(tmp_path):
    path = write_raw(tmp_path / "plot.raw", FREQS, plot())
    path.write_bytes(path.read_bytes().replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(NoiseError, match="complex"):
        read_raw(path)


# as the post step

def test_post_step_prints_its_figures(tmp_path):
    write_raw(tmp_path / "noise_devices.raw", FREQS, plot())
    result = run_module("tsense.noise", signoff_dir=tmp_path)
    values = figures(result)
    assert values["ota_share_pct"] == pytest.approx(100 * 4 / (20 + 0.01 + 0.0025), rel=1e-5)
    assert "device x1.xcore.xmp1a" in result.stdout
    assert "block x1.xota" in result.stdout


def test_post_step_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "noise_devices.raw").write_bytes(b"Title: x\nBinary:\n\x00\x01")
    result = run_module("tsense.noise", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "tsense.noise:" in result.stderr
