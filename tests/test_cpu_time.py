# ============================================================================
# test_cpu_time.py : CPU times read back from the bench logs
# ============================================================================
import sys

import pytest

import cpu_time

CONFIG = """
[[bench]]
name = "dac"
deck = "bench/dac.sp"

[[bench]]
name = "loop"
command = "python3 bench/loop.py"

[[bench]]
name = "bbpd"
deck = "bench/bbpd.sp"

[[spec]]
name = "dac_pole"
figure = "dac.pole_mhz"
max = 10
"""

LIMITS = """
[[spec]]
name = "lock"
figure = "loop.locked"
min = 1
"""


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_last_line_is_read(tmp_path):
    write(tmp_path, "run.log", "cpu_s = 1.5\nReference value : 1e-9\ncpu_s = 6.25\n")
    assert cpu_time.read_log(tmp_path) == 6.25


@pytest.mark.parametrize("text, message", [
    ("pole_mhz = 7.9\n", "no cpu_s line"),
    ("cpu_s = 1.2.3\n", "reads '1.2.3'"),
    ("cpu_s = 0\n", "reads 0"),
    ("cpu_s = nan\n", "reads nan"),
])
def test_missing_or_garbled_time_is_an_error(tmp_path, text, message):
    write(tmp_path, "command.log", text)
    with pytest.raises(cpu_time.CpuTimeError, match=message):
        cpu_time.read_log(tmp_path)


def test_folder_without_a_log_is_an_error(tmp_path):
    with pytest.raises(cpu_time.CpuTimeError, match="no bench log"):
        cpu_time.read_log(tmp_path)


def test_report_counts_every_unread_run(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text('include = "limits.toml"\n' + CONFIG)
    out = tmp_path / "out"
    write(out / "spec" / "dac" / "tt", "run.log", "cpu_s = 6.0\n")
    write(out / "spec" / "dac" / "ss", "run.log", "no time here\n")
    write(out / "faults" / "slip" / "run" / "spec" / "dac" / "ff", "run.log", "cpu_s = 5.5\n")
    assert cpu_time.report(config, out) == 2
    printed = capsys.readouterr().out
    assert "bench dac at ss: no cpu_s line" in printed
    assert "bench dac has no total, 1 of its runs unread" in printed
    assert "bench loop left no run folder" in printed
    assert "fault slip, bench dac at ff: 5.5 CPU-s" in printed
    assert "bench bbpd not run: no row uses it" in printed


def test_missing_include_is_an_error(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "config.toml"
    config.write_text('include = "limits.toml"\n' + CONFIG)
    with pytest.raises(cpu_time.CpuTimeError, match="includes a missing file"):
        cpu_time.report(config, tmp_path / "out")


def test_command_time_is_printed_with_its_exit_code(capfd):
    code = cpu_time.run([sys.executable, "-c", "import sys; sum(range(10 ** 6)); sys.exit(3)"])
    assert code == 3
    assert cpu_time.LINE.search(capfd.readouterr().out)
