import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in (
    "integ_path.sv", "band_search.sv", "lock_detect.sv", "ref_watchdog.sv", "code_store.sv",
    "pull_in.sv", "tdc_calibrate.sv", "startup_seq.sv", "poiseclk_ctrl.sv")]
RESET_TEST = ROOT / "tb" / "reset_test.sv"


def run(command, cwd, env=None):
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)


def reset_test(tmp_path, sources):
    build = run(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, sources), str(RESET_TEST)], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "reset.vvp"], tmp_path)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout
    return int(found[0])


def test_reset_leaves_no_unknown_output(tmp_path):
    assert reset_test(tmp_path, RTL) == 0


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    # the sequencer's band register left out of reset shows on band[3:0] during the bias wait
    source = (ROOT / "rtl" / "startup_seq.sv").read_text()
    broken = source.replace("            band_reg <= 4'd0;\n", "", 1)
    assert broken != source
    (tmp_path / "startup_seq.sv").write_text(broken)
    sources = [tmp_path / "startup_seq.sv" if path.name == "startup_seq.sv" else path for path in RTL]
    assert reset_test(tmp_path, sources) == 4


def test_synthesis_is_clean(tmp_path):
    env = dict(os.environ, TMPDIR="/tmp")
    script = f"read_slang {' '.join(map(str, RTL))}; synth -top poiseclk_ctrl; check -assert; stat"
    result = run(["yosys", "-p", script], tmp_path, env)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in result.stdout
    assert not re.search(r"\$_?DLATCH|\$dlatch", result.stdout, re.IGNORECASE)
