#!/usr/bin/env python3
"""Sign-off timing figures from the OpenSTA logs"""

import argparse
import math
import re
import sys

LIMITS = {"max_slew": "slew_violations", "max_capacitance": "cap_violations", "max_fanout": "fanout_violations"}

# check_setup findings that leave a pin or port untimed
UNTIMED = [r"unconstrained endpoints?", r"input ports? missing set_input_delay",
           r"output ports? missing set_output_delay", r"unclocked register/latch pins?"]
OTHER = [r"combinational loops? in the design", r"register/latch pins? with multiple clocks",
         r"generated clocks? not connected to a clock source"]


class TimingError(Exception):
    pass


def number(word, what):
    try:
        return float(word)
    except ValueError:
        raise TimingError(f"{what} is {word!r}, not a number") from None


def clock_period(path):
    """The longest create_clock period in an SDC file, in ns."""
    try:
        text = open(path).read().replace("\\\n", " ")
    except OSError as error:
        raise TimingError(f"can't read the constraints: {error}") from None
    variables = dict(re.findall(r"(?m)^\s*set\s+(\w+)\s+(\S+)\s*$", text))
    periods = []
    for line in text.splitlines():
        if not re.match(r"\s*create_clock\b", line):
            continue
        found = re.search(r"\s-period\s+(\S+)", line)
        if not found:
            raise TimingError(f"no period in {path}: {line.strip()}")
        word = found[1]
        if word.startswith("$"):
            word = variables.get(word[1:].strip("{}"), word)
        period = number(word, f"the clock period in {path}")
        if not math.isfinite(period) or period <= 0:
            raise TimingError(f"the clock period in {path} is {word}")
        periods.append(period)
    if not periods:
        raise TimingError(f"no create_clock in {path}")
    return max(periods)


def read_log(path, period):
    """Slacks, limit violation counts, untimed pins and notes of one corner's log."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise TimingError(f"can't read the timing log: {error}") from None
    slack, violations, untimed, notes = {}, {}, set(), []
    finding = None

    # Read every line, and refuse one that is not understood
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        if finding and line.startswith("  ") and line.strip():
            finding["objects"].append(line.strip())
            continue
        if finding:
            close(finding, untimed, where)
            finding = None
        if not line.strip():
            continue
        if match := re.fullmatch(r"worst (setup|hold) (\S*)", line):
            if match[1] in slack:
                raise TimingError(f"{where}: worst {match[1]} slack printed twice")
            slack[match[1]] = number(match[2], f"{where}: the worst {match[1]} slack")
        elif match := re.fullmatch(r"(max_slew|max_capacitance|max_fanout) violations (\d+)", line):
            if match[1] in violations:
                raise TimingError(f"{where}: {match[1]} violations printed twice")
            violations[match[1]] = int(match[2])
        elif match := re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+)\.", line):
            finding = {"count": int(match[1]), "what": match[2], "objects": []}
        elif re.match(r"\[(WARNING|INFO) [A-Z]+-\d+\] ", line):
            notes.append(line)
        else:
            raise TimingError(f"{where}: line not understood: {line[:120]!r}")
    if finding:
        close(finding, untimed, path)

    # Check that every figure is there, and judge the slack
    for kind in ("setup", "hold"):
        if kind not in slack:
            raise TimingError(f"{path}: no worst {kind} slack")
        value = slack[kind]
        if not math.isfinite(value):
            raise TimingError(f"{path}: worst {kind} slack is {value}, so some paths are not timed")
        if abs(value) > period:
            raise TimingError(f"{path}: worst {kind} slack {value:g} ns is beyond the {period:g} ns clock period")
    for limit in LIMITS:
        if limit not in violations:
            raise TimingError(f"{path}: no count of {limit} violations")
    return slack, violations, untimed, notes


def close(finding, untimed, where):
    """Add one check_setup finding to the untimed pins, or refuse it."""
    what, objects = finding["what"], finding["objects"]
    if len(objects) != finding["count"]:
        raise TimingError(f"{where}: check_setup counts {finding['count']} {what} but lists {len(objects)}")
    if any(re.fullmatch(pattern, what) for pattern in UNTIMED):
        untimed.update(objects)
    elif any(re.fullmatch(pattern, what) for pattern in OTHER):
        raise TimingError(f"{where}: check_setup found {finding['count']} {what}: {', '.join(objects[:5])}")
    else:
        raise TimingError(f"{where}: unknown check_setup finding: {finding['count']} {what}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sdc", required=True, help="constraints that give the clock period")
    parser.add_argument("logs", nargs="+", metavar="CORNER=LOG", help="OpenSTA log of sta.tcl at one corner")
    args = parser.parse_args(argv)

    try:
        period = clock_period(args.sdc)
        corners = {}
        for entry in args.logs:
            corner, _, path = entry.partition("=")
            if not re.fullmatch(r"\w+", corner) or not path:
                raise TimingError(f"{entry!r} is not CORNER=LOG")
            corners[corner] = read_log(path, period)
    except TimingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each corner, then the worst over the corners
    figures = {}
    for corner, (slack, violations, untimed, notes) in corners.items():
        for note in notes:
            print(f"  {corner}: {note}")
        print(f"  {corner}: setup {slack['setup']:.3f} ns, hold {slack['hold']:.3f} ns, "
              f"{violations['max_slew']} slew, {violations['max_capacitance']} capacitance and "
              f"{violations['max_fanout']} fanout violations, {len(untimed)} unconstrained")
        if untimed:
            print(f"  {corner} unconstrained: {' '.join(sorted(untimed)[:10])}")
        figures[f"slack_{corner}_ns"] = f"{min(slack.values()):.3f}"
    for limit, name in LIMITS.items():
        figures[name] = max(violations[limit] for _, violations, _, _ in corners.values())
    figures["unconstrained_endpoints"] = max(len(untimed) for _, _, untimed, _ in corners.values())
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
