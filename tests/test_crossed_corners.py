"""Crossed-corner runner tests."""

import pytest

from scripts.crossed_corners import (
    CROSSINGS, CrossedError, Row, expand, expected_figures, load_config, model_header,
    parse_figures, rows_by_figure)

KIT_FILES = [
    "continuous/parameters_fet_ss.spice", "continuous/parameters_fet_ff.spice",
    "continuous/parameters_fet_sf.spice",
    "continuous/parameters_res_high.spice", "continuous/parameters_res_low.spice",
    "continuous/parameters_res_nom.spice", "continuous/parameters_cap_high.spice",
    "continuous/parameters_cap_low.spice", "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/ss.spice", "corners/ss/specialized_cells.spice",
    "corners/ff.spice", "corners/ff/specialized_cells.spice",
    "corners/sf.spice", "corners/sf/specialized_cells.spice",
    "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice",
    "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
    "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice",
]


@pytest.fixture
def kit(tmp_path):
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    for name in KIT_FILES:
        path = combined / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* model\n")
    return tmp_path / "pdk", combined


# Header

def test_header_of_ss_cold_has_the_form_that_signoff_writes(kit):
    root, combined = kit
    lines = model_header("ss", 1.7, -40, "high", "bypass=1", root).splitlines()
    assert lines[0] == "* run at ss, 1.7 V, -40 C, res high, cap high"
    assert lines[1:6] == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                          ".param process_mc_factor=1", ".param mismatch_factor=1"]
    assert lines[6:9] == [f".include {combined}/continuous/parameters_fet_ss.spice",
                          f".include {combined}/continuous/parameters_res_high.spice",
                          f".include {combined}/continuous/parameters_cap_high.spice"]
    assert lines[15:19] == [f".include {combined}/corners/ss.spice",
                            f".include {combined}/corners/ss/specialized_cells.spice",
                            f".include {combined}/rescap/res_high__cap_high.spice",
                            f".include {combined}/rescap/res_high__cap_high__lin.spice"]
    assert lines[19:] == [".option seed=1 bypass=1", ".temp -40", ".param vdd=1.7", ".include cells.spice"]
    assert len(lines) == 23


def test_header_takes_each_part_of_a_crossing(kit):
    root, combined = kit
    text = model_header("ff", 1.7, 85, "low", "", root)
    assert "parameters_fet_ff.spice" in text and "parameters_fet_ss.spice" not in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "rescap/res_low__cap_low__lin.spice" in text
    assert ".temp 85\n" in text and ".param vdd=1.7\n" in text
    assert ".option seed=1\n" in text


def test_header_of_typical_passives_uses_the_nominal_files(kit):
    root, _ = kit
    text = model_header("sf", 1.7, -40, "typical", "", root)
    assert text.splitlines()[0] == "* run at sf, 1.7 V, -40 C"
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert "res_high" not in text and "res_low" not in text


def test_header_fails_on_a_missing_corner_file(kit):
    root, _ = kit
    with pytest.raises(CrossedError, match="fs.spice"):
        model_header("fs", 1.7, -40, "typical", "", root)


def test_header_fails_on_an_unknown_passive_corner(kit):
    root, _ = kit
    with pytest.raises(CrossedError):
        model_header("ss", 1.7, 85, "slow", "", root)


def test_crossings_stay_inside_the_specified_ranges():
    for process, vdd, temp, passives in CROSSINGS.values():
        assert process in ("ss", "ff", "sf", "fs")
        assert 1.7 <= vdd <= 1.9 and -40 <= temp <= 85
        assert passives in ("high", "low", "typical")


# Deck body

def test_expand_writes_includes_in_place_and_drops_listed_blocks(tmp_path):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuit" / "bias.spice").write_text(".subckt bias a\n.ends\n")
    (tmp_path / "circuit" / "parent.spice").write_text(".subckt parent a\nxb a bias\n.ends\n.end\n")
    (tmp_path / "benches" / "part.sp").write_text("vsrc a 0 1\n.include circuit/parent.spice\n")
    text = "r1 a 0 1k\n.include circuit/bias.spice\n.include benches/part.sp\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]"
    lines = expand(text, ["bias"], tmp_path).splitlines()
    assert lines == ["r1 a 0 1k", "vsrc a 0 1", ".subckt parent a", "xb a bias", ".ends",
                     f".model m d_cosim sim_args=[\"{tmp_path}/x.vvp\"]"]


