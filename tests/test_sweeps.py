import pytest

from carvest import sweeps
from carvest.ngspice import SimulationError


def _run(tmp_path, samples, skip=()):
    for number in range(1, samples + 1):
        if number in skip:
            continue
        rail = tmp_path / "rail" / "spec" / "rail" / f"tt_sample_{number}"
        rail.mkdir(parents=True)
        (rail / "command.log").write_text(f"code = {number - 2}\nuntrimmed_pct = {0.5 * number}\n"
                                          f"err_pct = {0.1 * number}\n")
        start = tmp_path / "startup" / "spec" / "startup" / f"tt_iload_2e-06_sample_{number}"
        start.mkdir(parents=True)
        # the second sample's power-good never rose, so it has no t_pg_us
        pg = "" if number == 2 else f"t_pg_us = {20 + number}\n"
        (start / "post.log").write_text(f"t_rail_us = {19 + number}\n{pg}pg_rise_pct = 98\n"
                                        f"pg_fall_pct = {86 + number}\n")
    return tmp_path


def test_mismatch_record_summarises_every_sample(tmp_path):
    out = tmp_path / "mismatch.md"
    sweeps.mismatch(_run(tmp_path / "run", 3), out, 3)
    text = out.read_text()
    assert "| untrimmed_pct | 0.5 | 1.5 | 1 | 0.5 | 3 of 3 |" in text
    assert "| t_pg_us | 21 | 23 | 22 | 1.41 | 2 of 3 |" in text
    assert "| 2 | 0 | 1 | 0.2 | 21 |  | 98 | 88 |" in text


def test_mismatch_record_fails_on_a_missing_sample(tmp_path):
    with pytest.raises(SimulationError):
        sweeps.mismatch(_run(tmp_path / "run", 3, skip=(2,)), tmp_path / "out.md", 3)
