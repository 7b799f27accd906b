"""Macro netlist tests."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "netlist" / "diewake_sar.spice"
SEQUENCER = ROOT / "build" / "sequencer" / "sar_sequencer.spice"
CELLS = ["bootstrap_switch", "cdac_array", "dac_driver", "dac_driver_track", "comparator", "cal_switch",
         "clock_gate", "vcm_gen", "sar_adc"]


def readme_ports(text):
    """Pin names of the README's port table, in its order, with each bus expanded from bit 0 up."""
    section = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.S | re.M)
    if not section:
        raise ValueError("the README has no Ports section")
    pins = []
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2 or cells[0] in ("port", "") or set(cells[0]) <= set("-"):
            continue
        for name in cells[0].split(","):
            name = name.strip()
            bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
            if bus:
                high, low = int(bus.group(2)), int(bus.group(3))
                pins += [f"{bus.group(1)}{i}" for i in range(low, high + 1)]
            elif re.fullmatch(r"\w+", name):
                pins.append(name)
            else:
                raise ValueError(f"cannot read the port {name!r}")
    if not pins:
        raise ValueError("the README's port table is empty")
    return pins


def subcircuit_pins(text, name):
    """Pins of one subcircuit of a SPICE file, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise ValueError(f"no subcircuit {name}")


def test_readme_ports_expand_buses_and_fail_when_missing():
    table = "## Ports\n\n| port | direction |\n|---|---|\n| vinp, vinn | in |\n| code[2:0] | out |\n\n## Next\n"
    assert readme_ports(table) == ["vinp", "vinn", "code0", "code1", "code2"]
    with pytest.raises(ValueError, match="no Ports"):
        readme_ports("## Operation\n")
    with pytest.raises(ValueError, match="cannot read"):
        readme_ports("## Ports\n| port | direction |\n| code[x] | out |\n## Next\n")


def test_macro_pins_follow_the_readme():
    readme = readme_ports((ROOT / "README.md").read_text())
    assert subcircuit_pins(MACRO.read_text(), "diewake_sar") == readme
    assert len(readme) == 32


def test_ngspice_reads_the_macro_with_the_kit_cells(tmp_path):
    # Build the gate-level sequencer, which the macro holds
    print("building the gate-level sequencer", flush=True)
    subprocess.run(["make", "-s", "sequencer-netlist"], cwd=ROOT, check=True)
    assert SEQUENCER.is_file()
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice"
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

    # Load the kit's models, every block, the cells and the macro
    compiled = sorted((models / "osdi").glob("*.osdi"))
    assert compiled, f"no compiled device models in {models / 'osdi'}"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in compiled))
    pins = subcircuit_pins(MACRO.read_text(), "diewake_sar")
    lines = ["Macro netlist read check",
             f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'models' / 'cornerRES.lib'} res_typ",
             f".lib {models / 'models' / 'cornerCAP.lib'} cap_typ"]
    lines += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    lines += [f".include {stdcells}", f".include {SEQUENCER}", f".include {MACRO}",
              "xmacro " + " ".join(pins) + " diewake_sar",
              ".control", "echo macro read", "quit 0", ".endc", ".end"]
    (tmp_path / "read.sp").write_text("\n".join(lines) + "\n")

    # Read it without an analysis, interactively, because batch mode fails a deck that runs none
    print("reading the macro in ngspice", flush=True)
    result = subprocess.run(["ngspice", "read.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=600)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if re.search(r"error|unknown|could not find|unable", line, re.I)]
    assert result.returncode == 0, output[-2000:]
    assert not problems, "\n".join(problems[:20])
    assert "macro read" in output, output[-2000:]
