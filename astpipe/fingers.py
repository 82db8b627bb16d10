import re
import sys

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\S+")


def logical_lines(lines):
    """Join SPICE continuation lines."""
    joined = []
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith("+"):
            if not joined:
                raise ValueError("a netlist cannot start with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def split_instance(line):
    words = line.split()
    terms = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], terms, params


def fold(lines):
    """Fold identical parallel transistor fingers into one instance with m, and drop
    capacitors whose plates are shorted (dummy units)."""
    groups = {}
    order = []
    for line in logical_lines(lines):
        text = line.strip()
        if not text or text[0] not in "xX":
            order.append(line)
            continue
        name, terms, params = split_instance(text)
        model = terms[-1]
        if not MOS_MODEL.fullmatch(model):
            if len(terms) == 3 and terms[0] == terms[1]:
                continue
            order.append(line)
            continue
        if len(terms) != 5:
            raise ValueError(f"transistor {name} has {len(terms) - 1} terminals")
        if "m" in params or "nf" in params:
            raise ValueError(f"transistor {name} is already multiplied")
        drain, gate, source, body, _ = terms
        try:
            ends = sorted([(drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])])
            key = (tuple(ends), gate, body, model, params["w"], params["l"])
        except KeyError as missing:
            raise ValueError(f"transistor {name} has no {missing.args[0]}") from None
        if key not in groups:
            groups[key] = [name, 0]
            order.append(key)
        groups[key][1] += 1

    folded = []
    for item in order:
        if isinstance(item, str):
            folded.append(item)
            continue
        (first, second), gate, body, model, width, length = item
        name, count = groups[item]
        folded.append(f"{name} {first[0]} {gate} {second[0]} {body} {model} w={width} l={length} "
                      f"ad={first[1]} pd={first[2]} as={second[1]} ps={second[2]} m={count}")
    return folded


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{source} holds no subcircuit")
    with open(target, "w") as handle:
        handle.write("\n".join(fold(lines)) + "\n")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