def test_expand_fails_on_a_missing_include(tmp_path):
    with pytest.raises(CrossedError):
        expand(".include benches/none.sp", [], tmp_path)


# Figures

LOG = """Circuit: * run at ss, 1.7 V, 85 C
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
ugf                 =  9.102095e+06
phase_margin_deg = 89.93
vg_v = 1.31086
"""


def test_figures_are_read_from_echo_and_meas_lines():
    figures, failures = parse_figures(LOG, ["phase_margin_deg", "vg_v"])
    assert failures == []
    assert figures["phase_margin_deg"] == 89.93
    assert figures["vg_v"] == 1.31086
    assert figures["ugf"] == 9.102095e6


def test_missing_figure_fails():
    _, failures = parse_figures(LOG, ["phase_margin_deg", "vg_v", "settle_ns"])
    assert failures == ["missing figure settle_ns"]


def test_garbled_figure_fails():
    _, failures = parse_figures(LOG.replace("89.93", "89.9.3"), ["phase_margin_deg"])
    assert any("garbled" in failure for failure in failures)
    assert any("missing figure phase_margin_deg" in failure for failure in failures)


def test_nan_figure_fails():
    _, failures = parse_figures(LOG.replace("1.31086", "nan"), ["vg_v"])
    assert any("not finite" in failure for failure in failures)


def test_error_line_fails():
    _, failures = parse_figures(LOG + "error: no unity-gain crossing in pass 1\n", ["vg_v"])
    assert any("error line" in failure for failure in failures)
    _, failures = parse_figures(LOG + "doAnalyses: TRAN:  Timestep too small\n", ["vg_v"])
    assert any("Timestep too small" in failure for failure in failures)


# Limits

def test_rows_judge_both_bounds():
    assert Row("r", 30, None, None, False).met(30.5)
    assert not Row("r", 30, None, None, False).met(29.5)
    assert Row("r", None, 20, None, False).met(19.0)
    assert not Row("r", None, 20, None, False).met(21.0)
    assert Row("r", -0.5, 0.5, None, False).met(-0.4)
    assert not Row("r", -0.5, 0.5, None, False).met(0.6)
    assert not Row("r", -0.5, 0.5, None, False).met(-0.6)


def test_lone_max_is_not_met_by_a_negative_figure():
    assert not Row("r", None, 1000, None, False).met(-5.0)
    assert Row("r", None, -50, None, False).met(-55.0)


def test_configuration_gives_each_bench_its_rows():
    rows = rows_by_figure(load_config())
    assert [row.minimum for row in rows["cmloop.phase_margin_deg"]] == [45]
    assert [row.maximum for row in rows["crosspath.shift_lsb"]] == [0.1]
    assert "power_mw" in expected_figures("smoke", rows)
    assert "token_error" in expected_figures("resetsweep", rows)


# Exit status

def test_a_failed_run_makes_the_runner_fail(tmp_path, monkeypatch):
    import scripts.crossed_corners as runner

    def fake_run(config, rows, crossing, corner, bench):
        result = runner.Result(crossing, bench, {"phase_margin_deg": 80.0})
        if crossing == "ff_cold":
            result.failures.append("missing figure vg_v")
        return result

    monkeypatch.setattr(runner, "OUTPUT", tmp_path)
    monkeypatch.setattr(runner, "run_bench", fake_run)
    assert runner.main(["--benches", "cmloop"]) == 1
    assert "FAILED ff_cold cmloop: missing figure vg_v" in (tmp_path / "table.md").read_text()


