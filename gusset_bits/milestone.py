"""The first release, read from signoff's report: every item of its five cells and the routed block."""
import json
from pathlib import Path

FIRST_RELEASE_CELLS = ("gsb_pufcell_1", "gsb_pufsa_1", "gsb_refgen_1", "gsb_trng_1", "gsb_tap2h")
# Specification rows and goals that judge the first release's cells
FIRST_RELEASE_ROWS = ("puf_bias", "cell_offset_sigma", "sa_offset_sigma", "read_margin_high",
                      "read_margin_low", "read_margin_mean", "read_margin_sigma", "trng_cover",
                      "trng_step", "sa_offset_factor", "read_margin_4sigma")
# Checks whose every item bears on the release, whatever it is named
WHOLE_CHECKS = ("routed", "lock")


class MilestoneError(Exception):
    """A report that cannot be read; the message is one line."""


def load(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise MilestoneError(f"{path}: cannot read the report ({error.strerror})") from None
    except ValueError:
        raise MilestoneError(f"{path}: not a JSON report") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise MilestoneError(f"{path}: the report has no checks")
    return report


def _belongs(check, item):
    name = item.get("name", "")
    head = name.split("/", 1)[0]
    if check == "routed":
        # The routed block's own items (drc, lvs) belong; an item of a cell, or of a cell that the
        # block must use, belongs only if the cell is in the release.
        cell = name.split("/", 1)[1] if head == "uses" and "/" in name else head
        return not cell.startswith("gsb_") or cell in FIRST_RELEASE_CELLS
    if check in WHOLE_CHECKS:
        return True
    return head in FIRST_RELEASE_CELLS or head in FIRST_RELEASE_ROWS


def open_items(report):
    """(check, item, status, text) of every release item that did not pass; a check that did
    not run, or that names no item of the release, counts as open."""
    checks = report["checks"]
    missing = [check for check in WHOLE_CHECKS if check not in checks]
    found = [(check, "", "not run", "the report has no such check") for check in missing]
    for check, body in sorted(checks.items()):
        items = body.get("items") if isinstance(body, dict) else None
        if not isinstance(items, list):
            found.append((check, "", "unreadable", "no list of items"))
            continue
        for item in items:
            if _belongs(check, item) and item.get("status") not in ("pass", "n/a"):
                found.append((check, item.get("name", ""), item.get("status", "unknown"),
                              item.get("text", "")))
    for cell in FIRST_RELEASE_CELLS:
        if not any(_belongs(check, item) and item.get("name", "").split("/", 1)[0] == cell
                   for check, body in checks.items() if isinstance(body, dict)
                   for item in body.get("items", [])):
            found.append(("", cell, "not run", "no check judged this cell"))
    return found


def lines(report):
    found = open_items(report)
    out = [f"open {check} {item}: {status}, {text}".replace("  ", " ") for check, item, status, text
           in found]
    out.append("first release: reached" if not found else
               f"first release: not reached, {len(found)} items open")
    return out, not found
