"""ngspice decks of the model bench: the block runs that give the model's parameters and the hold run.

Each deck includes signoff's header and cells and is written into the run folder. Circuits are
built from the project's leaf cells and the kit's devices, with the macro's loads on every line and
the array's extracted wiring on each net (read from the array slice that make writes).
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLICE = ROOT / "build/spice/clire_array_slice.spice"

ROWS = 16
REPLICAS = 3
AMPLIFIERS_PER_HALF = 8
TIMING_CELLS = 3
EDGE = 100e-12

# retention bias: picoampere currents need gmin, abstol and chgtol far below their defaults.
# The leakage sweep goes lower still, because at 0 C a node leaks a few femtoamperes, about
# what gmin 1e-15 S adds at each junction.
GMIN = 1e-15
HOLD_OPTIONS = f".option gmin={GMIN:g} abstol=1e-15 chgtol=1e-17 reltol=1e-4"
SWEEP_GMIN = 1e-18
SWEEP_OPTIONS = f".option gmin={SWEEP_GMIN:g} abstol=1e-18 chgtol=1e-18 reltol=1e-4"

# the word row and the row that holds its inverse, as in the array bench
WORD_ROW = 5
INVERSE_ROW = 4


class DeckError(Exception):
    pass


def wires(path=SLICE):
    """Wiring capacitance of each port net of the drawn array, in F, from the slice's cwire lines."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing; run make first")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cwire_"):
            found[words[1].lower()] = spice_number(words[3])
    if not found:
        raise DeckError(f"{path} holds no wiring")
    return found


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise DeckError(f"{text} is not a SPICE number")
    return float(match[1]) * scale.get(match[2], 1.0)


def number(value):
    return f"{value:.6g}"


def source(name, node, points):
    """A PWL source through 1 kohm; points are (time in s, level as a number or a parameter expression)."""
    words = []
    for time, level in points:
        level = level if isinstance(level, str) else number(level)
        words.append(f"{time * 1e9:.12g}n {level}")
    rows = [" ".join(words[first:first + 6]) for first in range(0, len(words), 6)]
    text = [f"v{name} {name}_s 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )", f"r{name} {name}_s {node} 1k"]
    return text


def pulses(low, high, edges):
    """PWL points of a logic signal that starts at `low` and toggles at each edge time."""
    points = [(0.0, low)]
    level = low
    for when in edges:
        following = high if level == low else low
        points += [(when, level), (when + EDGE, following)]
        level = following
    return points


def wire(net, wiring, name=None):
    key = (name or net).lower()
    if key not in wiring:
        raise DeckError(f"the array's wiring has no net {key}")
    return f"cwire_{net} {net} 0 {wiring[key] * 1e15:.4g}f"


def standin(tag, wbl, rbl, count):
    """`count` idle cells of a column as one scaled copy of the cell's devices, wordlines low."""
    node = f"sn_{tag}"
    return [
        f"x{tag}_w {wbl} 0 {node} 0 sky130_fd_pr__nfet_01v8 l=0.3 w=0.63 nf=1 "
        f"ad=0.1827 as=0.1827 pd=1.84 ps=1.84 mult=1 m={count}",
        f"x{tag}_r {rbl} 0 x{tag} 0 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42 nf=1 "
        f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m={count}",
        f"x{tag}_s x{tag} {node} 0 0 sky130_fd_pr__nfet_01v8 l=1.55 w=0.65 nf=1 "
        f"ad=0.1885 as=0.1885 pd=1.88 ps=1.88 mult=1 m={count}",
    ]


def precharge(tag, line):
    return (f"x{tag}_pre {line} pch_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 nf=1 "
            f"ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1")


def column(tag, wbl, rbl, rows):
    """One array column: a cell in each row given, the other rows' idle cells and the precharge."""
    lines = [f"x{tag}_{row} wwl{row} {wbl} rwl{row} {rbl} 0 clire_cell" for row in rows]
    lines += standin(f"{tag}_idle", wbl, rbl, ROWS - len(rows))
    lines.append(precharge(tag, rbl))
    return lines


def amplifier(tag, line, reference):
    """A sense amplifier before isolation, as the line sees it during the develop and the share."""
    return f"x{tag}_sense {line} {reference} 0 0 {tag}_q {tag}_qb vdd 0 clire_sense"


def data_line_loads(tag, line, reference):
    """What the macro hangs on a data read line outside the array."""
    return [
        amplifier(tag, line, reference),
        f"x{tag}_match 0 {line} 0 0 sky130_fd_pr__nfet_01v8 l=0.7 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1",
        f"x{tag}_matchv1 {line} 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield",
        f"x{tag}_matchv2 {line} 0 0 sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield",
        f"x{tag}_develop {line} 0 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 mult=1",
    ]


