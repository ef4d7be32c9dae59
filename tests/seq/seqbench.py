#!/usr/bin/env python3
"""Sequencer bench: the cocotb tests on Icarus and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = ROOT / "rtl" / "wake_seq.sv"

# Tests in wake_bench.py, parametrized ones counted once per case
EXPECTED_TESTS = 25
SEED = 1


class BenchError(Exception):
    pass


def require_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tools: {' '.join(missing)}")


def count_failures(results):
    """Failed, errored, skipped and missing tests of a cocotb results file."""
    if not results.is_file():
        raise BenchError(f"no cocotb results file {results}")
    try:
        cases = ElementTree.parse(results).getroot().findall(".//testcase")
    except ElementTree.ParseError as error:
        raise BenchError(f"unreadable cocotb results file {results}: {error}")

    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None
              or case.find("skipped") is not None]
    for name in failed:
        print(f"failed: {name}")
    if len(cases) != EXPECTED_TESTS:
        print(f"{len(cases)} tests ran, {EXPECTED_TESTS} expected")
    return len(failed) + max(EXPECTED_TESTS - len(cases), 0)


def run_cocotb(work):
    from cocotb_tools.runner import get_runner

    # The test module imports the model from the project root.
    sys.path[:0] = [str(ROOT), str(HERE)]
    results = work / "results.xml"
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="wake_seq", build_dir=work, always=True)
    try:
        runner.test(test_module="wake_bench", hdl_toplevel="wake_seq", build_dir=work,
                    test_dir=work, results_xml=str(results), seed=SEED,
                    log_file=work / "cocotb.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb simulation failed ({stop.code})")
    return count_failures(results)


def run_reset(work):
    binary = work / "tb_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(binary),
                    str(RTL), str(HERE / "tb_reset.sv")], check=True)
    done = subprocess.run(["vvp", "-N", str(binary)], capture_output=True, text=True)
    (work / "reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"reset test failed to run ({done.returncode}):\n{done.stdout}{done.stderr}")
    values = re.findall(r"^reset_unknown = (\d+)$", done.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"reset test printed no single figure:\n{done.stdout}")
    for line in done.stdout.splitlines():
        if line.startswith("unknown "):
            print(line)
    return int(values[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq" / "seqbench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)

    figures = {}
    errors = []
    for name, step in (("failures", run_cocotb), ("reset_unknown", run_reset)):
        try:
            require_tools()
            (work / name).mkdir(exist_ok=True)
            figures[name] = step(work / name)
        except (BenchError, subprocess.CalledProcessError, ImportError, OSError) as error:
            errors.append(f"{name}: {error}")

    # A figure is printed only from a run that completed
    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(error, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
