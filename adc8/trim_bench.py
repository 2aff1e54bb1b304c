"""Trim bench: the tester search at 27 C and 1.8 V, then the offset at the corner.

Every run is the whole converter in transistors, comparators and logic included, with a
zero input. The offset of the whole conversion is formed from the held input and the first
two residues at their pass weights, so the front end and the residue stage count as they
do over eight passes and not as they do in one residue.
"""
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc8 import measure, trim

TESTER_TEMP = 27.0
TESTER_VDD = 1.8
PERIOD = 62.5e-9
# The first rising edge after reset samples; reset is released 20 ns before it.
FIRST_SAMPLE = 25.25e-9
READ_BEFORE_EDGE = 0.5e-9
# A run stops 0.15 ns after its last reading, before the clock source starts the edge that ends
# pass 3. The switching after that edge would take about a twentieth of the run's time points.
STOP = FIRST_SAMPLE + 3 * PERIOD - 0.35e-9
COLUMNS = ["time", "v(clk)", "v(xadc.dhi)", "v(xadc.dlo)", "bus", "residue", "v(vd)", "v(vdd)"]

# the start-up settings that every sky130 run here uses
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

DECK = """converter run {name}, code {code:+d}, {temp:g} C, {vdd:g} V
.include {header}
.include {netlist}
{top}
.temp {temp}
.param vdd={vdd}
.param vcm_ref=0.5
.option rshunt=1e12

vsup vdd 0 {{vdd}}
vrp vrp_src 0 {{vcm_ref + vref/2}}
vrn vrn_src 0 {{vcm_ref - vref/2}}
rrp vrp_src vrefp 10
rrn vrn_src vrefn 10
vclk clk_src 0 pulse(0 {{vdd}} 25n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.5n {{vdd}})
rrst rst_src rst_n 50
vd vd 0 {vin}
einp inp_src 0 vd 0 0.5
vcmp inp_cm inp_src {{vicm}}
einn inn_src 0 vd 0 -0.5
vcmn inn_cm inn_src {{vicm}}
rinp inp_cm inp 1k
rinn inn_cm inn 1k
{trim_sources}
xadc vdd 0 inp inn vrefp vrefn clk rst_n trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid adc8
xlv valid 0 0 vdd vdd ncv sky130_fd_sc_hd__inv_1
.save v(clk) v(xadc.dhi) v(xadc.dlo) v(xadc.xcore.sbp) v(xadc.xcore.sbn) v(xadc.xcore.outp) v(xadc.xcore.outn) v(vd) v(vdd)
+ v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

.control
set num_threads=1
set xtrtol={trtol}
* The direct operating point never converges, and gmin stepping starts again from zero, so the
* hundred direct iterations are skipped.
option klu noopiter
tran {step} {stop}
let bus = v(xadc.xcore.sbp) - v(xadc.xcore.sbn)
let residue = v(xadc.xcore.outp) - v(xadc.xcore.outn)
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(clk) v(xadc.dhi) v(xadc.dlo) bus residue v(vd) v(vdd) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
"""


def simulate(folder, deck, root, logic=None):
    """Run a deck with ngspice in its own folder, with the logic's image linked in; returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if logic is not None:
        link = folder / logic.name
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
    env = dict(os.environ, ROOT=str(root), SPICE_USERINIT_DIR=str(folder))
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=env)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"ngspice failed in {folder}")
    return text


def first_conversion(path, table, span):
    """Sampling edge of the conversion that starts at the first edge after reset, and the logic
    level. The record must reach span seconds past that edge."""
    time = table["time"]
    level = float(np.median(table["v(vdd)"])) / 2
    edges = measure.crossings(time, table["v(clk)"], level)
    if edges.size == 0:
        raise ValueError(f"{path}: no clock edge")
    sample = float(edges[np.argmin(np.abs(edges - FIRST_SAMPLE))])
    if abs(sample - FIRST_SAMPLE) > PERIOD / 4 or time[-1] < sample + span:
        raise ValueError(f"{path}: the conversion's clock edges are missing")
    return sample, level


def value_at(path, table, name, moment):
    """A column at one moment inside the record."""
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{path}: {moment * 1e9:.2f} ns lies outside the record")
    return float(np.interp(moment, time, table[name]))


def offset_from_run(path):
    """Offset of the first conversion in a run's data, in LSB, with its held value and residues."""
    table = measure.read_table(path, COLUMNS)
    last = 3 * PERIOD - READ_BEFORE_EDGE
    sample, level = first_conversion(path, table, last)

    # Readings are taken just before the edges that end passes 1 to 3. The clock source is
    # periodic, so each edge lies a whole number of periods after the sampling edge.
    def read(name, passes):
        return value_at(path, table, name, sample + passes * PERIOD - READ_BEFORE_EDGE)

    # d1 and d2 sit in the phases register at the edges that start passes 3 and 4
    for passes in (2, 3):
        if read("v(xadc.dhi)", passes) > level or read("v(xadc.dlo)", passes) > level:
            raise ValueError(f"{path}: a decision fired on a zero input")
    held = read("bus", 1)
    residues = (read("residue", 2), read("residue", 3))
    vin = value_at(path, table, "v(vd)", sample)
    return measure.residue_offset_lsb(held, *residues, vin), held, residues


