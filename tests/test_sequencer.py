"""Sequencer logic test."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "cases" / "sequencer_tb.sv", ROOT / "rtl" / "sar_sequencer.sv"]
WEIGHTS = (228, 130, 74, 42, 24, 14, 8, 4, 2, 1)
CONVERSION_CYCLES = 13
SEARCH_DECISIONS = 6 * 8
FIRST_CODE_EDGE = 2 + 24 + 3 + 6 * 9 + 14
FIRST_CODE_EDGE_SKIPPED = 2 + 24 + 3 + 14


def reference_code(decisions):
    threshold = sum((2 * bit - 1) * weight for bit, weight in zip(decisions[:10], WEIGHTS))
    return min(max(512 + threshold + decisions[10] - 1, 0), 1023)


def bits_of(pattern):
    return [(pattern >> k) & 1 for k in range(11)]


@pytest.fixture(scope="module")
def progress(pytestconfig):
    capture = pytestconfig.pluginmanager.getplugin("capturemanager")

    # Print past pytest's capture so that progress shows as the test runs
    def report(message):
        if capture is None:
            print(f"sequencer: {message}", flush=True)
            return
        with capture.global_and_fixture_disabled():
            print(f"\nsequencer: {message}", end="", flush=True)

    return report


@pytest.fixture(scope="module")
def simulation(tmp_path_factory, progress):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"Icarus Verilog is needed on PATH for this test, and {', '.join(missing)} is missing")

    # Compile the bench once
    folder = tmp_path_factory.mktemp("sequencer")
    binary = folder / "sequencer.vvp"
    progress("compiling the bench with iverilog -g2012")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, f"iverilog failed:\n{result.stdout}{result.stderr}"
    return folder, binary


def run_bench(simulation, progress, label, patterns=(0,), stop=None, **options):
    folder, binary = simulation
    (folder / "patterns.hex").write_text("".join(f"{pattern:03x}\n" for pattern in patterns))
    arguments = [f"+count={len(patterns)}", f"+stop={stop or len(patterns)}"]
    arguments += [f"+{name}={value}" for name, value in options.items()]
    progress(f"running {label}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, f"vvp failed:\n{result.stdout}{result.stderr}"
    assert "done" in result.stdout.split(), f"the bench did not finish:\n{result.stdout}"

    # Read the codes and the single figures
    codes, figures = [], {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "code":
            codes.append((int(words[2]), int(words[3])))
        elif len(words) == 2 and words[1].lstrip("-").isdigit():
            figures[words[0]] = int(words[1])

    # Check reset, power-down and non-overlap on every run
    assert figures["start_unknown"] == 0, "outputs unknown while enable is low"
    assert figures["start_reset"] == 1, "outputs not in the power-down state while enable is low"
    assert figures["stopped_unknown"] == 0, "outputs unknown after power-down"
    assert figures["stopped_reset"] == 1, "enable low with the clock stopped did not reset the outputs"
    assert figures["overlaps"] == 0, "samp and cal overlapped"
    return codes, figures


def test_conversion_codes(simulation, progress):
    generator = random.Random(20240611)
    patterns = [0x000, 0x7FF, 0x555, 0x2AA, 0x001, 0x400] + [generator.randrange(2048) for _ in range(14)]
    codes, figures = run_bench(simulation, progress, f"{len(patterns)} conversions with trim_in preset",
                               patterns, skip=1, trim_in=45)

    assert figures["search_decisions"] == 0, "the search ran although cal_skip was high"
    assert figures["trim_out"] == 45, "trim_in was not loaded"
    assert len(codes) == len(patterns), f"expected {len(patterns)} codes, got {len(codes)}"
    assert codes[0][1] == FIRST_CODE_EDGE_SKIPPED, f"first code at clock edge {codes[0][1]}"
    for index, (pattern, (code, edge)) in enumerate(zip(patterns, codes)):
        expected = reference_code(bits_of(pattern))
        assert code == expected, f"conversion {index}: decisions {pattern:011b} gave {code}, expected {expected}"
        if index:
            assert edge - codes[index - 1][1] == CONVERSION_CYCLES, f"conversion {index} not 13 cycles after the last"
    progress(f"{len(patterns)} codes match the decoding reference")


@pytest.mark.parametrize("target", [0, 1, 17, 31, 32, 33, 46, 62, 63])
def test_trim_search(simulation, progress, target):
    codes, figures = run_bench(simulation, progress, f"trim search towards code {target}", target=target)

    assert figures["search_decisions"] == SEARCH_DECISIONS, f"{figures['search_decisions']} search decisions"
    assert figures["trim_out"] == target, f"search ended at {figures['trim_out']}, expected {target}"
    assert codes and codes[0][1] == FIRST_CODE_EDGE, f"first code at clock edge {codes[0][1] if codes else None}"
    progress(f"search ended at code {figures['trim_out']}")


def test_tied_votes_clear_bits(simulation, progress):
    codes, figures = run_bench(simulation, progress, "trim search with alternating votes", tie=1)

    assert figures["trim_out"] == 0, f"tied votes kept bits: trim_out {figures['trim_out']}"
    progress("tied votes cleared every bit")
