"""Bench post script"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from homogain import post

ROOT = Path(__file__).resolve().parent.parent
NOISE_LOG = """noise_reset_v = 1.0e-04
noise_reset_node_v = 1.5e-04
noise_signal_v = 2.0e-04
noise_signal_node_v = 3.0e-04
cs_f = 1e-12
cf_f = 2.5e-13
cp_f = 1e-13
cl_f = 1e-12
channel_gain = 4
vout_op = 1.21
vref_op = 1.2
vout_op_g1 = 1.21
channel_gain_g1 = 1
cf_f_g1 = 1e-12
cp_f_g1 = 1.4e-13
noise_signal_g1_v = 1.5e-04
noise_reset_g1_v = 2.0e-04
vout_op_g8 = 1.19
channel_gain_g8 = 8
cf_f_g8 = 1.25e-13
cp_f_g8 = 9e-14
noise_signal_g8_v = 4.0e-04
noise_reset_g8_v = 1.2e-04
"""

NOISE_PARTS = {
    "noise_reset_parts.txt": "onoise_total = 1.0e-04\nonoise_total_n.xchannel.xota.xm1.m = 9.0e+00\n"
                             "onoise_total_n.xchannel.xota.xm1.m_idid = 1.0e-04\n",
    "noise_signal_parts.txt": "onoise_total = 2.0e-04\nonoise_total_n.xnext.xrsw.nr1 = 9.0e+00\n"
                              "onoise_total_n.xnext.xrsw.nr1_body thermal noise = 2.0e-04\n",
    "noise_signal_g1_parts.txt": "onoise_total = 1.5e-04\nonoise_total_n.xnext.xrsw.nr1 = 9.0e+00\n"
                                 "onoise_total_n.xnext.xrsw.nr1_body thermal noise = 1.5e-04\n",
    "noise_signal_g8_parts.txt": "onoise_total = 4.0e-04\nonoise_total_n.xchannel.xota.xm1.m = 9.0e+00\n"
                                 "onoise_total_n.xchannel.xota.xm1.m_idid = 4.0e-04\n"}


def write_noise_run(run_dir):
    (run_dir / "run.log").write_text(NOISE_LOG)
    for name, text in NOISE_PARTS.items():
        (run_dir / name).write_text(text)


def run_post(monkeypatch, capsys, bench, run_dir, temp="85"):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    code = post.main([bench])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def test_noise_prints_figures_and_note(monkeypatch, capsys, tmp_path):
    write_noise_run(tmp_path)
    code, out, err = run_post(monkeypatch, capsys, "noise", tmp_path)
    print("\n".join(out))
    assert code == 0 and not err
    assert out[0] == "vn_in_uv = 111.8034"
    assert [line.split(" = ")[0] for line in out[1:4]] == ["vn_reset_uv", "vn_signal_uv", "vn_sample_uv"]
    assert "vn_node_bound_uv = 216.6571" in out
    # gain 1: reset 200 above its 102.87 floor, signal 150/1, no kT/C shortfall; gain 8: 120, 400/8, 70.3192/8
    assert "vn_in_g1_uv = 250" in out
    assert "vn_in_g8_uv = 130.2968" in out
    assert "estimate from .noise plus kT/C" in out[-2] and " = " not in out[-2]
    assert "gains 1 and 8" in out[-1] and " = " not in out[-1]


def test_noise_without_temperature_fails(monkeypatch, capsys, tmp_path):
    (tmp_path / "run.log").write_text(NOISE_LOG)
    code, out, err = run_post(monkeypatch, capsys, "noise", tmp_path, temp=None)
    assert code == 1 and not out
    assert err == ["homogain.post noise: SIGNOFF_TEMP is not set"]


@pytest.mark.parametrize("bench", ["ramp", "settle", "loop", "startup", "testmode"])
def test_missing_input_fails_with_one_line(monkeypatch, capsys, tmp_path, bench):
    code, out, err = run_post(monkeypatch, capsys, bench, tmp_path)
    print(f"{bench}: {err}")
    assert code == 1 and not out and len(err) == 1
    assert "cannot read" in err[0]


def test_startup_that_never_starts_prints_no_figure(monkeypatch, capsys, tmp_path):
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(tmp_path / "startup.dat", np.column_stack((time, 0 * time, 0 * time)),
               header="time ibias vout", comments="")
    (tmp_path / "run.log").write_text("ibias_ref = 3e-5\nvout_ref = 1.2\nt_ramp_end = 1e-7\n")
    code, out, err = run_post(monkeypatch, capsys, "startup", tmp_path)
    print(out)
    assert code == 1 and len(out) == 1
    assert "did not start" in out[0] and " = " not in out[0]


def test_unknown_bench_is_refused(monkeypatch, capsys, tmp_path):
    code, out, err = run_post(monkeypatch, capsys, "power", tmp_path)
    assert code == 2 and "usage" in err[0]


def test_module_runs_from_project_root(tmp_path):
    write_noise_run(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="85")
    result = subprocess.run([sys.executable, "-m", "homogain.post", "noise"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "vn_in_uv = 111.8034"
