"""ngspice decks for the command benches: includes, one run, and the device listing."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import devices  # noqa: E402


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {key: os.environ[f"SIGNOFF_{key.upper()}"] for key in ("header", "netlist", "dir")}
    except KeyError as error:
        raise BenchError(f"{error} is not set: run this bench through signoff") from error


def include_lines(paths):
    # The kit's VBIC stalls ('timestep too small') when a tail or CE cell touches
    # saturation on a swing peak during start-up at ss_cold and ss_hot. 1e-10 S of gmin
    # and 1 Gohm from every node to ground, together under 1 uA, let the run through.
    # reltol 1e-3 in place of the configuration's 1e-4 takes 45 % off a chain run;
    # over 5 ns at tt it moved p_out by 0.05 dB and the frequency by 0.2 %.
    # noopiter: the chain's operating point never converges by plain Newton, so ngspice
    # spent up to 500 iterations on it before the gmin stepping that finds it. The stepping
    # starts from zero either way, so the point and every figure are the same, sooner
    # (a .noise deck of the chain in half the time).
    return ("\n".join(f".include {path}" for path in paths)
            + "\n.option gmin=1e-10 rshunt=1e9 reltol=1e-3 itl1=500 itl2=200 noopiter")


def chain_includes(env):
    return include_lines([env["header"], env["netlist"], ROOT / "circuits/passives.spice",
                          ROOT / "circuits/autodbl.spice", ROOT / "benches/iref_source.spice"])


# KLU in place of the default sparse solver halves a transient of the extracted
# chain (same time points, results equal to 1e-7 V over 2 ns at tt); it breaks
# .noise, so only transient and operating-point decks take it.
TRANSIENT = "\n.option klu"


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    output = done.stdout + done.stderr
    failed = [line for line in output.splitlines()
              if line.lower().startswith(("error", "doanalyses")) or "simulation(s) aborted" in line
              or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed ({'; '.join(failed[:3]) or done.returncode}), see {log}")
    return output


def echoed(output, name, count=None):
    """The numbers that one `echo NAME ...` line of the log carries, and only one such line."""
    lines = [line.split()[len(name.split()):] for line in output.splitlines() if line.startswith(f"{name} ")]
    if len(lines) != 1:
        raise BenchError(f"{name}: {len(lines)} lines in the log, one expected")
    try:
        values = [float(value) for value in lines[0]]
    except ValueError as error:
        raise BenchError(f"{name}: not understood ({error})") from error
    if count is not None and len(values) != count:
        raise BenchError(f"{name}: {len(values)} values, {count} expected")
    return values


def listing(folder, includes, circuit, name="listing"):
    # quit ends the batch run without an analysis, which the listing does not need
    text = f"autodbl device listing\n{includes}\n{circuit}\n.control\nlisting e\nquit\n.endc\n.end\n"
    return devices.parse_listing(simulate(folder, name, text))


def ambient_start(npn):
    """.nodeset lines that start every npn's thermal node at ambient.

    Without them the Newton steps of a large operating point can run a VBIC
    thermal node away, and the op then fails on a small change of the circuit.
    """
    return "\n".join(f".nodeset v({path}.t)=0" for path in sorted(npn)) + "\n"
