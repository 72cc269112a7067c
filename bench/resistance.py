import sys

import mixer_runs
from mixer_runs import RunError, show

from ossel.wires import NetlistError, NetworkError, read_netlist, wire_figures

CELL = "ossel_core"


def main():
    netlist = read_netlist(mixer_runs.setting("SIGNOFF_NETLIST"), CELL)
    figures = wire_figures(netlist)

    # all figures or none
    for name, value in figures.items():
        show(name, value)


if __name__ == "__main__":
    try:
        main()
    except (RunError, NetlistError, NetworkError, OSError) as error:
        sys.exit(f"resistance: {error}")
    finally:
        mixer_runs.show_cpu()