# XSPICE cuts ngspice's truncation-error tolerance trtol from 7 to 1 when the logic's A device is
# in the deck. The trim runs take 3 and a 2 ns print step, which also caps the time step, and read
# the same offsets as at 1 and 0.5 ns within 0.005 LSB in two thirds of the time. At 7 the phases
# register of one ss sample stepped to pass 2 in the middle of pass 1. A comparator that decides
# 0.5 mV from its trip point needs the finer settings (failure note "The converter's time step").
TRIM_TRTOL = 3
TRIM_STEP = "2n"


class Runner:
    def __init__(self, root, folder, trtol=TRIM_TRTOL, step=TRIM_STEP):
        self.root = Path(root)
        self.trtol = int(trtol)
        self.step = step
        self.folder = Path(folder)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        # ngspice lowers the case of the path in sim_args, so each run folder links the logic's
        # image under a plain relative name.
        self.logic = self.root / "build" / "rtl" / "adc8_logic.vvp"
        top = (self.root / "spice" / "adc8.spice").read_text()
        top = top.replace("$ROOT/build/rtl/adc8_logic.vvp", f"./{self.logic.name}")
        if "$ROOT" in top.split(".model logic ")[-1].split("\n")[0]:
            raise ValueError("spice/adc8.spice names the logic image under another path")
        self.top = top.replace("$ROOT", str(self.root))

    def run(self, name, code, temp, vdd, vin=0.0, stop=STOP):
        """One whole-converter run from reset with a DC input; returns its data file."""
        folder = self.folder / name
        trim_sources = "\n".join(
            f"vtrim{bit} trim{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(trim.pins(code)))
        deck = DECK.format(name=name, code=code, temp=temp, vdd=vdd, header=self.header, netlist=self.netlist,
                           top=self.top, trtol=self.trtol, step=self.step, trim_sources=trim_sources, vin=f"{vin:.9g}",
                           stop=f"{stop * 1e9:.1f}n")
        simulate(folder, deck, self.root, self.logic)
        return folder / "trim.dat"

    def offset(self, code, temp, vdd):
        name = f"code{code:+d}_{temp:g}C_{vdd:g}V"
        data = self.run(name, code, temp, vdd)
        value, held, residues = offset_from_run(data)
        print(f"run {name}: offset {value:+.3f} LSB, held {held * 1e3:+.3f} mV, "
              f"r1 {residues[0] * 1e3:+.3f} mV, r2 {residues[1] * 1e3:+.3f} mV")
        return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search at the tester and offset at the corner")
    parser.add_argument("--untrimmed", action="store_true",
                        help="only the offset with no injection, at the corner's own supply and temperature")
    args = parser.parse_args(argv)
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(Path.cwd(), os.environ["SIGNOFF_DIR"])

    if args.untrimmed:
        print(f"untrimmed_lsb = {runner.offset(0, corner_temp, corner_vdd):.4f}")
        return 0

    try:
        code, measured = trim.search(lambda c: runner.offset(c, TESTER_TEMP, TESTER_VDD))
        print(f"tester search: code {code:+d}")
    except trim.TrimError as error:
        # The tester would reject the part; its best code is still judged at the corner.
        code, measured = error.code, error.measured
        print(f"tester search: {error}")

    at_tester = (corner_temp, corner_vdd) == (TESTER_TEMP, TESTER_VDD)
    if at_tester and code in measured:
        offset = measured[code]
    else:
        offset = runner.offset(code, corner_temp, corner_vdd)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu time of the runs: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"offset_lsb = {offset:.4f}")
    # Away from the tester the untrimmed offset is left to the untrimmed bench, which saves a run.
    if at_tester:
        print(f"untrimmed_lsb = {measured[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
