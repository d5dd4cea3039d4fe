# ==========================================================
# test_makefile.py  command lines of make sim
# ==========================================================
import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def dry_run(*arguments):
    return subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_sim_draws_the_core_first():
    lines = dry_run("sim").stdout.splitlines()
    drawing = next(number for number, line in enumerate(lines) if "layout/qcore.py" in line)
    loop = next(number for number, line in enumerate(lines) if "signoff sim" in line)
    assert drawing < loop


def test_sim_runs_the_loop_once_at_the_corner_supply():
    text = dry_run("sim").stdout
    assert "--corner tt --samples 0 --at vdd=1.2 " in text
    assert "build/signoff/iron_delta.sim.loop/spec/loop/tt_vdd_1.2/loop_wave.txt doc/loop_spectrum_tt.png || exit 1" in text
    assert text.count("signoff sim") == 1


def test_sim_takes_the_supply_of_another_corner():
    text = dry_run("sim", "CORNER=slow_cold").stdout
    assert "--corner slow_cold --samples 0 --at vdd=1.08 " in text
    assert "spec/loop/slow_cold_vdd_1.08/loop_wave.txt" in text


def test_sim_at_an_unknown_corner_fails():
    result = dry_run("sim", "CORNER=nowhere")
    assert result.returncode != 0
    assert "there is no corner nowhere" in result.stderr


def test_bench_draws_the_core_first():
    lines = dry_run("bench", "BENCH=gmc").stdout.splitlines()
    assert "layout/qcore.py" in lines[0]
    assert lines[-1] == "signoff sim signoff/iron_delta.toml gmc --corner tt"


def test_startup_draws_the_core_and_runs_the_ramped_loop_at_slow_cold():
    lines = dry_run("startup").stdout.splitlines()
    assert "layout/qcore.py" in lines[0]
    assert lines[-1] == "signoff sim benches/records.toml startup_loop --corner slow_cold"
