"""Parallel fingers of an extracted netlist, merged"""

import argparse
import re
import sys

# Magic writes every finger of a drawn transistor as its own device, about three times the
# schematic's count, and the lane's run time goes with the count of devices. Fingers that share
# model, width, length, gate, body and the pair of source and drain nets are one transistor. It is
# written once at the finger width with m and mult set to the finger count, and its junction areas
# and perimeters are the fingers' average, so m times them gives the drawn total. One finger of the
# summed width would carry about 15 % more current than the drawn fingers, and the kit's mismatch
# reads mult, not m. Capacitors, resistors and every other line pass unchanged, except diodes: the
# extraction writes a diode's area in square micrometres and its perimeter in micrometres, as it
# writes a transistor's width, but the kit's diode model takes square metres and metres, so the
# diodes are rescaled here or each one would simulate as a junction of square metres.

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")
REQUIRED = AREAS + ("w", "l")


class FingerError(RuntimeError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise FingerError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def is_fet(model):
    return re.search(r"sky130_fd_pr__[np]fet_", model) is not None


def parse_device(line):
    tokens = line.split()
    models = [i for i, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise FingerError(f"no single model on: {line.strip()}")
    index = models[0]
    nodes = tokens[1:index]
    params = {}
    for token in tokens[index + 1:]:
        if "=" not in token:
            raise FingerError(f"unparsed parameter {token!r} on: {line.strip()}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return tokens[0], nodes, tokens[index], params


def is_diode(model):
    return re.search(r"sky130_fd_pr__diode_", model) is not None


def diode_in_metres(line):
    """A diode line of Magic's with its area and perimeter rescaled to the model's units"""
    name, nodes, model, params = parse_device(line)
    if len(nodes) != 2 or "area" not in params or "perim" not in params:
        raise FingerError(f"{name}: a diode needs two nodes, area and perim: {line.strip()}")
    area, perim = number(params["area"]), number(params["perim"])
    # a drawn diode lies between 0.01 um2 and 1 mm2, so a value outside is in other units
    if not (0.01 <= area <= 1e6 and 0.1 <= perim <= 1e4):
        raise FingerError(f"{name}: area {area:g} and perim {perim:g} are not in micrometres")
    params["area"] = f"{area * 1e-12:.6g}"
    params["perim"] = f"{perim * 1e-6:.6g}"
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in params.items()])


def merge(lines):
    """Merged netlist lines, and the count of devices before and after"""
    out = []
    groups = {}
    order = []
    before = 0
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise FingerError("continuation lines are not expected in an extracted netlist")
        if not line.upper().startswith("X"):
            out.append(line)
            continue
        name, nodes, model, params = parse_device(line)
        if is_diode(model):
            out.append(diode_in_metres(line))
            continue
        if not is_fet(model):
            out.append(line)
            continue
        before += 1
        if len(nodes) != 4:
            raise FingerError(f"a transistor needs four nodes: {line.strip()}")
        missing = [key for key in REQUIRED if key not in params]
        if missing:
            raise FingerError(f"{name} lacks {', '.join(missing)}")
        if "m" in params or "mult" in params:
            raise FingerError(f"{name} already has a multiplier, so it is not one finger")
        drain, gate, source, body = nodes
        key = (model, number(params["w"]), number(params["l"]), gate, body, tuple(sorted((drain, source))))
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "params": params,
                           "sums": {k: 0.0 for k in AREAS}, "count": 0}
            order.append(key)
            out.append(key)
        group = groups[key]
        values = {k: number(params[k]) for k in AREAS}
        # a finger drawn the other way round brings its source areas on the drain side
        if (drain, source) != (group["nodes"][0], group["nodes"][2]):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for k in AREAS:
            group["sums"][k] += values[k]
        group["count"] += 1

    # Write each merged transistor where its first finger stood
    written = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            count = group["count"]
            per = {k: group["sums"][k] / count for k in AREAS}
            extra = [f"{k}={v}" for k, v in group["params"].items() if k not in REQUIRED]
            fields = [group["name"], *group["nodes"], group["model"]]
            fields += [f"ad={per['ad']:.6g}", f"pd={per['pd']:.6g}", f"as={per['as']:.6g}",
                       f"ps={per['ps']:.6g}", f"w={group['params']['w']}", f"l={group['params']['l']}",
                       f"m={count}", f"mult={count}"] + extra
            written.append(" ".join(fields))
        else:
            written.append(item)
    return written, before, len(groups)


def diodes_only(lines):
    """The netlist as drawn, every finger kept, with only its diodes rescaled"""
    written, count = [], 0
    for raw in lines:
        line = raw.rstrip("\n")
        if line.startswith("+"):
            raise FingerError("continuation lines are not expected in an extracted netlist")
        if line.upper().startswith("X") and is_diode(parse_device(line)[2]):
            line = diode_in_metres(line)
            count += 1
        written.append(line)
    return written, count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--diodes-only", action="store_true",
                        help="keep every finger as drawn and only rescale the diodes")
    args = parser.parse_args()
    with open(args.extracted) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError(f"{args.extracted} holds no subcircuit")
    if args.diodes_only:
        written, count = diodes_only(lines)
        note, report = ", diodes rescaled by layout/fingers.py", f"{count} diodes rescaled"
    else:
        written, before, after = merge(lines)
        note, report = ", fingers merged by layout/fingers.py", f"{before} transistors written as {after}"
    if written and written[0].startswith("*"):
        written[0] = written[0] + note
    with open(args.merged, "w") as handle:
        handle.write("\n".join(written) + "\n")
    print(f"fingers: {report}, {args.merged}")


if __name__ == "__main__":
    try:
        main()
    except (FingerError, OSError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
