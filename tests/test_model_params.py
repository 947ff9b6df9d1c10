# ============================================================================
# test_model_params.py  known answers for the model's block-run figures
# ============================================================================

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import frontend  # noqa: E402
import model_params  # noqa: E402

UNIT = 5.4e-15


def unit_weights(shift_units=61):
    weights = {f"bot{bit}": (2 ** bit) * UNIT for bit in range(10)}
    weights["botd"] = UNIT
    weights["bots"] = shift_units * UNIT
    return weights


# ---------------------------------------------------------------- figures
def test_figures_reads_each_name():
    text = "gain_dc = 10.5\nnoise = 1\nhold_f = 1.2e-12\n"
    assert model_params.figures(text, ["gain_dc", "hold_f"]) == {"gain_dc": 10.5, "hold_f": 1.2e-12}


def test_figures_missing_twice_or_nan_fail():
    with pytest.raises(frontend.BenchError):
        model_params.figures("gain_dc = 10.5\n", ["gain_dc", "hold_f"])
    with pytest.raises(frontend.BenchError):
        model_params.figures("gain_dc = 1\ngain_dc = 2\n", ["gain_dc"])
    with pytest.raises(frontend.BenchError):
        model_params.figures("gain_dc = nan\n", ["gain_dc"])
    with pytest.raises(frontend.BenchError):
        model_params.figures("", ["gain_dc"])


def test_offset_without_a_change_fails():
    assert model_params.offset_mv("offset_mv = -1.25\n") == pytest.approx(-1.25)
    with pytest.raises(frontend.BenchError):
        model_params.offset_mv("offset_mv = 1000\n")


def test_input_noise_is_output_over_gain():
    assert model_params.input_noise_v({"gain_dc": 10.0, "onoise_v": 4e-3}) == pytest.approx(4e-4)
    with pytest.raises(frontend.BenchError):
        model_params.input_noise_v({"gain_dc": 0.5, "onoise_v": 4e-3})


# ---------------------------------------------------------------- front end
def reads_for(levels, held, slope=1.5e-3, residue=0.0):
    """Readings of an array whose top plate holds the input held(x)."""
    weights = unit_weights()
    reads = {}
    for index, level in enumerate(levels):
        x = held(1024 * level["vin"] / 1.8)
        high = slope * (frontend.code_weight(weights, level["code"]) - x)
        low = slope * (frontend.code_weight(weights, level["other"]) - x)
        reads[f"hold{index}"] = high
        reads[f"step{index}"] = low
        reads[f"early{index}"] = low + residue * (high - low)
    return reads


def test_front_end_recovers_held_input_and_residue():
    _, levels, _ = model_params.front_plan(1.8)
    reads = reads_for(levels, lambda x: x + 0.25, residue=-0.01)
    results = model_params.front_end(reads, levels, unit_weights(), 1.8)
    for result in results:
        assert result["held"] - result["x"] == pytest.approx(0.25, abs=1e-9)
        assert result["slope"] == pytest.approx(1.5e-3, rel=1e-9)
        assert result["residue"] == pytest.approx(-0.01, abs=1e-12)


def test_front_plan_moves_the_plates_between_levels_with_the_top_plate_held():
    timeline, levels, stop = model_params.front_plan(1.8)
    assert levels[0]["change"] == levels[0]["start"]
    for before, level in zip(levels, levels[1:]):
        change = level["change"]
        assert change > before["start"]
        # top plate at vcm in fast mode before the plates move, and still while they do
        assert timeline.level("fast", change) == 1 and timeline.level("top_samp", change) == 1
        code_before = sum(timeline.level(f"dac{bit}", change + 0.5 * model_params.PERIOD) << bit for bit in range(10))
        code_after = sum(timeline.level(f"dac{bit}", change + 1.5 * model_params.PERIOD) << bit for bit in range(10))
        assert code_before == before["other"] and code_after == level["code"]
        assert timeline.level("fast", change + model_params.LEVEL_FAST + 1e-12) == 0
        assert level["start"] == pytest.approx(change + model_params.LEVEL_FAST + model_params.LEVEL_SLOW)
    assert stop > levels[-1]["start"]


def test_front_end_rejects_a_reversed_step():
    _, levels, _ = model_params.front_plan(1.8)
    reads = reads_for(levels, lambda x: x, slope=-1.5e-3)
    with pytest.raises(frontend.BenchError):
        model_params.front_end(reads, levels, unit_weights(), 1.8)


def test_sampler_bow_drops_the_line_and_keeps_the_bow():
    _, levels, _ = model_params.front_plan(1.8)
    bowed = lambda x: x + 0.3 + 1e-3 * x + 0.5 * 4 * (x / 1024) * (1 - x / 1024)  # noqa: E731
    results = model_params.front_end(reads_for(levels, bowed), levels, unit_weights(), 1.8)
    bow = numpy.polyval(model_params.sampler_bow(results), numpy.array([0.0, 512.0, 1023.0]))
    assert bow[1] - (bow[0] + bow[2]) / 2 == pytest.approx(0.5, abs=0.02)

    straight = model_params.front_end(reads_for(levels, lambda x: 0.999 * x - 2), levels, unit_weights(), 1.8)
    assert numpy.abs(numpy.polyval(model_params.sampler_bow(straight), numpy.arange(1024))).max() < 1e-6


