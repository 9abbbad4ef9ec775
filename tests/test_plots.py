"""The held error at the gains: the gain bench's runs read as its post script reads them."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))
import plots  # noqa: E402
from test_measure import VCM, staircase_file  # noqa: E402

OUTPUTS = [0.4, 0.6, 1.0, 0.8, 1.2]   # the gain bench's held outputs, V
POST = "python3 benches/post_gain.py --samples 5"   # the bench's line without --ready: no READY in these runs
CORNERS = {"tt": 1.8}


def gain_run(folder, gain, offset=0.0, deck=None):
    """A gain-bench run folder at gain: its deck, its waveform and its post script's log."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck if deck is not None else f".param gain={gain}\n")
    staircase_file(folder, "gain.dat", [VCM + (out - VCM) / gain for out in OUTPUTS], gain=gain, offset=offset)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "post_gain.py"), "--gain", str(gain), "--dir", str(folder),
                           "--vdd", "1.8"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    (folder / "post.log").write_text(done.stdout + done.stderr)
    return folder


def test_post_options_from_the_bench_line():
    arguments = plots.post_arguments("python3 benches/post_gain.py --ready --samples 5")
    assert arguments.ready and arguments.samples == 5 and arguments.skip == 0
    with pytest.raises(plots.PlotError, match="does not run benches/post_gain.py"):
        plots.post_arguments("python3 benches/post_transfer.py --ready")
    with pytest.raises(plots.PlotError, match="options that post_gain.py does not take"):
        plots.post_arguments("python3 benches/post_gain.py --bogus")


def test_held_error_at_gains_1_and_4(tmp_path):
    spec = tmp_path / "spec"
    gain_run(spec / "gain" / "tt", 1, offset=0.2e-3)
    gain_run(spec / "gain" / "tt_gain_4", 4, offset=-0.3e-3)
    curves, missing = plots.held_gains(spec, CORNERS, plots.post_arguments(POST))
    vin, error = curves[4]["tt"]
    assert sorted(vin) == pytest.approx([0.7, 0.75, 0.8, 0.85, 0.9], abs=1e-6)
    assert error == pytest.approx([-0.3] * 5, abs=1e-3)
    assert curves[1]["tt"][1] == pytest.approx([0.2] * 5, abs=1e-3)
    assert curves[2] == {} and missing == {2: "not run (make modes)"}
    plots.held_error_gains_plot(curves, missing, tmp_path, "a note")
    assert (tmp_path / "held_error_gains.png").stat().st_size < 100_000


def test_gain_2_from_a_modes_folder(tmp_path):
    spec, modes = tmp_path / "spec", tmp_path / "modes"
    gain_run(spec / "gain" / "tt", 1)
    gain_run(spec / "gain" / "tt_gain_4", 4)
    gain_run(modes / "gain2" / "gain.tt" / "spec" / "gain" / "tt_gain_2.0", 2, offset=0.1e-3)
    curves, missing = plots.held_gains(spec, CORNERS, plots.post_arguments(POST), modes)
    assert list(curves) == [1, 2, 4] and missing == {}
    assert curves[2]["tt"][1] == pytest.approx([0.1] * 5, abs=1e-3)


def test_gain_2_absent_at_a_corner_is_named(tmp_path):
    spec, modes = tmp_path / "spec", tmp_path / "modes"
    for corner in ("tt", "ff_hot"):
        gain_run(spec / "gain" / corner, 1)
        gain_run(spec / "gain" / f"{corner}_gain_4", 4)
    gain_run(modes / "gain2" / "gain.tt" / "spec" / "gain" / "tt_gain_2.0", 2)
    _, missing = plots.held_gains(spec, {"tt": 1.8, "ff_hot": 1.8}, plots.post_arguments(POST), modes)
    assert missing == {2: "not run at ff_hot"}


@pytest.mark.parametrize("absent", ["tt", "tt_gain_4"])
def test_missing_gain_1_or_4_run_fails(tmp_path, absent):
    spec = tmp_path / "spec"
    for name, gain in (("tt", 1), ("tt_gain_4", 4)):
        if name != absent:
            gain_run(spec / "gain" / name, gain)
    with pytest.raises(plots.PlotError, match=f"gain/{absent}: no such folder"):
        plots.held_gains(spec, CORNERS, plots.post_arguments(POST))


def test_run_at_another_gain_than_its_folder_fails(tmp_path):
    spec = tmp_path / "spec"
    gain_run(spec / "gain" / "tt", 1)
    gain_run(spec / "gain" / "tt_gain_4", 4, deck=".param gain=1\n")
    with pytest.raises(plots.PlotError, match="tt_gain_4: its deck applies gain 1, not 4"):
        plots.held_gains(spec, CORNERS, plots.post_arguments(POST))


def test_samples_that_are_not_the_post_logs_fail(tmp_path):
    spec = tmp_path / "spec"
    gain_run(spec / "gain" / "tt", 1)
    folder = gain_run(spec / "gain" / "tt_gain_4", 4)
    text = (folder / "post.log").read_text()
    (folder / "post.log").write_text("\n".join(line if not line.startswith("error_pct") else "error_pct = 0.5"
                                               for line in text.splitlines()) + "\n")
    with pytest.raises(plots.PlotError, match="give error_pct .* post.log 0.5"):
        plots.held_gains(spec, CORNERS, plots.post_arguments(POST))


def test_modes_folder_without_gain_2_fails(tmp_path):
    (tmp_path / "modes").mkdir()
    with pytest.raises(plots.PlotError, match="no run of the gain bench at gain 2"):
        plots.modes_folders(tmp_path / "modes", 2, ["tt"])
