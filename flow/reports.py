"""Readers for the reports of the layout flow. Each raises ReportError on text it can't read."""
import json
import re
import xml.etree.ElementTree as ElementTree


class ReportError(Exception):
    pass


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one match, found {len(found)}")
    return found[0]


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def worst_slack(text, kind):
    """Worst slack in ns from OpenSTA's report_worst_slack, kind 'max' (setup) or 'min' (hold)."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    return float(_one(rf"^worst slack {kind} {NUMBER}\s*$", text, f"worst slack {kind}"))


def worst_corner_slack(texts, kind):
    """The smaller worst slack of several corners' reports."""
    if not texts:
        raise ReportError("no corner timed")
    return min(worst_slack(text, kind) for text in texts)


def design_area(text):
    """Cell area in um^2 from report_design_area."""
    return float(_one(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.\s*$", text, "design area")[0])


def total_power(text):
    """Total power in W from the Total row of report_power."""
    row = _one(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}%\s*$", text, "power total")
    internal, switching, leakage, total = (float(value) for value in row[:4])
    if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
        raise ReportError("power total: columns do not add up")
    return total


def drc_count(text):
    """Markers in a KLayout report database (.lyrdb)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("DRC report: not a KLayout report database")
    return len(root.findall("items/item"))


def magic_drc_count(text):
    """Errors in Magic's 'drc count total' line."""
    return int(_one(r"^Total DRC errors found: (\d+)\s*$", text, "Magic DRC total"))


def lvs_errors(json_text, report_text):
    """Mismatches in Netgen's JSON result, checked against the final line of its report."""
    try:
        circuits = json.loads(json_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"LVS JSON: {error}") from None
    if not isinstance(circuits, list) or not circuits:
        raise ReportError("LVS JSON: no circuits")

    # Netgen also writes entries holding only the pins of a cell it matched without devices
    if not all(isinstance(circuit, dict) for circuit in circuits):
        raise ReportError("LVS JSON: an entry is not an object")
    if not any("name" in circuit and "devices" in circuit for circuit in circuits):
        raise ReportError("LVS JSON: no circuit compared")

    errors = 0
    for circuit in circuits:
        if "devices" in circuit:
            layout, source = circuit["devices"]
            counts = {}
            for name, count in layout:
                counts[name] = counts.get(name, 0) + count
            for name, count in source:
                counts[name] = counts.get(name, 0) - count
            errors += sum(abs(count) for count in counts.values())
        if "nets" in circuit:
            errors += abs(circuit["nets"][0] - circuit["nets"][1])
        errors += len(circuit.get("badnets", []))
        errors += len(circuit.get("badelements", []))
        if "pins" in circuit:
            layout, source = circuit["pins"]
            errors += sum(1 for a, b in zip(layout, source) if a != b and a.lower() != b.lower())
            errors += abs(len(layout) - len(source))
        errors += len(circuit.get("properties", []))

    verdict = _one(r"^Final result:\s*(.*?)\s*$", report_text, "LVS final result")
    matched = verdict.startswith("Circuits match uniquely")
    if matched != (errors == 0):
        raise ReportError(f"LVS: {errors} mismatches counted but Netgen says '{verdict}'")
    return errors