def test_a_missed_limit_alone_does_not_fail_the_runner(tmp_path, monkeypatch):
    import scripts.crossed_corners as runner
    figures = {name: 1.0 for name in runner.SHOWN["cmloop"]}
    figures["phase_margin_deg"] = 30.0

    def fake_run(config, rows, crossing, corner, bench):
        return runner.Result(crossing, bench, dict(figures))

    monkeypatch.setattr(runner, "OUTPUT", tmp_path)
    monkeypatch.setattr(runner, "run_bench", fake_run)
    assert runner.main(["--benches", "cmloop", "--crossings", "ss_hot"]) == 0
    text = (tmp_path / "table.md").read_text()
    assert "| cmloop.phase_margin_deg | 30 MISS |" in text
    assert "1 figures outside a row's limit" in text


def test_a_hard_start_is_noted():
    from scripts.crossed_corners import HARD_START
    assert HARD_START.search("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping")
    assert not HARD_START.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")


# Simulator options at the crossings

@pytest.mark.parametrize(
    "options, kept",
    [("bypass=1", ""), ("reltol=1e-4 bypass=1", "reltol=1e-4"), ("BYPASS=1 gmin=1e-12", "gmin=1e-12"),
     ("", "")],
)
def test_crossings_run_without_bypass(options, kept):
    from scripts.crossed_corners import crossing_options
    assert crossing_options({"spice": {"options": options}}) == kept
    assert crossing_options({}) == ""


def test_whole_circuit_runs_take_the_single_slot(kit, tmp_path, monkeypatch):
    import subprocess
    import scripts.crossed_corners as runner
    held = {}

    def fake_run(command, **options):
        held[command[-1]] = runner.WHOLE_CIRCUIT_SLOT._value == 0
        return subprocess.CompletedProcess(command, 1)

    monkeypatch.setenv("PDK_ROOT", str(kit[0]))
    monkeypatch.setattr(runner, "OUTPUT", tmp_path / "crossed")
    monkeypatch.setattr(runner.subprocess, "run", fake_run)
    config = load_config()
    rows = rows_by_figure(config)
    for bench in ["smoke", "crosspath"]:
        result = runner.run_bench(config, rows, "ff_cold", CROSSINGS["ff_cold"], bench)
        assert "ngspice exited with 1" in result.failures
        held[bench] = held.pop("run.sp")
    assert held == {"smoke": True, "crosspath": False}
    assert runner.WHOLE_CIRCUIT_SLOT._value == 1


def test_start_error_of_a_settling_line():
    import numpy as np
    from scripts.post_smoke import start_errors
    t = np.linspace(0, 200e-9, 2001)
    errors = start_errors(t, {"nbt": 0.65 - 0.3 * np.exp(-t / 20e-9), "vcas": 0.8 + 0 * t})
    assert errors["nbt"] == pytest.approx(-0.3 * np.exp(-0.5), rel=1e-3)
    assert errors["vcas"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("far", ["nbt", "vcas"])
def test_start_check_names_the_line_that_is_off(far, capsys):
    from scripts.post_smoke import check_start, fail_far_start
    errors = {"iref": 1e-3, "nbt": -4e-3, "vcas": 6e-3}
    errors[far] = -0.12
    listed = check_start(errors)
    assert listed == [f"{far} -120.0 mV"]
    assert f"start_{far}_mv = -120" in capsys.readouterr().out
    with pytest.raises(Exception, match=far):
        fail_far_start(listed)


def test_start_check_passes_a_settled_start():
    from scripts.post_smoke import check_start, fail_far_start
    listed = check_start({"iref": 0.2e-3, "nbt": -9.9e-3, "vcas": 9.9e-3})
    assert listed == []
    fail_far_start(listed)


def test_start_check_fails_without_its_input():
    import numpy as np
    from scripts.post_smoke import check_start, start_errors
    from sugarcap.measure import MeasureError
    t = np.linspace(0, 200e-9, 201)
    with pytest.raises(MeasureError):
        check_start({"iref": 0.0, "nbt": 0.0})
    with pytest.raises(MeasureError):
        start_errors(t, {"nbt": np.full(t.size, np.nan)})
    with pytest.raises(MeasureError):
        start_errors(t, {"nbt": np.zeros(t.size - 1)})
    with pytest.raises(MeasureError):
        start_errors(t[:20], {"nbt": np.zeros(20)})