# ---------------------------------------------------------------- drivers
def test_driver_error_follows_the_previous_trial():
    error = model_params.driver_error(0.01)
    # 768 follows 512 (up by 256), 256 follows 512 (down by 256), 512 follows the pre-load
    assert error(768) == pytest.approx(-2.56)
    assert error(256) == pytest.approx(2.56)
    assert error(512) == 0.0
    # 301 follows 302 (down by 1), 303 follows 302 (up by 1)
    assert error(301) == pytest.approx(0.01)
    assert error(303) == pytest.approx(-0.01)


# ---------------------------------------------------------------- alpha
def test_model_alpha_is_the_unit_ratio():
    assert model_params.model_alpha(unit_weights()) == pytest.approx(61.0, abs=1e-9)
    assert model_params.model_alpha(unit_weights(64)) == pytest.approx(64.0, abs=1e-9)
    doubled = unit_weights()
    doubled["bots"] *= 2
    assert model_params.model_alpha(doubled) == pytest.approx(122.0, abs=1e-9)


def test_leak_alpha_sign_and_size():
    weights = unit_weights()
    # 1 nA more out of top for 10 cycles takes 1.25 fC, 0.1286 LSB of 5.4 fF at 1.8 V
    found = {"leak_still": 0.0, "leak_moved": 1e-9}
    assert model_params.leak_alpha(found, weights, 1.8) == pytest.approx(1.25e-15 / (UNIT * 1.8), rel=1e-9)
    found = {"leak_still": 1e-9, "leak_moved": 0.0}
    assert model_params.leak_alpha(found, weights, 1.8) == pytest.approx(-1.25e-15 / (UNIT * 1.8), rel=1e-9)


# ---------------------------------------------------------------- kit
def write_kit(folder, matching="4.700e-03", bias="{1.5e-07+corner_factor*9.5e-08}", factor="1"):
    models = folder / "models_global.spice"
    models.write_text(f"+ sw_mm_cmim = {matching} ;  MIM\n")
    caps = folder / "parameters_cap.spice"
    caps.write_text(f".param sw_cap_mim_dw = {bias} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    header = folder / "header.spice"
    header.write_text(f".param corner_factor={factor}\n.include {models}\n.include {caps}\n")
    return header


def test_kit_unit_sigma_known_answer(tmp_path):
    # unit 1.5 um drawn, 0.245 um of width bias: 0.47 %um over 1.745 um
    sigma = model_params.kit_unit_sigma(write_kit(tmp_path))
    assert sigma == pytest.approx(4.7e-3 / 1.745, rel=1e-6)
    nominal = model_params.kit_unit_sigma(write_kit(tmp_path, factor="0"))
    assert nominal == pytest.approx(4.7e-3 / 1.65, rel=1e-6)


def test_kit_unit_sigma_needs_the_kit(tmp_path):
    header = write_kit(tmp_path)
    (tmp_path / "models_global.spice").write_text("* nothing\n")
    with pytest.raises(frontend.BenchError):
        model_params.kit_unit_sigma(header)


# ---------------------------------------------------------------- environment
def test_signoff_environment_reads_the_run(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_VDD": "1.62", "SIGNOFF_VREF": "1.62", "SIGNOFF_TEMP": "-40",
                        "SIGNOFF_SEED": "", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    environment, folder = frontend.signoff_environment()
    assert environment["vdd"] == 1.62 and environment["temp"] == -40.0 and environment["seed"] == 1
    assert folder == tmp_path
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert frontend.signoff_environment()[0]["seed"] == 7


def test_signoff_environment_missing_or_garbled_fails(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.8", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                        "SIGNOFF_DIR": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(frontend.BenchError):
        frontend.signoff_environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    with pytest.raises(frontend.BenchError):
        frontend.signoff_environment()


def ideal_params():
    weights = {f"bot{bit}": float(2**bit) for bit in range(10)}
    weights.update(botd=1.0, bots=61.0)
    return {"weights": weights, "unit_sigma": 0.0, "alpha_leak": 0.0, "offset_lsb": 0.0,
            "sample_noise_lsb": 0.0, "decision_noise_lsb": 0.0, "residue": 0.0,
            "sampler_bow": [0.0]}


def test_converter_with_a_missing_unit():
    from model import histogram
    from model.selftest import reference_inl

    whole = model_params.converter(ideal_params(), 1)
    short = model_params.converter(ideal_params(), 1, missing="bot8")
    assert numpy.abs(reference_inl(whole)).max() < 0.01
    inl = histogram.endpoint(reference_inl(short))
    assert numpy.abs(inl).max() == pytest.approx(0.75, abs=0.02)
    assert inl[256] == pytest.approx(-0.75, abs=0.02)
    assert short.weights[1] == pytest.approx(255 * 1023 / 1022, abs=1e-6)
    for name in ("bot10", "botd", "8"):
        with pytest.raises(model_params.BenchError, match="no bit group"):
            model_params.converter(ideal_params(), 1, missing=name)
