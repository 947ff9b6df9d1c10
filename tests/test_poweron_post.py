# ============================================================================
# test_poweron_post.py  known answers for the power-on bench measurement
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("poweron_post", ROOT / "benches" / "poweron_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.8
RAMP = 2e-6
RELEASE = 4.25e-6
TRACK = 5.25e-6
VIN = 0.3


def make_wave(boost_ns=50.0, early_track=False, top_dip=None, released=True, step=1e-9):
    """gboost rises from VSS at a slope that reaches vin + 0.7 V boost_ns after track rises."""
    time = np.arange(0.0, 7e-6, step)
    vdda = np.clip(time / RAMP, 0, 1) * VDD
    pd = vdda * (time < RELEASE) if released else vdda.copy()
    track = np.where(time >= TRACK, vdda, 0.0)
    if early_track:
        track = np.where((time >= 3e-6) & (time < 3.2e-6), vdda, track)
    slope = (VIN + post.BOOST_V) / (boost_ns * 1e-9)
    gboost = np.clip((time - TRACK) * slope, 0, VIN + 2 * post.BOOST_V)
    if early_track:
        gboost = np.where((time >= 3e-6) & (time < 3.2e-6), VIN + 1.4, gboost)
    vin = np.full_like(time, VIN)
    top = np.full_like(time, 0.9)
    if top_dip is not None:
        when, level = top_dip
        top[np.argmin(np.abs(time - when))] = level
    return {"time": time, "vdda": vdda, "pd": pd, "xch.track": track,
            "xch.gboost": gboost, "vin": vin, "xch.top": top}


def write(path, wave, drop=None, garble=False):
    names = [name for name in post.COLUMNS if name != drop]
    lines = [" ".join(names)]
    for row in range(len(wave["time"])):
        lines.append(" ".join(f"{wave[name][row]:.9e}" for name in names))
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_gboost_known_delay(tmp_path):
    wave = post.read_wave(write(tmp_path / "w.txt", make_wave(boost_ns=50.0)))
    assert post.gboost_delay(wave) * 1e9 == pytest.approx(50.0, abs=1.0)


def test_gboost_twice_as_slow(tmp_path):
    wave = post.read_wave(write(tmp_path / "w.txt", make_wave(boost_ns=100.0)))
    assert post.gboost_delay(wave) * 1e9 == pytest.approx(100.0, abs=1.0)


def test_track_before_release_is_ignored():
    assert post.gboost_delay(make_wave(boost_ns=30.0, early_track=True)) * 1e9 == pytest.approx(30.0, abs=1.0)


def test_release_is_the_falling_edge():
    assert post.release_time(make_wave()) == pytest.approx(RELEASE, abs=2e-9)


def test_never_released_fails():
    with pytest.raises(post.MeasureError):
        post.gboost_delay(make_wave(released=False))


def test_no_boost_fails():
    wave = make_wave()
    wave["xch.gboost"] = wave["vin"] + 0.5
    with pytest.raises(post.MeasureError):
        post.gboost_delay(wave)


def test_top_minimum_either_order(tmp_path, capsys):
    for first, second in ((-0.05, -0.2), (-0.2, -0.05)):
        wave = make_wave(top_dip=(2e-6, first))
        wave["xch.top"][np.argmin(np.abs(wave["time"] - 6e-6))] = second
        folder = tmp_path / f"run{first}"
        folder.mkdir()
        write(folder / "poweron_wave.txt", wave)
        assert post.main(["poweron_post.py", str(folder)]) == 0
        assert "top_min_v = -0.2000" in capsys.readouterr().out


def test_missing_column_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_wave(write(tmp_path / "w.txt", make_wave(), drop="xch.gboost"))


def test_garbled_number_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_wave(write(tmp_path / "w.txt", make_wave(), garble=True))


def test_missing_file_fails(tmp_path):
    assert post.main(["poweron_post.py", str(tmp_path)]) == 1


def test_gboost_only_leaves_the_top_plate_out(tmp_path, capsys):
    write(tmp_path / "poweron_wave.txt", make_wave(boost_ns=40.0, top_dip=(6e-6, -0.3)))
    assert post.main(["poweron_post.py", str(tmp_path), "--gboost-only"]) == 0
    out = capsys.readouterr().out
    assert "top_min_v" not in out
    assert "gboost_ns = 40." in out or "gboost_ns = 39." in out
