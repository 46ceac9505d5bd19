# Bench of satlink_term_1
import sys
from pathlib import Path

from satlink import cells, cli
from satlink.benches import cml, measure
from satlink.cells import term
from satlink.char import ngspice

TERM = "satlink_term_1"
SIDES = ("P", "N")
# Hold the current from VDD within 0.1% of the two sides' sum, so that no other path draws it
LEAK_SHARE = 0.001

PROG = "python3 -m satlink.benches.term"


class TermError(measure.MeasureError):
    pass


def deck(header, netlist, vdd, drop=term.DROP_V):
    """The termination with P and N each held drop under VDD by a source, printing each side's drop and current."""
    level = f"{vdd - drop:.6g}"
    lines = [f"* {TERM} with P and N held {1000 * drop:g} mV under VDD", f".include {header}", f".include {netlist}",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vp P 0 {level}", f"vn N 0 {level}",
             f"xterm {' '.join(cells.circuit(TERM).ports)} {TERM}"]
    control = ["op"]
    for side in SIDES:
        name = side.lower()
        control += [f"let drop_{name} = v(VDD) - v({side})", f"let current_{name} = i(v{name})"]
    control += ["let supply = -i(vdd)", "print drop_p current_p drop_n current_n supply"]
    return "\n".join(lines + ngspice.control(control))


def judge(output):
    """Each side's resistance, P then N, from the run's drops and currents, after checking that VDD feeds only them."""
    found = ngspice.values(output, ["drop_p", "current_p", "drop_n", "current_n", "supply"])
    ohms = []
    for side in SIDES:
        drop, current = found[f"drop_{side.lower()}"], found[f"current_{side.lower()}"]
        if not drop > 0:
            raise TermError(f"{side} sits {1000 * drop:.4g} mV under VDD, not above it")
        if not current > 0:
            raise TermError(f"{side} draws {1000 * current:.4g} mA from VDD, no current through its resistor")
        ohms.append(drop / current)
    drawn = found["current_p"] + found["current_n"]
    if abs(found["supply"] - drawn) > LEAK_SHARE * drawn:
        raise TermError(f"VDD gives {1000 * found['supply']:.4g} mA, while P and N draw {1000 * drawn:.4g} mA")
    return {"r_ohm": ohms}


def run(header, netlist, vdd, folder):
    """The operating point at one corner; returns each side's resistance."""
    output = ngspice.simulate(f"{cml.label(TERM)}: operating point", deck(header, netlist, vdd), Path(folder) / "op", sys.stderr)
    return judge(output)


def main(argv=None):
    """Run as a signoff bench command and print each side's resistance as 'r_ohm = number', P first."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print(f"{PROG}: usage: {PROG}", file=sys.stderr)
        return 2
    found = cml.environment(PROG)
    if found is None:
        return 2
    header, netlist, vdd, folder = found

    def figures():
        cml.print_figures(run(header, netlist, vdd, folder))
        return 0

    return cli.guarded(PROG, figures)


if __name__ == "__main__":
    sys.exit(main())
