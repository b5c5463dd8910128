# ==============================================================================
# wiring.py : extracted wiring capacitance on a cell's outputs
# ==============================================================================
import argparse
import os
import sys

from tailcheck.char import hand

NETLIST = "SIGNOFF_NETLIST"
FF      = 1e-15


def figure(net):
    """The figure name of one output, such as y_n_wiring_ff."""
    return f"{net.lower()}_wiring_ff"


def greatest(values):
    """The output with the most wiring, and its value."""
    if not values:
        raise hand.HandError("wiring: no output net given")
    return max(values.items(), key=lambda item: item[1])


def wiring(netlist, nets):
    """Wiring capacitance of each output net, in fF."""
    return {net: hand.wiring_capacitance(netlist, net) / FF for net in nets}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tailcheck.char.wiring",
                                     description="Print the extracted capacitance on each output net in fF.")
    parser.add_argument("nets", nargs="+", help="output nets, as named in the netlist")
    parser.add_argument("--netlist", default=os.environ.get(NETLIST),
                        help=f"extracted netlist (default: ${NETLIST})")
    args = parser.parse_args(argv)
    if not args.netlist:
        print(f"wiring: no netlist given and ${NETLIST} is not set", file=sys.stderr)
        return 2

    try:
        values = wiring(args.netlist, args.nets)
        net, most = greatest(values)
    except hand.HandError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{figure(name)} = {value:.4f}")
    print(f"wiring_max_ff = {most:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
