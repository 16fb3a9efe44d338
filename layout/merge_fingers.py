"""Merge the parallel fingers of a Magic netlist into one device each, for faster transients."""

import sys


def merge(source, target):
    """Each group of MOS fingers with the same model, length and nets becomes one device with its
    widths and junctions summed and nf counted. Shorted dummies (drain on source) are dropped, as
    LVS drops them. Every other line passes unchanged."""
    groups, lines = {}, []
    for line in open(source):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "fet_" in line:
            drain, gate, src, body, model = fields[1:6]
            values = dict(item.split("=") for item in fields[6:])
            if drain == src:
                continue
            first, second = sorted((drain, src))
            if drain != first:
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, values["l"], first, second, gate, body)
            if key not in groups:
                groups[key] = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "nf": 0}
                lines.append(key)
            for name in ("w", "ad", "as", "pd", "ps"):
                groups[key][name] += float(values[name])
            groups[key]["nf"] += 1
        else:
            lines.append(line)

    with open(target, "w") as out:
        for index, item in enumerate(lines):
            if not isinstance(item, tuple):
                out.write(item)
                continue
            model, length, first, second, gate, body = item
            v = groups[item]
            out.write("Xm%d %s %s %s %s %s w=%g l=%s nf=%d ad=%g as=%g pd=%g ps=%g\n" % (
                index, first, gate, second, body, model, v["w"], length, v["nf"],
                v["ad"], v["as"], v["pd"], v["ps"]))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    merge(sys.argv[1], sys.argv[2])
