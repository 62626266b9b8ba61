# ============================================================================
# bit_energy.py             one data bit's energy against the Liberty
# ============================================================================
"""python3 -m char.bit_energy CELL BIT [CORNER ...]

Toggles D of one bit of CELL alone, up and then down, with CLK held low, on
build/extracted/CELL.spice, and sets the energy drawn from VDD beside the
Liberty's rise plus fall power of that pin at 50 ps and 0.5 fF.  Exits 1 where
the two differ by more than the factor that signoff's arcs check allows.
"""

import sys

from . import libdiff
from .cells import load
from .spice import ROOT, CharError, corners, header, results, run

BOUND = 1.35
SLEW = 0.05      # ns, the first index of the tables
LOAD = 0.0005    # pF, the first index of the tables
LEAK_FROM, RISE_AT, FALL_AT, STOP = 1.0, 4.0, 14.0, 24.0


def deck(cell, ports, bit, vdd, header_path, netlist, slew=SLEW, load=LOAD):
    """One bit's D edges with every other input still and CLK low; the charge from
    VDD is printed for a quiet window and for the windows after each edge."""
    if f"D[{bit}]" not in ports:
        raise CharError(f"{cell} has no pin D[{bit}]")
    full = slew / 0.6
    names, lines = {}, [f"* {cell} D[{bit}] energy", f".include {header_path}",
                        f".include {netlist}", f"vdd VDD 0 {vdd}", "vss VSS 0 0", "vclk CLK 0 0"]
    for port in ports:
        if port.startswith("D["):
            names[port] = f"d{port[2:-1]}"
            wave = (f"pwl(0 0 {RISE_AT + 1:g}n 0 {RISE_AT + 1 + full:.6g}n {vdd} "
                    f"{FALL_AT + 1:g}n {vdd} {FALL_AT + 1 + full:.6g}n 0)"
                    if port == f"D[{bit}]" else "0")
            lines.append(f"v{names[port]} {names[port]} 0 {wave}")
        elif port.startswith("Q["):
            names[port] = f"q{port[2:-1]}"
            lines.append(f"c{names[port]} {names[port]} 0 {load}p")
        else:
            names[port] = port
    lines += [f"xdut {' '.join(names[port] for port in ports)} {cell}", ".control",
              f"tran 1p {STOP}n 0 5p",
              f"meas tran quiet integ i(vdd) from={LEAK_FROM}n to={RISE_AT}n",
              f"meas tran rise integ i(vdd) from={RISE_AT}n to={FALL_AT}n",
              f"meas tran fall integ i(vdd) from={FALL_AT}n to={STOP}n",
              'echo "charge $&quiet $&rise $&fall"', ".endc", ".end", ""]
    return "\n".join(lines)


def energies(text, vdd):
    """(rise, fall) energy in fJ drawn from VDD beyond leakage, from the printed
    charges; the quiet window gives the leakage current."""
    rows = results(text, "charge")
    try:
        (row,) = rows
        quiet, rise, fall = (-float(value) for value in row)
    except ValueError:
        raise CharError(f"cannot read the charges from {rows}") from None
    leak = quiet / (RISE_AT - LEAK_FROM)
    return tuple((charge - leak * (FALL_AT - RISE_AT)) * vdd / 1e-15 for charge in (rise, fall))


def stated(liberty, cell, pin):
    """Rise plus fall power (fJ) of an input pin or bus at the tables' first point."""
    try:
        library = libdiff.read(liberty)
        for group in library.get_groups("cell"):
            if group.args[0] != cell:
                continue
            for kind in ("pin", "bus"):
                for found in group.get_groups(kind):
                    if found.args[0] != pin:
                        continue
                    # the entry for D moving with CLK low, the one this run checks
                    powers = [power for power in found.get_groups("internal_power")
                              if str(power["when"]).strip('"') == "!CLK"]
                    if len(powers) != 1:
                        raise CharError(f"{cell} {pin}: {len(powers)} internal_power groups "
                                        "when !CLK, not 1")
                    total = 0.0
                    for edge in ("rise_power", "fall_power"):
                        tables = powers[0].get_groups(edge)
                        if len(tables) != 1:
                            raise CharError(f"{cell} {pin}: no {edge} table")
                        values, _ = libdiff.array(tables[0], f"{cell} {pin} {edge}")
                        total += float(values.flat[0])
                    return total * 1e3
    except libdiff.LibdiffError as error:
        raise CharError(str(error)) from None
    raise CharError(f"{liberty}: no pin {pin} in cell {cell}")


def within(measured, value, bound=BOUND):
    if not (measured > 0 and value > 0):
        raise CharError(f"no ratio of {value} over {measured} fJ")
    return 1 / bound <= value / measured <= bound


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    cell = load(argv[1], ROOT)
    bit = argv[2]
    libraries = {"tt": ROOT / "lib" / "hvslice_typ_3p30V_25C.lib",
                 "ss": ROOT / "lib" / "hvslice_slow_3p00V_125C.lib"}
    failed = False
    for name in argv[3:] or ["tt", "ss"]:
        if name not in libraries:
            raise CharError(f"no Liberty for the corner {name}")
        corner = corners()[name]
        folder = ROOT / "build" / "bit_energy" / cell.name / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner) + "\n")
        text = run(deck(cell.name, cell.ports, bit, corner.vdd, folder / "header.spice",
                        cell.netlist), folder, "deck")
        rise, fall = energies(text, corner.vdd)
        value = stated(libraries[name], cell.name, "D")
        good = within(rise + fall, value)
        failed |= not good
        print(f"{cell.name} D[{bit}] at {name}, CLK = 0: {rise:.1f} fJ rising and {fall:.1f} fJ "
              f"falling in ngspice, {rise + fall:.1f} fJ, against {value:.1f} fJ in the "
              f"Liberty: {'within' if good else 'outside'} {BOUND}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CharError as error:
        sys.exit(f"char.bit_energy: {error}")
