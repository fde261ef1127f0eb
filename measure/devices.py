"""Terminal nets of the kit's npn and MOS devices, read from ngspice's expanded listing."""

import math
import re

NPN = re.compile(r"^\s*\d+\s*:\s*q\.(\S+)\.qnpn13g2\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)
MOS = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_lv_[np]mos\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)


class ListingError(ValueError):
    """The listing holds no device, or a device line is cut off."""


def parse_listing(text):
    """npn instances as {path: (c, b, e)} and MOS as {path: (d, g, s, b)}."""
    npn, mos = {}, {}
    for line in text.splitlines():
        if match := NPN.match(line):
            npn[match[1]] = match.group(2, 3, 4)
        elif match := MOS.match(line):
            mos[match[1]] = match.group(2, 3, 4, 5)
        elif re.match(r"^\s*\d+\s*:\s*[qn]\.\S+\.(qnpn13g2|nsg13_lv)", line, re.I):
            raise ListingError(f"device line not understood: {line.strip()[:120]}")
    if not npn and not mos:
        raise ListingError("the listing holds no npn13G2 or sg13_lv device")
    return npn, mos


def voltage(net):
    """ngspice expression for a net's voltage; the ground net has none."""
    return "0" if net in ("0", "gnd") else f"v({net})"


def difference(high, low):
    return f"({voltage(high)}-{voltage(low)})"


def peak_lines(npn, mos, tag="peak"):
    """ngspice control lines that echo each device's peak stress as 'tag kind path value'.

    mos=None leaves the MOS devices out.
    """
    lines = []
    for path, (collector, _, emitter) in sorted(npn.items()):
        lines.append(f"let stress = vecmax({difference(collector, emitter)})")
        lines.append(f"echo {tag} vce {path} $&stress")
    for path, (drain, gate, source, _) in sorted((mos or {}).items()):
        for pair in (difference(gate, source), difference(gate, drain), difference(drain, source)):
            lines.append(f"let stress = vecmax(abs{pair})")
            lines.append(f"echo {tag} mos {path} $&stress")
    return lines


def least_vce_lines(npn, paths, window, tag="least"):
    """Lines that echo the least VCE of the named npn devices where the 0/1 vector window is 1."""
    lines = []
    for path in sorted(paths):
        collector, _, emitter = npn[path]
        lines.append(f"let headroom = vecmin({difference(collector, emitter)} + 10 * (1 - {window}))")
        lines.append(f"echo {tag} vce {path} $&headroom")
    return lines


def nets(npn, mos):
    """Every terminal net that the peak lines read."""
    found = {net for terminals in list(npn.values()) + list(mos.values()) for net in terminals}
    return sorted(net for net in found if net not in ("0", "gnd"))


def read_values(text, tag):
    """Parse echoed 'tag kind path value' lines into {kind: {path: [values]}}."""
    values = {"vce": {}, "mos": {}}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != 4 or words[1] not in values:
            raise ListingError(f"{tag} line not understood: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError as error:
            raise ListingError(f"{tag} line not understood: {line.strip()}") from error
        if not math.isfinite(value):
            raise ListingError(f"{tag} line not understood: {line.strip()}")
        values[words[1]].setdefault(words[2], []).append(value)
    return values


def read_peaks(text, tag="peak"):
    """Parse the echoed peaks into {'vce': {path: volts}, 'mos': {path: volts}}, largest per path."""
    return {kind: {path: max(found) for path, found in paths.items()} for kind, paths in read_values(text, tag).items()}


def read_least(text, tag="least"):
    """Parse the echoed least VCE into {path: volts}, smallest per path."""
    return {path: min(found) for path, found in read_values(text, tag)["vce"].items()}


def thermal_lines(npn, start, stop, tag="thermal"):
    """Lines that echo each npn's thermal node as 'tag path mean first last' over start to stop.

    A failed meas keeps the sentinel, which read_thermal refuses.
    """
    lines = []
    for path in sorted(npn):
        node = f"v({path}.t)"
        lines += ["let tmean = -1e30", f"meas tran tmean avg {node} from={start:.6g} to={stop:.6g}",
                  "let tfirst = -1e30", f"meas tran tfirst find {node} at={start:.6g}",
                  f"let tlast = {node}[length(time) - 1]",
                  f"echo {tag} {path} $&tmean $&tfirst $&tlast"]
    return lines


def read_thermal(text, tag="thermal"):
    """Parse the echoed thermal lines into {path: (mean, first, last)} in kelvin over ambient."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            numbers = [float(word) for word in words[2:]]
        except ValueError as error:
            raise ListingError(f"{tag} line not understood: {line.strip()}") from error
        if len(words) != 5 or not all(math.isfinite(n) and n > -1e29 for n in numbers):
            raise ListingError(f"{tag} line not understood: {line.strip()}")
        values[words[1]] = tuple(numbers)
    if not values:
        raise ListingError(f"no {tag} line in the log")
    return values


def thermal_targets(values, window, tau):
    """Each device's settled rise, rth times its mean dissipation over the window.

    A thermal node with rth and cth in parallel obeys rth P = T + tau dT/dt, so
    over a window of length W the mean dissipation gives
    rth P = mean(T) + tau (T_last - T_first) / W.
    """
    return {path: mean + tau * (last - first) / window for path, (mean, first, last) in values.items()}

