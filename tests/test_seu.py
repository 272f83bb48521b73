import pytest

from ibdual import seu
from ibdual.seu import BenchError

VDD = 1.08


def set_log(overrides=None):
    """An sv_set log in which every case deviates by 10 mV toward the other rail."""
    lines = []
    for case in seu.SET_CASES:
        level = VDD * int(case[1])
        high, low = (level, level - 0.010) if level else (0.010, 0.0)
        lines += [f"high_{case}          =  {high:.6e} at=  4.0e-09", f"low_{case}           =  {low:.6e} at=  4.1e-09"]
    lines += ["high_held = 1.09", "low_held = -0.01", "Total analysis time (seconds) = 2.3"]
    text = "\n".join(lines)
    for name, value in (overrides or {}).items():
        text = "\n".join(line if not line.startswith(f"{name} ") else f"{name} = {value}" for line in text.splitlines())
    return text


def test_set_deviation_per_state():
    result = seu.sv_set(seu.read_figures(set_log()), VDD)
    assert result["out_dev_mv"] == pytest.approx(10.0)
    assert result["held_dev_mv"] == pytest.approx(1090.0)


def test_set_worst_case_either_order():
    # one case 95 mV, another 101 mV, in both orders of the log
    first = seu.read_figures(set_log({"high_a0min": 0.095, "low_b1max": VDD - 0.101}))
    second = seu.read_figures(set_log({"high_a0min": 0.101, "low_b1max": VDD - 0.095}))
    assert seu.sv_set(first, VDD)["out_dev_mv"] == pytest.approx(101.0)
    assert seu.sv_set(second, VDD)["out_dev_mv"] == pytest.approx(101.0)


def test_set_deviation_sense_follows_the_state():
    # a node held at 1 that rises above the rail deviates too, and a node at 0 that dips below it
    figures = seu.read_figures(set_log({"high_a1min": VDD + 0.030, "low_a0min": -0.040}))
    result = seu.sv_set(figures, VDD)
    assert result["dev_a1min_mv"] == pytest.approx(30.0)
    assert result["dev_a0min_mv"] == pytest.approx(40.0)


def test_set_missing_case_fails():
    text = "\n".join(line for line in set_log().splitlines() if not line.startswith("low_b0max"))
    with pytest.raises(BenchError, match="no low_b0max"):
        seu.sv_set(seu.read_figures(text), VDD)


def test_garbled_measure_fails():
    with pytest.raises(BenchError, match="not a number"):
        seu.read_figures(set_log({"high_a0min": "failed"}))


def test_measure_printed_twice_fails():
    with pytest.raises(BenchError, match="printed twice"):
        seu.read_figures(set_log() + "\nhigh_a0min = 0.02")


def test_non_finite_measure_fails():
    with pytest.raises(BenchError, match="finite"):
        seu.read_figures(set_log({"high_a0min": "nan"}))


def test_high_below_low_fails():
    with pytest.raises(BenchError, match="below"):
        seu.sv_set(seu.read_figures(set_log({"high_a0min": -0.02})), VDD)


def hold_log(end0=0.0, end1=VDD):
    return "\n".join([f"high_end0 = {end0}", f"low_end0 = {end0}", f"high_end1 = {end1}", f"low_end1 = {end1}",
                      "high_peak0 = 0.005", "low_peak0 = -0.014", "high_peak1 = 1.093", "low_peak1 = 1.05"])


def test_hold_takes_the_worse_held_state():
    assert seu.sv_hold(seu.read_figures(hold_log(end0=0.101)), VDD)["out_dev_mv"] == pytest.approx(101.0)
    assert seu.sv_hold(seu.read_figures(hold_log(end1=VDD - 0.101)), VDD)["out_dev_mv"] == pytest.approx(101.0)
    assert seu.sv_hold(seu.read_figures(hold_log()), VDD)["peak_dev_mv"] == pytest.approx(30.0)


def speed_log(ibdual=200e-12, kit=300e-12, slowest=None):
    lines = []
    for prefix, cases, delay in (("m", seu.MAJ3_CASES, ibdual), ("k", seu.MAJ3_CASES, kit),
                                 ("s", seu.SV_CASES, ibdual), ("t", seu.SV_CASES, kit)):
        for case in cases:
            for edge in ("rise", "fall"):
                name = f"{edge}_{prefix}_{case}"
                lines.append(f"{name} = {(slowest or {}).get(name, delay)} targ= 1e-9 trig= 1e-9")
    return "\n".join(lines)


def test_speed_ratio_is_ibdual_over_kit():
    result = seu.voter_speed(seu.read_figures(speed_log()))
    assert result["maj3_ratio"] == pytest.approx(2 / 3)
    assert result["sv_ratio"] == pytest.approx(2 / 3)
    swapped = seu.voter_speed(seu.read_figures(speed_log(ibdual=300e-12, kit=200e-12)))
    assert swapped["maj3_ratio"] == pytest.approx(1.5)


def test_speed_takes_the_slowest_arc_of_each_side():
    slow_ibdual = {"fall_m_c01": 310e-12}
    slow_kit = {"rise_k_a10": 400e-12}
    assert seu.voter_speed(seu.read_figures(speed_log(slowest=slow_ibdual)))["maj3_ratio"] == pytest.approx(310 / 300)
    assert seu.voter_speed(seu.read_figures(speed_log(slowest=slow_kit)))["maj3_ratio"] == pytest.approx(200 / 400)


def test_speed_missing_or_negative_delay_fails():
    text = "\n".join(line for line in speed_log().splitlines() if not line.startswith("fall_t_b"))
    with pytest.raises(BenchError, match="no fall_t_b"):
        seu.voter_speed(seu.read_figures(text))
    with pytest.raises(BenchError, match="not positive"):
        seu.voter_speed(seu.read_figures(speed_log(slowest={"rise_s_a": -1e-12})))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(speed_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert seu.main(["voter_speed"]) == 0
    assert "maj3_ratio = 0.666667" in capsys.readouterr().out


def test_main_without_a_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert seu.main(["sv_hold"]) == 1
    assert "log is missing" in capsys.readouterr().err


def test_main_with_an_empty_log_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("Error: measure high_end0 failed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert seu.main(["sv_hold"]) == 1
    assert capsys.readouterr().out == ""


def test_main_without_supply_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(hold_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert seu.main(["sv_hold"]) == 1
