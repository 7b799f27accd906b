"""Sequencer logic benches."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = Path("rtl/sar_sequencer.sv")
BENCHES = (
    ("sequencer_bench", Path("benches/logic/sequencer_bench.sv"), "failures"),
    ("reset_test", Path("benches/logic/reset_test.sv"), "unknown_outputs"),
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
COUNT = re.compile(r"\d+")


class LogicError(Exception):
    """A bench that could not be built or run, or printed no usable figure."""


def read_figure(lines, name):
    """The count printed once as 'name = N' among a bench's lines."""
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if match.group(1) != name:
            raise LogicError(f"the bench printed '{line.strip()}', where only a '{name} = N' line is expected")
        values.append(match.group(2))
    if not values:
        raise LogicError(f"the bench printed no '{name} = N' line")
    if len(values) > 1:
        raise LogicError(f"the bench printed {len(values)} '{name}' lines, where one is expected")
    if not COUNT.fullmatch(values[0]):
        raise LogicError(f"'{name}' reads '{values[0]}', which is not a count")
    return int(values[0])


def check_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise LogicError(f"Icarus Verilog is needed on PATH, and {', '.join(missing)} is missing")


def compile_bench(module, source, folder):
    binary = folder / f"{module}.vvp"
    command = ["iverilog", "-g2012", "-s", module, "-o", str(binary), str(ROOT / source), str(ROOT / DESIGN)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise LogicError(f"iverilog failed on {source} (exit {result.returncode}):\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(result.stderr.rstrip(), flush=True)
    return binary


def run_bench(command, folder):
    """Run a bench, passing its lines through as they come, and return them.

    Each bench bounds itself by a count of clock cycles and ends with $finish, so no wall-clock
    limit is set here.
    """
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        print(line.rstrip("\n"), flush=True)
        lines.append(line)
    process.wait()
    if process.returncode != 0:
        raise LogicError(f"{' '.join(command)} ended with exit code {process.returncode}")
    return lines


def run_all(folder):
    """Compile and run each bench, and return the errors met."""
    errors = []
    for module, source, figure in BENCHES:
        try:
            print(f"logic: compiling {source} with iverilog -g2012", flush=True)
            binary = compile_bench(module, source, folder)
            print(f"logic: running {module}", flush=True)
            lines = run_bench(["vvp", "-n", str(binary)], folder)
            read_figure(lines, figure)
        except LogicError as error:
            errors.append(f"{module}: {error}")
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="work folder (default: $SIGNOFF_DIR, else a temporary one)")
    arguments = parser.parse_args(argv)

    try:
        check_tools()
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
        return 1

    # Work in the given folder, signoff's, or a temporary one
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="logic_") as temporary:
            errors = run_all(Path(temporary))
    else:
        folder.mkdir(parents=True, exist_ok=True)
        errors = run_all(folder.resolve())

    for error in errors:
        print(f"logic: error: {error}", file=sys.stderr, flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
