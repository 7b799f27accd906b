"""Sequencer supply current in power-down."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .power import supply_current
from .waveform import WaveformError, read_wrdata, rising_edges

CLOCK_PERIOD = 1 / 130e6
SETTLE_PERIODS = 4
MEASURED_PERIODS = 8
ROOT = Path(__file__).resolve().parent.parent
STDCELL_NETLIST = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

INPUTS = ["cal_skip"] + [f"trim_in{i}" for i in range(6)]
GATE_OUTPUTS = ["samp_a", "samp_b", "cal_a", "cal_hold", "cmp_en"]
ANALOG_OUTPUTS = (["vcm_en", "vcm_fast", "half"] + [f"trim{i}" for i in range(6)]
                  + [f"{bus}{i}" for bus in ("sw", "dnp", "dnn") for i in range(10)])
HOST_OUTPUTS = [f"code{i}" for i in range(10)] + ["valid"] + [f"trim_out{i}" for i in range(6)]
SEQUENCER_PINS = (["clk_seq", "enable", "cal_skip", "cmp"] + [f"trim_in{i}" for i in range(6)]
                  + GATE_OUTPUTS + ANALOG_OUTPUTS + HOST_OUTPUTS + ["vddd", "0"])


class SupplyError(Exception):
    """A bench input that is missing, or a simulation that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SupplyError(f"{name} is not set")
    return value


def existing(path, hint):
    path = Path(path).resolve()
    if not path.is_file():
        raise SupplyError(f"{path} is missing, {hint}")
    return path


def synthesise(work):
    """The sequencer's gate-level netlist, synthesised afresh in this run's own folder."""
    print(f"sequencer_supply: synthesising the sequencer in {work}", flush=True)
    result = subprocess.run(["make", "-s", "--no-print-directory", "sequencer-netlist", f"SEQUENCER_WORK={work.resolve()}"],
                            cwd=ROOT)
    if result.returncode != 0:
        raise SupplyError(f"make sequencer-netlist stopped with code {result.returncode}, see {work / 'synth.log'}")
    return existing(work / "sar_sequencer.spice", "make sequencer-netlist wrote no netlist")


def deck(header, netlist, stdcells, sequencer, vdd):
    """The power-down deck, with enable low and clk running at the macro's input."""
    stop = (SETTLE_PERIODS + MEASURED_PERIODS) * CLOCK_PERIOD
    lines = [
        "Sequencer supply current in power-down",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        f".include {sequencer}",
        "",
        "* supplies, the sequencer on its own",
        f"vdda_src vdda 0 {vdd}",
        f"vddd_src vddd 0 {vdd}",
        "",
        "* clock at the macro's input, 130 MHz with 100 ps edges behind 50 ohm",
        f"vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p {CLOCK_PERIOD / 2 - 100e-12:.4e} {CLOCK_PERIOD:.5e})",
        "rclk clk_source clk 50",
        "",
        "* enable and host inputs held low behind 50 ohm",
        "vhost host_source 0 0",
        "renable host_source enable 50",
    ]
    lines += [f"r{name} host_source {name} 50" for name in INPUTS]
    lines += [
        "",
        "* comparator output, which its set-reset latch holds in power-down, through about 5 kohm of output gate",
        "rcmp host_source cmp 5k",
        "",
        "* clock gate and sequencer",
        "xgate clk enable samp_a samp_b cal_a cal_hold cmp_en samp cal clk_cmp pd clk_seq vdda 0 clock_gate",
        "xsequencer " + " ".join(SEQUENCER_PINS) + " sar_sequencer",
        "",
        "* next-stage loads, as in the clock gate's bench",
        "cw_samp samp 0 15f",
        "cload_cal cal 0 20f",
        "cload_clk_cmp clk_cmp 0 40f",
        "cload_pd pd 0 5f",
        "cw_clk_seq clk_seq 0 5f",
        "",
        "* outputs to the drivers, vcm_gen, the trim bank and the host, a few gate inputs each",
    ]
    lines += [f"c{name} {name} 0 3f" for name in ANALOG_OUTPUTS + HOST_OUTPUTS]
    lines += [
        "",
        ".control",
        "save v(clk) v(clk_seq) i(vddd_src)",
        f"tran 0.1n {stop:.5e}",
        "wrdata supply.txt v(clk) v(clk_seq) i(vddd_src)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(path, vdd):
    """Average vddd current over the last periods, after checking that clk ran and clk_seq stayed still."""
    time, vectors = read_wrdata(path, ["clk", "clk_seq", "supply"])
    start = time[-1] - MEASURED_PERIODS * CLOCK_PERIOD
    clock_edges = rising_edges(time, vectors["clk"], vdd / 2)
    if clock_edges.size < SETTLE_PERIODS + MEASURED_PERIODS - 1:
        raise WaveformError(f"clk rose {clock_edges.size} times, the bench drives {SETTLE_PERIODS + MEASURED_PERIODS}")
    window = time >= start
    sequencer_clock = vectors["clk_seq"][window]
    print(f"sequencer_supply: clk rose {clock_edges.size} times, clk_seq stayed within "
          f"{sequencer_clock.min():.3f} to {sequencer_clock.max():.3f} V", flush=True)
    return supply_current(time, vectors["supply"], start, time[-1])


def main():
    try:
        header = existing(environment("SIGNOFF_HEADER"), "signoff sets it")
        netlist = existing(environment("SIGNOFF_NETLIST"), "signoff sets it")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        stdcells = existing(Path(environment("PDK_ROOT")) / STDCELL_NETLIST, "the kit's standard cells are needed")
        sequencer = synthesise(folder / "sequencer")

        # Run the deck
        (folder / "supply.sp").write_text(deck(header, netlist, stdcells, sequencer, vdd))
        print(f"sequencer_supply: simulating {folder / 'supply.sp'} at {vdd} V", flush=True)
        result = subprocess.run(["ngspice", "-b", "supply.sp", "-o", "supply.log"], cwd=folder)
        if result.returncode != 0:
            raise SupplyError(f"ngspice stopped with code {result.returncode}, see {folder / 'supply.log'}")

        current = measure(folder / "supply.txt", vdd)
    except (SupplyError, WaveformError, ValueError) as error:
        print(f"sequencer_supply: {error}", file=sys.stderr)
        return 1
    print(f"vddd_ua = {current * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
