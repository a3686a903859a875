"""Save list of a bench, as an ngspice command file that sets the variable bench_saves."""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402
import stress  # noqa: E402

VARIABLE = "bench_saves"


def save_list(deck, extra=(), dac=True, search=()):
    devices = netlist.devices(deck, (stress.BIPOLAR,) + stress.MOS, search=search)
    return list(dict.fromkeys(list(extra) + stress.vectors(devices, dac)))


def command_file(names):
    # ngspice makes a circuit of any file that it sources, so the deck removes it again
    # with remcirc; a variable survives that, and a save line would not.
    return f"* saved vectors\n.control\nset {VARIABLE} = ( {' '.join(names)} )\n.endc\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("output")
    parser.add_argument("--no-dac", action="store_true")
    parser.add_argument("vectors", nargs="*")
    args = parser.parse_intermixed_args(argv)
    names = save_list(args.deck, args.vectors, not args.no_dac, search=[os.getcwd()])
    with open(args.output, "w") as handle:
        handle.write(command_file(names))
    print(f"saved vectors: {len(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
