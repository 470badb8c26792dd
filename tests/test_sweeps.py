from pathlib import Path

import pytest

from carvest import sweeps
from carvest.ngspice import SimulationError


def _run(tmp_path, samples, skip=(), corner="tt"):
    for number in range(1, samples + 1):
        if number in skip:
            continue
        rail = tmp_path / f"rail-{corner}" / "spec" / "rail" / f"{corner}_sample_{number}"
        rail.mkdir(parents=True)
        (rail / "command.log").write_text(f"code = {number - 2}\nuntrimmed_pct = {0.5 * number}\n"
                                          f"err_pct = {0.1 * number}\n")
        start = tmp_path / f"startup-{corner}" / "spec" / "startup" / f"{corner}_iload_2e-06_sample_{number}"
        start.mkdir(parents=True)
        # the second sample's power-good never rose, so it has no t_pg_us
        pg = "" if number == 2 else f"t_pg_us = {20 + number}\n"
        (start / "post.log").write_text(f"t_rail_us = {19 + number}\n{pg}pg_rise_pct = 93\n"
                                        f"pg_rise_slow_pct = 91\npg_fall_pct = {86 + number}\n")
    return tmp_path


def test_mismatch_record_summarises_every_sample(tmp_path):
    out = tmp_path / "mismatch.md"
    sweeps.mismatch(_run(tmp_path / "run", 3), out, {"tt": 3})
    text = out.read_text()
    assert "## tt, 3 samples" in text
    assert "| untrimmed_pct | 0.5 | 1.5 | 1 | 0.5 | 3 of 3 |" in text
    assert "| t_pg_us | 21 | 23 | 22 | 1.41 | 2 of 3 |" in text
    assert "| 2 | 0 | 1 | 0.2 | 21 |  | 93 | 91 | 88 |" in text


def test_mismatch_record_keeps_corners_apart(tmp_path):
    run = _run(tmp_path / "run", 3)
    _run(run, 2, corner="ss_cold")
    out = tmp_path / "mismatch.md"
    sweeps.mismatch(run, out, {"tt": 3, "ss_cold": 2})
    text = out.read_text()
    assert "## ss_cold, 2 samples" in text
    assert "| code | -1 | 0 | -0.5 | 0.707 | 2 of 2 |" in text
    with pytest.raises(SimulationError):
        sweeps.mismatch(run, out, {"tt": 3, "ff_hot": 1})


def test_mismatch_record_names_a_bench_not_run(tmp_path):
    run = _run(tmp_path / "run", 3)
    _run(run, 2, corner="ss_cold")
    for folder in (run / "rail-ss_cold").rglob("command.log"):
        folder.unlink()
    out = tmp_path / "mismatch.md"
    sweeps.mismatch(run, out, {"tt": 3, "ss_cold": 2}, [("rail", "ss_cold")])
    text = out.read_text()
    assert "The rail bench was not run at this corner" in text
    assert "| code | | | | | 0 of 2 |" in text
    assert "| t_rail_us | 20 | 21 |" in text


def test_sample_counts_are_parsed():
    assert sweeps.parse_counts("tt=30,ss_cold=10") == {"tt": 30, "ss_cold": 10}
    for text in ("tt", "tt=0", "=3", "tt=x"):
        with pytest.raises(SimulationError):
            sweeps.parse_counts(text)


def test_mismatch_record_fails_on_a_missing_sample(tmp_path):
    with pytest.raises(SimulationError):
        sweeps.mismatch(_run(tmp_path / "run", 3, skip=(2,)), tmp_path / "out.md", {"tt": 3})


CASES = Path(__file__).resolve().parent / "cases"


def _sense_run(tmp_path, logs):
    run = tmp_path / "run"
    for power, case in logs.items():
        folder = run / "spec" / "sense" / f"tt_iload_2e-06_pin_dbm_{power:.1f}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text((CASES / case).read_text())
    (run / "netlists").mkdir(parents=True)
    for cell in ("multiplier", "limiter"):
        (run / "netlists" / f"{cell}.schematic.spice").write_text("* cell\n")
    return run


def test_sense_record_keeps_the_figures_of_a_point_that_stopped(tmp_path):
    run = _sense_run(tmp_path, {-16.0: "sense_stopped.log", -10.0: "sense_settled.log"})
    out = tmp_path / "sense.md"
    sweeps.sense(run, out, ["-16", "-10"])
    text = out.read_text()
    assert "netlists were: limiter schematic, multiplier schematic" in text
    assert "| -10 | 1.348 | 120.7 | 13 | 1.346 | 1.116 | 1.116 | 1.117 | -0.8732 | 0.4127 | 1.299 | 1.742 | 152.2 | 0 | 1.117 |" in text
    assert "| -16 | 0.6982 | 49.09 | 11 | 0.6953 | 0.4043 | 0 | 0.4046 | -0.5121 | 0.0021 | 0.6981 |  |  |  |  |" in text
    assert "- -16 dBm: regulator settles to a rail of 61.3 V" in text
    # the record follows the powers asked for, not the folders' order
    assert text.index("| -16 |") < text.index("| -10 |")


def test_sense_record_fails_on_a_missing_point(tmp_path):
    run = _sense_run(tmp_path, {-10.0: "sense_settled.log"})
    with pytest.raises(SimulationError):
        sweeps.sense(run, tmp_path / "out.md", ["-16", "-10"])


def test_sense_record_fails_on_a_garbled_figure(tmp_path):
    run = _sense_run(tmp_path, {-10.0: "sense_garbled.log"})
    with pytest.raises(SimulationError):
        sweeps.sense(run, tmp_path / "out.md", ["-10"])


def test_sense_record_fails_without_figures_or_reason(tmp_path):
    run = _sense_run(tmp_path, {-10.0: "sense_settled.log"})
    log = run / "spec" / "sense" / "tt_iload_2e-06_pin_dbm_-10.0" / "command.log"
    log.write_text("")
    with pytest.raises(SimulationError):
        sweeps.sense(run, tmp_path / "out.md", ["-10"])


def test_netlists_name_a_drawn_cell_extracted(tmp_path):
    from carvest import sweeps
    folder = tmp_path / "netlists"
    folder.mkdir()
    (folder / "multiplier.spice").write_text("* extracted\n")
    (folder / "divider.schematic.spice").write_text("* schematic\n")
    assert sweeps._netlists(tmp_path) == {"divider": "schematic", "multiplier": "extracted"}
