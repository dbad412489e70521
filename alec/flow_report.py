"""Figures of the decoder's OpenROAD flow run, read from its final reports, metrics and SDC."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNER_SECTION = "finish worst slack by corner"
DERATE_KINDS = ("cell_delay", "net_delay")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ReportError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise ReportError(f"{where}: not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{where}: no real figure: {text!r}")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def corner_slacks(text, corners):
    """{corner: {"max": setup slack, "min": hold slack}} from the final report, in ns."""
    lines = [line.strip() for line in text.splitlines()]
    if CORNER_SECTION not in lines:
        raise ReportError(f"final report has no section '{CORNER_SECTION}'")
    start = lines.index(CORNER_SECTION) + 1
    if start >= len(lines) or not lines[start].startswith("---"):
        raise ReportError(f"section '{CORNER_SECTION}' has no rule below its title")

    slacks = {}
    for line in lines[start + 1:]:
        if not line or line.startswith("==="):
            break
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("max", "min"):
            raise ReportError(f"unparsed line in '{CORNER_SECTION}': {line!r}")
        corner, side, value = fields
        slacks.setdefault(corner, {})[side] = number(value, f"{corner} {side} slack")

    for corner in corners:
        for side in ("max", "min"):
            if side not in slacks.get(corner, {}):
                raise ReportError(f"final report gives no {side} slack at corner {corner}")
    return slacks


def derate_pct(sdc):
    """Smallest early or late derate, in percent, of the global set_timing_derate lines of an SDC."""
    factors = {}
    for line in sdc.replace("\\\n", " ").splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        sides, kinds, values = [], [], []
        for token in tokens[1:]:
            if token in ("-early", "-late"):
                sides.append(token[1:])
            elif token in ("-cell_delay", "-net_delay", "-cell_check"):
                kinds.append(token[1:])
            elif token in ("-rise", "-fall", "-clock", "-data"):
                continue
            else:
                values.append(token)
        if len(sides) != 1 or len(values) != 1:
            raise ReportError(f"unparsed derate line: {line.strip()!r}")
        factor = number(values[0], "derate factor")
        for kind in kinds or DERATE_KINDS:
            factors.setdefault((kind, sides[0]), []).append(factor)

    margins = []
    for kind in DERATE_KINDS:
        for side in ("early", "late"):
            if (kind, side) not in factors:
                raise ReportError(f"final SDC sets no {side} derate on {kind.replace('_', ' ')}s")
            for factor in factors[(kind, side)]:
                margins.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return min(margins)


def route_violations(metrics_text, drc_text):
    """Violations left by detailed routing, from its metrics, checked against its DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError("route metrics give no count of detailedroute__route__drc_errors")
    listed = sum(1 for line in drc_text.splitlines() if line.strip().startswith("violation type:"))
    if listed != count:
        raise ReportError(f"route metrics count {count} violations, the DRC report lists {listed}")
    return count


def figures(reports, logs, results, corners):
    slacks = corner_slacks(read(Path(reports) / "6_finish.rpt"), corners)
    return {
        "route_violations": route_violations(read(Path(logs) / "5_2_route.json"),
                                             read(Path(reports) / "5_route_drc.rpt")),
        "setup_slack_ns": min(slacks[corner]["max"] for corner in corners),
        "hold_slack_ns": min(slacks[corner]["min"] for corner in corners),
        "derate_pct": derate_pct(read(Path(results) / "6_final.sdc")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="WORK_HOME of the flow run")
    parser.add_argument("--design", default="alec_decoder")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--variant", default="base")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    where = Path(args.platform) / args.design / args.variant
    try:
        values = figures(args.work / "reports" / where, args.work / "logs" / where,
                         args.work / "results" / where, args.corners)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
