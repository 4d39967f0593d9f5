import argparse
import sys
from collections import defaultdict
from pathlib import Path

# differential pairs of doubler_core, positive side first
PAIRS = (("LOP", "LON"), ("IFP", "IFN"), ("EX1", "EX2"), ("E1", "E2"), ("DP", "DN"), ("T1", "T2"), ("LP", "LN"),
         ("OUTP", "OUTN"))

# the three swaps that map the doubler onto itself: the LO side with the load and output, the IF side
# with the load and output, and both inputs with the load and output unchanged; DM, the middle node of
# the DC block, maps onto itself in each
SWAPS = {
    "lo": (("LOP", "LON"), ("LP", "LN"), ("OUTP", "OUTN")),
    "if": (("IFP", "IFN"), ("EX1", "EX2"), ("E1", "E2"), ("DP", "DN"), ("T1", "T2"), ("LP", "LN"), ("OUTP", "OUTN")),
    "both": (("LOP", "LON"), ("IFP", "IFN"), ("EX1", "EX2"), ("E1", "E2"), ("DP", "DN"), ("T1", "T2")),
}

# Magic names a floating resistor body after its position; these nets are lumped as one
UNNAMED = "(unnamed)"
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BalanceError(Exception):
    """An extracted netlist that cannot be read into capacitances."""


def value_of(word):
    text = word.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix in ("ff", "f"):
        if text.endswith(suffix) and text[: -len(suffix)]:
            try:
                return float(text[: -len(suffix)]) * 1e-15
            except ValueError:
                break
    if text[-1:] in SCALE:
        try:
            return float(text[:-1]) * SCALE[text[-1]]
        except ValueError:
            pass
    raise ValueError(word)


def read_capacitors(path, cell="doubler_core"):
    """Coupling capacitances of one subcircuit, keyed by the sorted net pair, in farads."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: no such netlist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BalanceError(f"{path}: cannot be read ({error})") from None

    couplings = defaultdict(float)
    inside = found = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise BalanceError(f"{path}:{number}: a capacitor needs two nets and a value")
        try:
            value = value_of(words[3])
        except ValueError:
            raise BalanceError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
        if not value >= 0:
            raise BalanceError(f"{path}:{number}: capacitance {value} is negative")
        first, second = (canonical(word) for word in words[1:3])
        if first != second:
            couplings[tuple(sorted((first, second)))] += value
    if not found:
        raise BalanceError(f"{path}: no subcircuit {cell}")
    if not couplings:
        raise BalanceError(f"{path}: no capacitors in {cell}")
    return dict(couplings)


def canonical(net):
    upper = net.upper()
    return UNNAMED if upper.startswith("NET_") or upper.startswith("A_") else upper


def totals(couplings):
    result = defaultdict(float)
    for (first, second), value in couplings.items():
        result[first] += value
        result[second] += value
    return result


def pair_table(couplings, pairs=PAIRS):
    """Total capacitance of each side of every pair and their difference over the mean."""
    total = totals(couplings)
    rows = []
    for positive, negative in pairs:
        missing = [net for net in (positive, negative) if net not in total]
        if missing:
            raise BalanceError(f"net {', '.join(missing)} of pair {positive}/{negative} has no capacitance")
        p, n = total[positive], total[negative]
        rows.append({"pair": f"{positive}/{negative}", "positive_ff": p * 1e15, "negative_ff": n * 1e15,
                     "imbalance": (p - n) / ((p + n) / 2)})
    return rows


def swapped(net, swap):
    for a, b in swap:
        if net == a:
            return b
        if net == b:
            return a
    return net


def coupling_table(couplings, swaps=SWAPS):
    """Every coupling against its image under each swap, largest difference first."""
    rows = []
    for (first, second), value in couplings.items():
        for name, swap in swaps.items():
            image = tuple(sorted((swapped(first, swap), swapped(second, swap))))
            if image == (first, second) or image < (first, second) and image in couplings:
                continue
            other = couplings.get(image, 0.0)
            rows.append({"swap": name, "coupling": f"{first}-{second}", "image": f"{image[0]}-{image[1]}",
                         "value_ff": value * 1e15, "image_ff": other * 1e15, "difference_ff": (value - other) * 1e15})
    rows.sort(key=lambda row: -abs(row["difference_ff"]))
    return rows


def markdown(couplings, limit=2, top=10):
    lines = ["| Pair | Positive (fF) | Negative (fF) | Imbalance (%) | Within limit |", "| --- | --- | --- | --- | --- |"]
    for row in pair_table(couplings):
        within = "yes" if abs(row["imbalance"]) * 100 <= limit else "no"
        lines.append(f"| {row['pair']} | {row['positive_ff']:.3f} | {row['negative_ff']:.3f} | "
                     f"{row['imbalance'] * 100:+.2f} | {within} |")
    lines += ["", "| Swap | Coupling | Image | Coupling (fF) | Image (fF) | Difference (fF) |",
              "| --- | --- | --- | --- | --- | --- |"]
    for row in coupling_table(couplings)[:top]:
        lines.append(f"| {row['swap']} | {row['coupling']} | {row['image']} | {row['value_ff']:.3f} | "
                     f"{row['image_ff']:.3f} | {row['difference_ff']:+.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tuttle.layout.balance",
                                     description="Capacitance balance of the differential nets of an extracted doubler_core.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("--cell", default="doubler_core")
    parser.add_argument("--limit", type=float, default=2.0, help="pair imbalance limit in percent")
    parser.add_argument("--top", type=int, default=10, help="largest coupling differences to list")
    arguments = parser.parse_args(argv)
    try:
        couplings = read_capacitors(arguments.netlist, arguments.cell)
        text = markdown(couplings, arguments.limit, arguments.top)
        worst = max(abs(row["imbalance"]) for row in pair_table(couplings)) * 100
    except BalanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(text)
    print(f"\nworst pair imbalance {worst:.2f} % against {arguments.limit:g} %")
    return 0 if worst <= arguments.limit else 1


if __name__ == "__main__":
    sys.exit(main())
