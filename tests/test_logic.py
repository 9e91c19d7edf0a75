"""The search logic's Icarus bench (tests/logic): builds it with iverilog -g2012, runs it, and fails
on any failed check, on a missing summary line, or when the bench cannot be built or run."""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path):
    vvp = tmp_path / "tb_arclume_ctrl.vvp"
    sources = ["rtl/arclume_ctrl.sv", "tests/logic/cmp_model.sv", "tests/logic/tb_arclume_ctrl.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_arclume_ctrl", *sources],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"vvp failed:\n{done.stdout}{done.stderr}"
    return done.stdout


def test_search_logic(tmp_path):
    out = run_bench(tmp_path)
    summary = re.findall(r"(?m)^(\d+) passed, (\d+) failed$", out)
    assert len(summary) == 1, f"no summary line in the bench's output:\n{out}"
    passed, failed = map(int, summary[0])
    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert failed == 0 and not failures, "\n".join(failures)
    # every known answer of R1, both ends of the range and the sweep were checked, and passed
    for case in ("+4.9 mV -> code 34", "-4.9 mV -> code 30", "+10.9 mV -> code 37", "+11.1 mV -> code 38",
                 "-10.9 mV -> code 27", "+70 mV -> code 63", "-70 mV -> code 0", "+60 mV -> code 62"):
        assert any(case in line and line.startswith("PASS") for line in out.splitlines()), f"no passed check for {case}"
    assert len(re.findall(r"(?m)^PASS sweep:", out)) == 41
    assert passed >= 60


def test_cosim_build(tmp_path):
    """The d_cosim build (controller behind its clock guard) compiles, with the controller's ports."""
    vvp = tmp_path / "arclume_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "arclume_ctrl_cosim",
                            "rtl/arclume_ctrl.sv", "tests/logic/arclume_ctrl_cosim.sv"],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    ports = lambda text, module: re.sub(r"//[^\n]*", "", re.search(rf"module {module} \((.*?)\);", text, re.S)[1])
    names = lambda block: re.findall(r"(\w+)\s*(?:,|$)", block.strip())
    rtl = (ROOT / "rtl/arclume_ctrl.sv").read_text()
    guard = (ROOT / "tests/logic/arclume_ctrl_cosim.sv").read_text()
    assert names(ports(rtl, "arclume_ctrl")) == names(ports(guard, "arclume_ctrl_cosim"))
