"""FDCC current DACs: the map from a 13-bit code to current, and the coarse codes the trim steps through."""

FINE_BITS = 5
FINE_BASE = 84
FINE_TOP = 2**FINE_BITS - 1
COARSE_TOP = 255

# The coarse part is a linear 8-bit DAC, whose low codes step too far apart to hold a window in one
# fine sweep. The trim therefore uses only the codes below, each at most 6 % above the last, from 34
# (range 7.5 : 1 against the 6 : 1 needed) up to full scale.
COARSE_FIRST = 34
COARSE_RATIO = 1.05


def coarse_table(first=COARSE_FIRST, ratio=COARSE_RATIO, top=COARSE_TOP):
    codes = [first]
    while codes[-1] < top:
        codes.append(min(top, max(codes[-1] + 1, int(codes[-1] * ratio))))
    return codes


COARSE_CODES = coarse_table()


def code(coarse, fine):
    if not (0 <= coarse <= COARSE_TOP and 0 <= fine <= FINE_TOP):
        raise ValueError(f"coarse {coarse} or fine {fine} is outside the DAC")
    return coarse << FINE_BITS | fine


def units(value):
    """Nominal current of a code, in coarse units (one coarse unit is a coarse code of 1 at fine 16)."""
    if not 0 <= value < 2**13:
        raise ValueError(f"code {value} does not fit in 13 bits")
    return (value >> FINE_BITS) * (FINE_BASE + (value & FINE_TOP)) / 100


def code_for(target):
    """The code nearest a current in coarse units, on the linear coarse DAC."""
    coarse = min(COARSE_TOP, max(1, round(target)))
    fine = min(FINE_TOP, max(0, round(100 * target / coarse - FINE_BASE)))
    return code(coarse, fine)


# Trim of one window, as the logic does it

SPARE = 0.03


def margins(current, window):
    """How far a current lies inside a window (low, high), as fractions of the low and the high edge."""
    low, high = window
    return current / low - 1, 1 - current / high


def trim(window, current=units, table=COARSE_CODES):
    """The code the trim logic settles on for a window of current, or None where it stops without one.

    A current below the window counts above the target, one at or past its high edge below it. The coarse
    table is bisected at fine 0 for the highest code still counting above the target, then both fine edges
    are bisected and the code is their centre, as in the trim search of the logic."""
    low, high = window
    if not 0 < low < high:
        raise ValueError(f"window {window} is not a range of current")
    reading = lambda value: 1 if current(value) < low else (0 if current(value) < high else -1)

    below, above = 0, len(table)
    while below != above:
        probe = (below + above - 1) // 2
        if reading(code(table[probe], 0)) > 0:
            below = probe + 1
        else:
            above = probe
    if below == 0:
        return None
    coarse = table[below - 1]

    low_edge = [0, FINE_TOP + 1]
    high_edge = [0, FINE_TOP + 1]
    while True:
        if low_edge[1] <= low_edge[0] or high_edge[1] <= high_edge[0]:
            return None
        low_open = low_edge[1] > low_edge[0] + 1
        high_open = high_edge[1] > high_edge[0] + 1
        if not (low_open or high_open):
            if FINE_TOP + 1 in (low_edge[1], high_edge[1]) or low_edge[1] == high_edge[1]:
                return None
            return code(coarse, (low_edge[1] + high_edge[1]) // 2)
        probe = sum(low_edge) // 2 if low_open else sum(high_edge) // 2
        seen = reading(code(coarse, probe))
        if seen > 0:
            low_edge[0] = max(probe, low_edge[0])
            high_edge[0] = max(probe, high_edge[0])
        elif seen == 0:
            low_edge[1] = min(probe, low_edge[1])
            high_edge[0] = max(probe, high_edge[0])
        else:
            low_edge[1] = min(probe, low_edge[1])
            high_edge[1] = min(probe, high_edge[1])


def best_inside(window, current=units, table=COARSE_CODES):
    """The largest of the smaller two margins over every code the trim can reach."""
    return max(min(margins(current(code(coarse, fine)), window))
               for coarse in table for fine in range(FINE_TOP + 1))


def window_faults(windows, current=units, table=COARSE_CODES, spare=SPARE):
    """Windows without a code the spare inside both edges, or whose trimmed code is not; each with its reason."""
    faults = []
    for name, window in windows:
        if best_inside(window, current, table) < spare:
            faults.append((name, "no code inside"))
            continue
        chosen = trim(window, current, table)
        if chosen is None:
            faults.append((name, "trim finds no code"))
        elif min(margins(current(chosen), window)) < spare:
            faults.append((name, f"trim picks code {chosen}, {100 * min(margins(current(chosen), window)):.1f} % inside"))
    return faults


# SystemVerilog table of the coarse codes for the trim logic

PACKAGE_FILE = "coarse_codes.sv"


def coarse_package(codes=COARSE_CODES):
    """The coarse codes as an SV package function of their index, with the generator named on the first line."""
    if not codes or any(not 0 < value <= COARSE_TOP for value in codes) or sorted(set(codes)) != list(codes):
        raise ValueError("coarse codes must rise strictly and fit the coarse DAC")
    index_bits = max(1, (len(codes) - 1).bit_length())
    lines = [f"// Generated by model/fdcc_dac.py (make -C rtl {PACKAGE_FILE}); edit the generator, not this file",
             "",
             "package coarse_codes;",
             "",
             f"    localparam int COARSE_COUNT = {len(codes)};",
             f"    localparam int COARSE_INDEX_BITS = {index_bits};",
             "",
             f"    function automatic logic [7:0] coarse_code(input logic [{index_bits - 1}:0] index);",
             "        case (index)"]
    lines += [f"            {index_bits}'d{index}: return 8'd{value};" for index, value in enumerate(codes)]
    lines += [f"            default: return 8'd{codes[-1]};",
              "        endcase",
              "    endfunction",
              "",
              "endpackage",
              ""]
    return "\n".join(lines)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} OUTPUT.sv")
    with open(sys.argv[1], "w") as output:
        output.write(coarse_package())
