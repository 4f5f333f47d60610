#!/usr/bin/env python3
"""Writes Magic's extracted netlist with each transistor's fingers as one device of m fingers.

Magic writes every finger as a transistor of its own, and the simulator then evaluates the model
several hundred times for a few dozen devices. Fingers on the same gate, bulk and pair
of diffusion nets, with the same model, w and l, become one device with the mean of their
diffusion areas and perimeters, so the junctions stay as drawn. The kit's mismatch model divides
each device's sigma by the square root of m*w*l, so a merged device draws the spread of the
fingers it replaces.
"""

import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY = ("ad", "as", "pd", "ps")


def si_value(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    if text[-1] in suffixes:
        return float(text[:-1]) * suffixes[text[-1]]
    return float(text)


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            return None
        key, value = word.split("=", 1)
        params[key.lower()] = value
    if si_value(params.pop("m", "1")) != 1:
        return None
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice > MERGED.spice")
    with open(sys.argv[1]) as handle:
        lines = join_continuations(handle.readlines())

    output = []
    groups = {}
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue

        drain, gate, source, bulk = device["nets"]
        params = dict(device["params"])
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        shape = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY))
        key = (drain, gate, source, bulk, device["model"], shape)

        if key not in groups:
            groups[key] = {"name": device["name"], "count": 0,
                           "sums": dict.fromkeys(GEOMETRY, 0.0)}
            output.append(key)
        group = groups[key]
        group["count"] += 1
        for name in GEOMETRY:
            group["sums"][name] += si_value(params.get(name, "0"))

    merged = 0
    for entry in output:
        if isinstance(entry, str):
            print(entry)
            continue
        group = groups[entry]
        drain, gate, source, bulk, model, shape = entry
        count = group["count"]
        merged += count - 1
        words = [group["name"], drain, gate, source, bulk, model]
        for name in GEOMETRY:
            words.append("%s=%.6g" % (name, group["sums"][name] / count))
        words += ["%s=%s" % item for item in shape]
        words.append("m=%d" % count)
        print(" ".join(words))

    print("merge_fingers.py: %d fingers merged into the devices they belong to" % merged,
          file=sys.stderr)


if __name__ == "__main__":
    main()
