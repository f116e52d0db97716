"""Joins the transistor fingers of a flat Magic extraction into one multiplied device per parallel group."""
import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
AREAS = ("ad", "as", "pd", "ps")
NEGLIGIBLE_AREA = 1e-18
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ExtractionError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def parse_mos(line):
    """Name, nodes (d, g, s, b), model and parameters of an X line of a kit MOS, or None for another line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ExtractionError(f"unnamed parameter {field!r} in: {line}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"no {key} in: {line}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise ExtractionError(f"m other than 1 in: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The lines with the MOS fingers of equal nodes, model, sizes and flags joined into one device each.

    The joined device is the finger multiplied by m, so the model sees what it sees finger by finger.
    Drain and source may be swapped between fingers, so each finger is turned to one order first, with
    its drain and source areas and perimeters turned with it. A device's areas and perimeters are the
    mean of its fingers', so their sums are kept.
    """
    groups, out = {}, []
    for line in lines:
        parsed = parse_mos(line)
        if parsed is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        params = dict(params)
        params.setdefault("ng", "1")
        if source < drain:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                params[one], params[other] = params.get(other, "0"), params.get(one, "0")
        flags = tuple(sorted((key, text) for key, text in params.items() if key not in AREAS + ("w", "l", "ng", "m")))
        sizes = (value(params["w"]), value(params["l"]), round(value(params["ng"])))
        key = (drain, gate, source, bulk, model, sizes, flags)
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(AREAS, 0.0),
                           "text": {size: params[size] for size in ("w", "l", "ng")}}
            out.append(key)
        groups[key]["count"] += 1
        for field in AREAS:
            groups[key]["sums"][field] += value(params.get(field, "0"))

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        drain, gate, source, bulk, model, _, flags = item
        group = groups[item]
        count = group["count"]
        areas = {field: total / count for field, total in group["sums"].items()}
        # The kit's model recomputes both areas when as is 0, so a source whose diffusion Magic counted
        # on another device of the same net keeps a negligible area instead.
        if areas["as"] == 0.0 and areas["ad"] > 0.0:
            areas["as"] = NEGLIGIBLE_AREA
        fields = [group["name"], drain, gate, source, bulk, model]
        fields += [f"{size}={text}" for size, text in group["text"].items()]
        fields += [f"{field}={areas[field]:.6g}" for field in AREAS]
        fields += [f"{key}={text}" for key, text in flags] + [f"m={count}"]
        merged.append(" ".join(fields))
    return merged, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the MOS fingers of a flat extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        lines = Path(args.source).read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ExtractionError(f"{args.source} holds no subcircuit")
        before = sum(1 for line in lines if parse_mos(line))
        merged, after = merge(lines)
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    if merged and merged[0].startswith("*"):
        merged[0] += ", fingers joined by wicktail.extraction"
    Path(args.target).write_text("\n".join(merged) + "\n")
    print(f"extraction: {before} MOS fingers in {after} devices, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
