"""caybiastune command line"""

import argparse
import sys

from . import agreement, design, fit, gmfix, headroom, kits, loop, matching, netlist, ngspice, ports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="caybiastune", description="Sizes, trims and proves the caybiastune bias cell.")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render the cell and bench netlists of a kit from its design file")
    render.add_argument("kit")
    render.add_argument("--out", help="folder under which cells/ and benches/ are written (default: the project's root)")
    spread = commands.add_parser("matching", help="predict the mirror's copy error spread from the device fits and hold it "
                                                  "against the match bench")
    spread.add_argument("kit")
    spread.add_argument("--part", choices=("mirror", "gm", "both"), default="both")
    spread.add_argument("--samples", default="40")
    spread.add_argument("--first-seed", default="1")
    spread.add_argument("--workers", default="4")
    edges = commands.add_parser("agreement", help="find the edges of the VB window by sweeps of the mirror and hold the "
                                                  "hand model against them")
    agreement.add_arguments(edges)
    sweep = commands.add_parser("fit", help="fit the mirror's devices on their saturation knees, and the triode pair, into fits/KIT.json")
    sweep.add_argument("kit")
    sweep.add_argument("--netlist", help="mirror netlist whose devices are fitted (default: cells/KIT/cbt_mirror.spice)")
    sweep.add_argument("--geometries", action="store_true", help="fit only the pair mismatch of the core's stacks at their own sizes")
    conductance = commands.add_parser("ports", help="split the loss of a two-core section into gm and the port conductances "
                                                    "of one core, at code 0 and the trimmed code")
    conductance.add_argument("kit")
    conductance.add_argument("--corner", default="tt")
    conductance.add_argument("--temp", default="27")
    study = commands.add_parser("headroom", help="find the headroom of the transconductor in the two-core section at rest "
                                                 "and at 0.4 Vpp, over the corner points at codes 0 and 63")
    study.add_argument("kit")
    study.add_argument("--point", action="append", default=[], metavar="PROCESS:TEMP:CODE")
    study.add_argument("--jobs", default="1")
    study.add_argument("--vcm")
    start = commands.add_parser("guesses", help="write the nominal node voltages that the gmfix runs start from, under build/guesses")
    start.add_argument("kit")
    arguments = parser.parse_args(argv)

    # Write the gmfix bench's guesses
    if arguments.command == "guesses":
        try:
            for path in gmfix.write_guesses(arguments.kit):
                print(f"caybiastune: wrote {path}")
        except (kits.KitError, design.DesignError, gmfix.GmfixError, loop.LoopError, ngspice.NgspiceError) as error:
            print(f"caybiastune: error: {error}", file=sys.stderr)
            return 1
        return 0

    # Find the headroom
    if arguments.command == "headroom":
        return headroom.main([arguments.kit, *(word for point in arguments.point for word in ("--point", point)),
                              "--jobs", arguments.jobs, *(["--vcm", arguments.vcm] if arguments.vcm else [])])

    # Split the section's loss
    if arguments.command == "ports":
        return ports.main([arguments.kit, "--corner", arguments.corner, "--temp", arguments.temp])

    # Run the agreement study
    if arguments.command == "agreement":
        return agreement.study(arguments)

    # Fit the devices
    if arguments.command == "fit":
        return fit.main([arguments.kit, *(["--netlist", arguments.netlist] if arguments.netlist else []),
                         *(["--geometries"] if arguments.geometries else [])])

    # Run the matching study
    if arguments.command == "matching":
        return matching.main([arguments.kit, "--part", arguments.part, "--samples", arguments.samples,
                              "--first-seed", arguments.first_seed, "--workers", arguments.workers])

    # Render the netlists
    try:
        for path in netlist.write(arguments.kit, out=arguments.out):
            print(f"caybiastune: wrote {path}")
    except (kits.KitError, design.DesignError) as error:
        print(f"caybiastune: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