def half_loads(tag, half, amplifiers):
    """A REF half's loads outside the array: amplifiers' REF inputs, whose line inputs sit at vdd, and three develop loads."""
    lines = [amplifier(f"{tag}{index}", "vdd", half) for index in range(amplifiers)]
    lines += [f"x{tag}_develop{index} {half} 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1"
              for index in range(3)]
    return lines


def logic_level(name, node, level):
    """A static logic input through 1 kohm."""
    return [f"v{name} {name}_s 0 {level}", f"r{name} {name}_s {node} 1k"]


def buffered(name, node, points):
    """A signal from a PWL source through 1 kohm and an inverter, so that a real gate drives it."""
    return source(name, f"{name}_a", points) + [f"x{name}_inv {name}_a {node} vdd 0 clire_inv"]


def control(vectors, data_file, analyses, rusage=True):
    names = " ".join(vectors)
    lines = [".control", "set num_threads=1", f"save {names}"] + analyses
    if rusage:
        lines.append("rusage")
    lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata {data_file} {names}",
              f"echo gmin = {GMIN:g}", "quit", ".endc", ".end"]
    return lines


def frame(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", "vsupply vdd 0 {vdd}"]


# timing block


def timing_deck(header, netlist, wiring):
    """Clock buffer, write pulse, read phase and sense timing around the timing column and one read row.

    Two read cycles follow a low start. The first leaves every sense latch at 1 and the second,
    with the inputs reversed, flips them to 0, so the clock edge to DOUT is measured on a change
    and the develop in the second cycle follows a cycle like any other.
    """
    period = 20e-9
    rises = [5e-9, 25e-9, 45e-9]
    edges = sorted(rises + [rise + period / 2 for rise in rises[:2]])
    switch = rises[1] + 0.5e-9
    end = rises[2]
    lines = frame("CLIRE model: read timing of the timing column, read phase and sense timing", header, netlist)

    # clock and the read request as the logic registers it, 1 ns after the rising edge
    lines += source("clk", "clk", pulses(0, "{vdd}", edges))
    lines += buffered("rd", "rd", pulses("{vdd}", 0, [rises[0] + 1e-9, rises[2] + 1e-9]))
    lines += logic_level("wr", "wr", 0)
    lines += ["xclock clk ckb ckn pch_n vdd 0 clire_clkbuf",
              "xpulse ckb ckn wr wen twen win win_n vdd 0 clire_wpulse",
              "xphase ckn rd tbl ren done kill vdd 0 clire_rphase",
              "xsense_timing done ckn share share_n iso sae vdd 0 clire_sensegen"]

    # wordline drivers: the read row, the timing copies and the other rows' drivers that load REN
    lines += ["xrow vdd vdd ren rwl5 vdd 0 clire_wldrv",
              "xtwrite vdd vdd twen twwl vdd 0 clire_wwldrv",
              "xtread vdd vdd ren twl vdd 0 clire_wldrv"]
    lines += [f"xrowidle{index} 0 0 ren rwlidle{index} vdd 0 clire_wldrv" for index in range(ROWS - 1)]
    lines += ["xkill_row rwl5 kill 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1",
              "xkill_timing twl kill 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1"]
    lines += [f"xkill_idle{index} rwlidle{index} kill 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 "
              f"ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1" for index in range(ROWS - 1)]

    # timing column: cells written at vdd in every high phase, idle cells that load TBL like a data line
    lines += [f"xtiming{index} twwl vdd twl tbl 0 clire_cell" for index in range(TIMING_CELLS)]
    for index in range(ROWS - TIMING_CELLS):
        write = "vdd" if index == 0 and TIMING_CELLS % 2 else "0"
        lines.append(f"xtimingload{index} 0 {write} 0 tbl 0 clire_cell")
    lines.append(precharge("timing", "tbl"))
    lines += data_line_loads("timing", "tbl", "vdd")[1:]

    # the read row's cells load RWL; their lines sit at vdd
    lines += [f"xrowcell{index} 0 0 rwl5 vdd 0 clire_cell" for index in range(16 + 2 * REPLICAS + 2)]

    # sixteen amplifiers on SAE and ISO; the first is measured, the others load the enables
    levels = ([(0.0, "{vdd-0.3}"), (switch, "{vdd-0.3}"), (switch + EDGE, "{vdd-0.1}")],
              [(0.0, "{vdd-0.1}"), (switch, "{vdd-0.1}"), (switch + EDGE, "{vdd-0.3}")])
    for index in range(16):
        lines += source(f"line{index}", f"line{index}", levels[0])
        lines += source(f"half{index}", f"half{index}", levels[1])
        lines.append(f"xsense{index} line{index} half{index} iso sae q{index} qb{index} vdd 0 clire_sense")
    lines.append("xout qb0 dout vdd 0 clire_inv")
    lines.append("cout dout 0 10f")

    # the reference generator loads SHARE and SHARE_N, its halves parked near a developed level
    lines += ["xreference ref_a ref_b share share_n t0 t1 t2 t3 cal ckb vdd 0 clire_refgen"]
    lines += logic_level("t0", "t0", 0) + logic_level("t1", "t1", 0) + logic_level("t2", "t2", 0)
    lines += logic_level("t3", "t3", "{vdd}") + logic_level("cal", "cal", 0)
    lines += ["vhalf_a half_a_s 0 {vdd-0.2}", "rhalf_a half_a_s ref_a 1k",
              "vhalf_b half_b_s 0 {vdd-0.2}", "rhalf_b half_b_s ref_b 1k"]
    for half in ("a", "b"):
        lines.append(f"xload_{half} ref_{half} 0 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8 mult=1")
        lines += [f"xdevelop_{half}{index} ref_{half} 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mult=1"
                  for index in range(3)]

    # estimated control wires, as in the macro; the array's own wires from the extraction
    lines += [f"cw_{net} {net} 0 20f" for net in ("pch_n", "sae", "iso", "ckb", "ckn", "wen", "ren", "kill")]
    lines += [wire("tbl", wiring), wire("twl", wiring), wire("twwl", wiring), wire("rwl5", wiring)]

    vectors = ["v(clk)", "v(rwl5)", "v(twwl)", "v(tbl)", "v(share_n)", "v(iso)", "v(sae)", "v(dout)"]
    lines += [f".tran 50p {end * 1e9:.12g}n"]
    lines += control(vectors, "timing.dat", ["run"])
    return "\n".join(lines) + "\n", {"period": period, "reads": rises[:2]}


# read block


READ_WRITE_AT = 10e-9
READ_PROBE = (2e-9, 1e-9, 5e-9, 0.3)


def read_deck(header, netlist, wiring, write_pulse, develop, sample_after, wbl_levels):
    """Columns of the array written from write bitlines at the given levels, then read once.

    A probe column's line is ramped 0.3 V below vdd with the precharge off to give the line's
    capacitance. Each other column's write bitline sits at its level through 1 kohm, row 5 is
    written, and one develop of `develop` follows. The levels vdd and 0 give the written 1 and 0.
    """
    start, ramp, back, step = READ_PROBE
    write_end = READ_WRITE_AT + write_pulse
    read_at = write_end + 5e-9
    sample = read_at + develop + sample_after
    end = sample + 2e-9

    lines = frame("CLIRE model: written levels, develop of each level and the read line's capacitance", header, netlist)
    lines += [".option reltol=1e-4"]
    lines += ["xwwl4 vdd vdd 0 wwl4 vdd 0 clire_wwldrv", "xrwl4 vdd vdd 0 rwl4 vdd 0 clire_wldrv"]
    lines += ["xwwl5 vdd vdd wen5 wwl5 vdd 0 clire_wwldrv", "xrwl5 vdd vdd ren5 rwl5 vdd 0 clire_wldrv"]
    lines += source("wen5", "wen5", pulses(0, "{vdd}", [READ_WRITE_AT, write_end]))
    lines += source("ren5", "ren5", pulses(0, "{vdd}", [read_at, read_at + develop]))
    # precharge off for the probe ramp and for the read
    lines += buffered("precharge", "pch_n", pulses("{vdd}", 0, [start - 1e-9, back + 2e-9, read_at - 1e-9, end]))

    rows = (INVERSE_ROW, WORD_ROW)
    for index, level in enumerate(wbl_levels):
        tag = f"c{index}"
        lines += column(tag, f"wbl_{tag}", f"rbl_{tag}", rows)
        lines += data_line_loads(tag, f"rbl_{tag}", "vdd")
        lines += [f"vwbl_{tag} wbl_{tag}_s 0 {level}", f"rwbl_{tag} wbl_{tag}_s wbl_{tag} 1k"]
        lines += [wire(f"rbl_{tag}", wiring, "rbl2"), wire(f"wbl_{tag}", wiring, "wbl2")]

    lines += column("probe", "0", "rbl_probe", rows)
    lines += data_line_loads("probe", "rbl_probe", "vdd")
    lines.append(wire("rbl_probe", wiring, "rbl2"))
    lines += ["vprobe probe_s 0 pwl(0 {vdd} "
              f"{start * 1e9:g}n {{vdd}} {(start + ramp) * 1e9:g}n {{vdd-{step}}} "
              f"{back * 1e9:g}n {{vdd-{step}}} {(back + ramp) * 1e9:g}n {{vdd}})",
              "rprobe probe_s rbl_probe 1k"]

    # the other cells of rows 4 and 5 load their wordlines
    lines += [f"xrowload{row}_{index} wwl{row} 0 rwl{row} vdd 0 clire_cell"
              for row in rows for index in range(16 + 2 * REPLICAS + 2 - len(wbl_levels) - 1)]
    lines += [wire(f"{kind}{row}", wiring) for kind in ("wwl", "rwl") for row in rows]
    lines.append(wire("pch_n", wiring))

    vectors = (["v(wwl5)", "v(rwl5)", "i(vprobe)", "v(rbl_probe)"]
               + [f"v(rbl_c{index})" for index in range(len(wbl_levels))]
               + [f"v(xc{index}_{WORD_ROW}.sn)" for index in range(len(wbl_levels))])
    lines += [f".tran 10p {end * 1e9:.12g}n 0 20p"]
    lines += control(vectors, "read.dat", ["run"])
    times = {"write_end": write_end, "read_at": read_at, "probe": READ_PROBE}
    return "\n".join(lines) + "\n", times


# cell block


def cell_deck(header, netlist, low, high, written1):
    """Leakage of a storage node against its level with the write bitline at 0 and at vdd, and its capacitance.

    The node of each cell in its hold bias is forced through a zero-volt source whose current is
    the leakage. A third cell's node is then ramped 0.4 V down from the written 1 through 10 kohm,
    and the charge over the ramp gives the node's capacitance where a held 1 decays.
    """
    lines = frame("CLIRE model: storage node leakage and capacitance of the cell", header, netlist)
    lines.append(SWEEP_OPTIONS)
    lines += ["vlevel level 0 0",
              "xwbl0 0 0 0 vdd 0 clire_cell", "vforce0 level xwbl0.sn 0",
              "xwbl1 0 vdd 0 vdd 0 clire_cell", "vforce1 level xwbl1.sn 0",
              "xnode 0 0 0 vdd 0 clire_cell",
              f"vramp ramp_s 0 pwl(0 {number(written1)} 2n {number(written1)} 7n {number(written1 - 0.4)})",
              "rramp ramp_s xnode.sn 10k"]
    analyses = [f"dc vlevel {number(low)} {number(high)} 0.01",
                "set wr_singlescale", "set wr_vecnames",
                "wrdata leakage.dat v(level) i(vforce0) i(vforce1)",
                "tran 10p 9n 0 20p", "rusage",
                "wrdata node.dat v(xnode.sn) i(vramp)"]
    lines += [".control", "set num_threads=1"] + analyses + [f"echo gmin = {SWEEP_GMIN:g}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# hold run


def hold_deck(header, netlist, wiring, write_pulse, develop, share_after, holds):
    """Row 5 written with a 1 in column a and a 0 in column b, row 4 with the inverse, then read after each hold.

    Every write bitline then holds the level opposite to row 5's bit. R0WBL idles at vdd and
    R1WBL at 0 once the writes are over. Each read precharges, develops row 5 for `develop`,
    and shares the halves `share_after` after the read wordline falls, at code 8.
    """
    write5 = 5e-9
    write5_end = write5 + write_pulse
    flip = write5_end + 2e-9
    write4 = flip + 3e-9
    write4_end = write4 + write_pulse
    window_end = write4_end + 2e-9

    reads = [write5_end + hold for hold in holds]
    if min(reads) < window_end + 5e-9:
        raise DeckError("the first read comes before the writes are over")
    end = reads[-1] + develop + share_after + 4e-9

    precharge_edges, develop_edges, share_edges = [], [], []
    for read in reads:
        precharge_edges += [read - 1e-9, read + develop + share_after + 2.5e-9]
        develop_edges += [read, read + develop]
        share_edges += [read + develop + share_after, read + develop + share_after + 2e-9]

    lines = frame("CLIRE model: a word and its inverse held, row 5 read after each hold", header, netlist)
    lines.append(HOLD_OPTIONS)

    # wordlines
    lines += ["xwwl4 vdd vdd wen4 wwl4 vdd 0 clire_wwldrv", "xwwl5 vdd vdd wen5 wwl5 vdd 0 clire_wwldrv",
              "xrwl4 vdd vdd 0 rwl4 vdd 0 clire_wldrv", "xrwl5 vdd vdd ren5 rwl5 vdd 0 clire_wldrv"]
    lines += source("wen5", "wen5", pulses(0, "{vdd}", [write5, write5_end]))
    lines += source("wen4", "wen4", pulses(0, "{vdd}", [write4, write4_end]))
    lines += source("ren5", "ren5", pulses(0, "{vdd}", develop_edges))

    # write drivers held transparent; replica drivers open in the write window
    lines += ["xwrite_a d_a vdd 0 wbl_a vdd 0 clire_wdriver", "xwrite_b d_b vdd 0 wbl_b vdd 0 clire_wdriver"]
    lines += source("d_a", "d_a", pulses("{vdd}", 0, [flip]))
    lines += source("d_b", "d_b", pulses(0, "{vdd}", [flip]))
    lines += buffered("window", "win_n", pulses("{vdd}", 0, [window_end]))
    lines += ["xwindow_p win_n win vdd 0 clire_inv",
              "xreplica0 0 vdd win win_n r0wbl vdd 0 clire_repdrv",
              "xreplica1 vdd 0 win win_n r1wbl vdd 0 clire_repdrv"]

    # precharge in the high phase, the reference generator's reset with it
    lines += buffered("precharge", "pch_n", pulses("{vdd}", 0, precharge_edges))
    lines += buffered("reset", "rst", pulses(0, "{vdd}", precharge_edges))
    lines += buffered("share", "share_n", pulses(0, "{vdd}", share_edges))
    lines += ["xshare_p share_n share vdd 0 clire_inv"]

    # cells: data columns a and b, three R0 and three R1 columns on the halves
    rows = (INVERSE_ROW, WORD_ROW)
    lines += column("a", "wbl_a", "rbl_a", rows) + column("b", "wbl_b", "rbl_b", rows)
    for index in range(REPLICAS):
        lines += column(f"r0_{index}", "r0wbl", "ref_a", rows)
        lines += column(f"r1_{index}", "r1wbl", "ref_b", rows)
    lines += [f"xrowload{row}_{index} wwl{row} 0 rwl{row} vdd 0 clire_cell"
              for row in rows for index in range(16 - 2 + 2)]

    # loads outside the array and the reference generator at code 8
    lines += data_line_loads("a", "rbl_a", "ref_a") + data_line_loads("b", "rbl_b", "ref_b")
    # each half carries eight amplifiers, one of them a data column's
    lines += half_loads("ha", "ref_a", AMPLIFIERS_PER_HALF - 1) + half_loads("hb", "ref_b", AMPLIFIERS_PER_HALF - 1)
    lines += ["xreference ref_a ref_b share share_n t0 t1 t2 t3 cal rst vdd 0 clire_refgen"]
    lines += logic_level("t0", "t0", 0) + logic_level("t1", "t1", 0) + logic_level("t2", "t2", 0)
    lines += logic_level("t3", "t3", "{vdd}") + logic_level("cal", "cal", 0)

    # the array's wiring; a and b take columns 2 and 0, which hold a 1 and a 0 of 0xA53C
    lines += [wire("rbl_a", wiring, "rbl2"), wire("wbl_a", wiring, "wbl2"),
              wire("rbl_b", wiring, "rbl0"), wire("wbl_b", wiring, "wbl0"),
              wire("ref_a", wiring, "r0bl"), wire("ref_b", wiring, "r1bl"),
              wire("r0wbl", wiring), wire("r1wbl", wiring), wire("pch_n", wiring)]
    lines += [wire(f"{kind}{row}", wiring) for kind in ("wwl", "rwl") for row in rows]
    lines += [f"cw_{net} {net} 0 20f" for net in ("share", "share_n", "rst")]

    vectors = ["v(wwl5)", "v(rwl5)", "v(rbl_a)", "v(rbl_b)", "v(ref_a)", "v(ref_b)", "v(share_n)",
               f"v(xa_{WORD_ROW}.sn)", f"v(xb_{WORD_ROW}.sn)", f"v(xr0_0_{WORD_ROW}.sn)", f"v(xr1_0_{WORD_ROW}.sn)"]
    # the hold is smooth; the step ceiling only bounds the gaps between reads
    lines += [f".tran 10p {end * 1e9:.12g}n 0 1u"]
    lines += control(vectors, "hold.dat", ["run"])
    return "\n".join(lines) + "\n", {"write_end": write5_end, "reads": reads}
