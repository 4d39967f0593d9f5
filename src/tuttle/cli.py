import importlib
import sys

# modules are imported on use, so that rendering does not wait for sympy
COMMANDS = {
    "size": ("size a specification into design/xband_source.toml and print its tables", "tuttle.size"),
    "render": ("render cells/*.spice from the design file", "tuttle.netlist"),
    "check": ("simulate the xband_source schematic against the predictions", "tuttle.check"),
    "study": ("compare predicted and simulated gain and swing over the points of a study file", "tuttle.study"),
    "mismatch": ("budget the fin residue of doubler_core under mismatch, and study its levers", "tuttle.mismatch"),
}


def usage():
    lines = ["usage: tuttle COMMAND [options]", ""]
    lines += [f"  {name:<8}{text}" for name, (text, _) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("-h", "--help"):
        print(usage())
        return 0
    if not argv or argv[0] not in COMMANDS:
        print(usage(), file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][1])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
