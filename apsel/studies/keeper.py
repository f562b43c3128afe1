# ----------------------------------------------------------------------------
# keeper.py    DC hold margin of the C-element keeper
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from apsel.characterise import spice
from apsel.characterise.spice import Job, SpiceError, number

CELL = "aplv_celem"
LOOP = "yk"             # sense inverter output, on the feedback gates
HELD = 0.10             # Y within 10 % of its rail
STEP = 1e-3             # V, sweep step of the opposing source
FIGURE = "hold_mv"          # printed as the celem bench's figure celem.hold_mv

# (A, B, Y held): both unequal input states, both stored values
CASES = ((1, 0, 1), (1, 0, 0), (0, 1, 1), (0, 1, 0))


class KeeperError(Exception):
    """A netlist or a result that the hold bench can't use."""


# ----------------------------------------------------------------------------
# Netlist with the keeper loop opened
# ----------------------------------------------------------------------------

def opened(text, cell=CELL, net=LOOP):
    """The subcircuit of cell as cell_open, its loop net's gates moved to a port of their own.

    The new ports are net and net_held, so a source between them opposes
    the stored value.
    """
    lines = text.splitlines()
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1] == cell), None)
    if start is None:
        raise KeeperError(f"the netlist has no subcircuit {cell}")
    end = next((k for k in range(start, len(lines)) if lines[k].split()[:1] and lines[k].split()[0].lower() == ".ends"), None)
    if end is None:
        raise KeeperError(f"the subcircuit {cell} has no .ends")
    held = f"{net}_held"
    body, moved = [], 0
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0][0] in "XxMm" and len(words) > 5 and words[2] == net:
            words[2] = held
            moved += 1
            line = " ".join(words)
        body.append(line)
    if moved == 0:
        raise KeeperError(f"no device of {cell} has its gate on {net}")
    ports = [w for w in lines[start].split()[2:] if "=" not in w]
    if net in ports:
        raise KeeperError(f"{net} is a port of {cell}, not a net inside it")
    head = f".subckt {cell}_open {' '.join(ports)} {net} {held}"
    return "\n".join([head, *body, f".ends {cell}_open"]) + "\n", ports


def deck(header, netlist, ports, vdd, cell=CELL):
    """One ngspice run: a DC sweep of the opposing source for each case."""
    missing = [p for p in ("A", "B", "Y", "VDD", "VSS") if p not in ports]
    if missing:
        raise KeeperError(f"{cell} lacks the ports {', '.join(missing)}")
    lines = [f"* {cell} keeper hold margin", f'.include "{header}"', f'.include "{netlist}"',
             ".param va=0 vb=0 ny=0 nk=0",
             f"xdut {' '.join(p.lower() for p in ports)} yk ykh {cell}_open",
             f"vvdd vdd 0 {number(vdd)}", "vvss vss 0 0", "va a 0 {va}", "vb b 0 {vb}",
             "vhold ykh yk dc 0", ".nodeset v(y)={ny} v(yk)={nk}", ".control"]
    for k, (a, b, y) in enumerate(CASES):
        # Y high is held by yk low: opposing raises the gates, and lowers them for Y low
        stop = vdd if y else -vdd
        step = STEP if y else -STEP
        lines += [f"alterparam va={number(a * vdd)}", f"alterparam vb={number(b * vdd)}",
                  f"alterparam ny={number(y * vdd)}", f"alterparam nk={number((1 - y) * vdd)}", "reset",
                  f"dc vhold 0 {number(stop)} {number(step)}", f"wrdata case_{k}.txt v(y)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def hold(sweep, y, rail, vdd):
    """Largest opposing source, V, up to which Y stays within HELD of its rail."""
    sweep, y = np.abs(np.asarray(sweep, float)), np.asarray(y, float)
    if sweep.size == 0 or sweep.size != y.size:
        raise KeeperError("the sweep is empty or its vectors disagree")
    if np.any(np.diff(sweep) <= 0):
        raise KeeperError("the sweep of the opposing source does not rise")
    held = np.abs(y - rail) <= HELD * vdd
    if not held[0]:
        return 0.0
    lost = np.flatnonzero(~held)
    return float(sweep[-1] if lost.size == 0 else sweep[lost[0] - 1])


def margin(results, vdd):
    """{case index: hold in V} and the least of them, mV."""
    holds = {}
    for k, (_, _, y) in enumerate(CASES):
        data = results.get(f"case_{k}.txt")
        if data is None:
            raise KeeperError(f"no result for case {k}")
        names = list(data)
        holds[k] = hold(data[names[0]], data["v(y)"], y * vdd, vdd)
    return holds, min(holds.values()) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper hold margin of aplv_celem")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/keeper"))
    args = parser.parse_args(argv)
    try:
        if not args.header or not Path(args.header).is_file():
            raise KeeperError(f"no model header: {args.header}")
        if not args.netlist or not Path(args.netlist).is_file():
            raise KeeperError(f"no netlist: {args.netlist}")
        if not np.isfinite(args.vdd) or args.vdd <= 0:
            raise KeeperError("no supply voltage (SIGNOFF_VDD or --vdd)")
        work = Path(args.work) / "keeper"
        text, ports = opened(Path(args.netlist).read_text())
        work.mkdir(parents=True, exist_ok=True)
        (work / "open.spice").write_text(text)
        job = Job("keeper", work, deck(Path(args.header).resolve(), (work / "open.spice").resolve(), ports, args.vdd),
                  [f"case_{k}.txt" for k in range(len(CASES))])
        holds, least = margin(spice.run(job), args.vdd)
    except (KeeperError, SpiceError, OSError) as problem:
        print(f"apsel.studies.keeper: {problem}", file=sys.stderr)
        return 1
    for k, (a, b, y) in enumerate(CASES):
        print(f"* A={a} B={b} Y={y}: holds to {holds[k] * 1e3:.1f} mV")
    print(f"{FIGURE} = {least:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
