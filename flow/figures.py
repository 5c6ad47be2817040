import math
import re
import sys

CORNERS = ("slow", "fast")
CELLS = {"u_clk_and": "sg13g2_and2_1", "u_gate": "sg13g2_lgcp_1"}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    # OpenSTA reports a huge slack where no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what}: {text} is no finite figure")
    return value


def read_sta(text):
    """Slacks per corner, cell area, power and the hand-placed cells from final_sta.tcl's output."""
    slacks, power, cells = {}, {}, {}
    area = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("slack", "area_um2", "power_w", "cell"):
            continue
        if words[0] == "slack":
            if len(words) != 6 or words[2] != "setup" or words[4] != "hold":
                raise FlowError(f"unread slack line: {line!r}")
            corner = words[1]
            slacks[corner] = {"setup": number(words[3], f"{corner} setup slack"),
                              "hold": number(words[5], f"{corner} hold slack")}
        elif words[0] == "area_um2":
            if len(words) != 2:
                raise FlowError(f"unread area line: {line!r}")
            area = number(words[1], "cell area")
        elif words[0] == "power_w":
            if len(words) != 3:
                raise FlowError(f"unread power line: {line!r}")
            power[words[1]] = number(words[2], f"{words[1]} power")
        else:
            if len(words) != 3:
                raise FlowError(f"unread cell line: {line!r}")
            cells[words[1]] = words[2]

    for corner in CORNERS:
        if corner not in slacks:
            raise FlowError(f"no slack at the {corner} corner")
    if area is None or area <= 0:
        raise FlowError("no cell area")
    for mode in ("active", "open"):
        if power.get(mode, 0) <= 0:
            raise FlowError(f"no {mode} power")
    for name, master in CELLS.items():
        if cells.get(name) != master:
            raise FlowError(f"{name} is {cells.get(name, 'not reported')} in 6_final, expected {master}")
    return {"slacks": slacks, "area_um2": area, "power_w": power}


def worst(slacks, kind):
    return min(slacks[corner][kind] for corner in CORNERS)


def route_violations(text):
    """Violations left after the last iteration of the detailed router."""
    count, after = None, []
    for line in text.splitlines():
        if "DRT-0199" in line:
            found = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
            if not found:
                raise FlowError(f"unread violation count: {line!r}")
            count, after = int(found.group(1)), []
        else:
            after.append(line.strip())
    if count is None:
        raise FlowError("no violation count in the detailed-route log")
    if "[INFO DRT-0198] Complete detail routing." not in after:
        raise FlowError("detailed routing did not complete")
    return count


def figures(sta_text, route_text):
    sta = read_sta(sta_text)
    lines = [f"# {corner} corner: setup slack {sta['slacks'][corner]['setup']:.3f} ns, "
             f"hold slack {sta['slacks'][corner]['hold']:.3f} ns" for corner in CORNERS]
    lines.append(f"# clock gate open (start-up, re-settle): {sta['power_w']['open'] * 1e6:.2f} uW")
    lines += [
        f"setup_slack_ns = {worst(sta['slacks'], 'setup'):.3f}",
        f"hold_slack_ns = {worst(sta['slacks'], 'hold'):.3f}",
        f"route_violations = {route_violations(route_text)}",
        f"area_um2 = {sta['area_um2']:.1f}",
        f"power_uw = {sta['power_w']['active'] * 1e6:.3f}",
    ]
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py STA_LOG ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as sta, open(argv[2]) as route:
            lines = figures(sta.read(), route.read())
    except (OSError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
