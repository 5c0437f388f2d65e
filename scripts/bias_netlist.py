#!/usr/bin/env python3
"""Write circuits/bias.spice, the trim bias with its 128-tap string and selection tree."""

from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po"
GENERIC = "sky130_fd_pr__res_generic_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"

BITS = 7
TAPS = 1 << BITS

# divider in string units: tap k sits at (BOTTOM + k) / (BOTTOM + 64) of vr
UNIT = "w=0.5 l=4.5"
BOTTOM_UNITS = 138
TOP_SEGMENTS = 4
TOP_UNIT = "w=0.5 l=519.325"

# reference resistor, rn share 0.41 of r for the flattest worst corner over -40 to 125 c
# on the primary model set, r cs about 2.4% below 100 ns
RP_SEGMENTS = 4
RP_SEGMENT = "w=1 l=291.35"
RN = "w=1.41 l=27.89"


def junction(width):
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def fet(name, drain, gate, source, bulk, model, width, length, reason):
    return (f"x{name} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"{junction(width)} $ {reason}")


def wire(net, femto=2):
    return f"cw_{net} {net} vss {femto}f $ wire"


def tap_name(tap):
    return "vr" if tap == TAPS // 2 else f"tap{tap}"


def divider():
    lines = ["* divider, every tap a unit step of vr"]
    for index in range(TOP_SEGMENTS):
        top = "vdd" if index == 0 else f"top{index}"
        bottom = f"tap{TAPS - 1}" if index == TOP_SEGMENTS - 1 else f"top{index + 1}"
        lines.append(f"xrt{index} {top} {bottom} {GENERIC} {TOP_UNIT} $ top leg, 461.6 units, sets vr at 0.278 vdd")
    for tap in range(TAPS - 1, 0, -1):
        lines.append(f"xrs{tap - 1} {tap_name(tap)} {tap_name(tap - 1)} {GENERIC} {UNIT} $ string unit, one trim step")
    for index in range(BOTTOM_UNITS):
        top = "tap0" if index == 0 else f"bot{index}"
        bottom = "vss" if index == BOTTOM_UNITS - 1 else f"bot{index + 1}"
        lines.append(f"xrb{index} {top} {bottom} {GENERIC} {UNIT} $ bottom leg in string units, sets code 0")
    lines.append("")
    lines.append("* divider wire")
    lines += [wire(f"top{index}", 1) for index in range(1, TOP_SEGMENTS)]
    lines += [wire(tap_name(tap), 1) for tap in range(TAPS) if tap != TAPS // 2]
    return lines


def tree():
    # w=0.5 l=0.18 because the 0.42/0.15 bin warns on every instance at ss and ff and slows each op
    lines = ["* selection tree, lsb at the taps"]
    inputs = [tap_name(tap) for tap in range(TAPS)]
    for bit in range(BITS):
        outputs = ["sel" if bit == BITS - 1 else f"node{bit + 1}_{index}" for index in range(len(inputs) // 2)]
        for index, output in enumerate(outputs):
            lines.append(fet(f"mt{bit}_{2 * index}", inputs[2 * index], f"trim{bit}b", output, "vss",
                             NFET, 0.5, 0.18, f"level {bit} pass, no current, small, quiet bin"))
            lines.append(fet(f"mt{bit}_{2 * index + 1}", inputs[2 * index + 1], f"trim{bit}", output, "vss",
                             NFET, 0.5, 0.18, f"level {bit} pass, no current, small, quiet bin"))
        inputs = outputs
    lines.append("")
    lines.append("* tree wire")
    for bit in range(1, BITS):
        lines += [wire(f"node{bit}_{index}", 1) for index in range(TAPS >> bit)]
    lines.append(wire("sel", 3))
    return lines


def inverters():
    lines = ["* trim complements"]
    for bit in range(BITS):
        lines.append(fet(f"mpi{bit}", f"trim{bit}b", f"trim{bit}", "vdd", "vdd", PFET, 0.84, 0.18,
                         "local inverter, static load only"))
        lines.append(fet(f"mni{bit}", f"trim{bit}b", f"trim{bit}", "vss", "vss", NFET, 0.5, 0.18,
                         "local inverter, static load only"))
    lines.append(wire("enb", 2))
    lines += [wire(f"trim{bit}b", 3) for bit in range(BITS)]
    return lines


ANALOG = f"""* enable
{fet("mpie", "enb", "en", "vdd", "vdd", PFET, 0.84, 0.18, "enable inverter")}
{fet("mnie", "enb", "en", "vss", "vss", NFET, 0.5, 0.18, "enable inverter")}

* op amp bias, resistor referenced so it has no zero-current state
{fet("mpb", "vbp", "vbp", "vdd", "vdd", PLVT, 2, 2, "lvt bias diode, long l for matching")}
xrbias vbp bias1 vss {XHIGH} w=0.35 l=150 $ about 1 ua from (vdd - vsg)
{fet("mnbias", "bias1", "en", "vss", "vss", NFET, 1, 0.5, "enable switch in the bias leg")}
{fet("mpbu", "vbp", "en", "vdd", "vdd", PFET, 0.42, 0.15, "pulls vbp high while disabled")}

* first stage, pfet pair for the 0.33 to 0.69 v input range
{fet("mptail", "tail", "vbp", "vdd", "vdd", PLVT, 4, 2, "tail, 2 ua, twice the bias diode")}
{fet("mpinn", "x1d", "src", "tail", "vdd", PLVT, 4, 2, "input, wide for offset and gm")}
{fet("mpinp", "x1", "sel", "tail", "vdd", PLVT, 4, 2, "input, wide for offset and gm")}
{fet("mnld", "x1d", "x1d", "vss", "vss", NFET, 4, 2, "load diode, wide so the input pair stays saturated")}
{fet("mnlo", "x1", "x1d", "vss", "vss", NFET, 4, 2, "load mirror, matches mnld")}

* second stage at the load density, so x1 rests at the diode voltage
{fet("mn2", "gate", "x1", "vss", "vss", NFET, 8, 2, "gain stage, load density at 2 ua")}
{fet("mp2", "gate", "vbp", "vdd", "vdd", PLVT, 4, 2, "gain stage load, 2 ua")}
xrz gate comp {GENERIC} w=0.5 l=368 $ 40k, above 1/gm2, moves the zero left
xcc comp x1 {MIM} w=14 l=14 $ 0.4 pf miller cap, no overshoot at any corner
{fet("mnoff", "gate", "enb", "vss", "vss", NFET, 0.5, 0.18, "holds the pass gate low while disabled")}

* pass device and reference resistor
{fet("mnpass", "pcas", "gate", "src", "vss", NLVT, 4, 1, "lvt pass device, low vgs at 8 ua")}
"""

MIRROR = f"""* self-biased cascode mirror, rcas sets the main pfet vsd near 0.18 v. the input
* cascode only gets vsg(main) - i rcas, so it is made very wide, else the mirror
* ratio drifts about 1.5% over temperature at ff
{fet("mpm1", "p1", "pgate", "vdd", "vdd", PLVT, 64, 4, "mirror, lvt and wide for low vsg when slow and cold")}
* the cascodes are two w=64 halves because the kit's binned models end at w=100
{fet("mpc1a", "pgate", "pcas", "p1", "vdd", PLVT, 64, 2, "cascode half, very wide to stay saturated when fast and hot")}
{fet("mpc1b", "pgate", "pcas", "p1", "vdd", PLVT, 64, 2, "cascode half, as mpc1a")}
xrcas pgate pcas {GENERIC} w=0.5 l=322 $ 35k, i times rcas is the main vsd
{fet("mpm2", "p2", "pgate", "vdd", "vdd", PLVT, 64, 4, "mirror copy, matches mpm1")}
{fet("mpc2a", "iref", "pcas", "p2", "vdd", PLVT, 64, 2, "cascode copy, matches mpc1a")}
{fet("mpc2b", "iref", "pcas", "p2", "vdd", PLVT, 64, 2, "cascode copy, matches mpc1b")}
{fet("mpoff", "pgate", "en", "vdd", "vdd", PFET, 0.42, 0.15, "shuts the mirror while disabled")}

* analog wire
{wire("vbp")}
{wire("bias1")}
{wire("tail")}
{wire("x1d")}
{wire("x1")}
{wire("gate")}
{wire("comp", 1)}
{wire("src", 3)}
{wire("rmid", 2)}
{wire("pgate", 3)}
{wire("pcas", 3)}
{wire("p1", 1)}
{wire("p2", 1)}
"""


def reference():
    lines = ["* in the combined model set ngspice drops the body tc of res_xhigh_po, because its r is an",
             "* expression, so r rises about 10% over temperature there. the share follows the primary set,",
             "* which applies the tc."]
    for index in range(RP_SEGMENTS):
        top = "src" if index == 0 else f"rp{index}"
        bottom = "rmid" if index == RP_SEGMENTS - 1 else f"rp{index + 1}"
        lines.append(f"xrp{index} {top} {bottom} {GENERIC} {RP_SEGMENT} $ rp segment, positive tc")
    lines.append(f"xrn rmid vss vss {XHIGH} {RN} $ rn, negative tc, wide so the heads stay small")
    lines += [wire(f"rp{index}", 2) for index in range(1, RP_SEGMENTS)]
    return lines


def netlist():
    lines = ["* generated by scripts/bias_netlist.py, edit there",
             ".subckt bias vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 trim6 vr iref"]
    lines += divider() + [""] + tree() + [""] + inverters() + [""]
    lines += ANALOG.splitlines() + reference() + [""] + MIRROR.splitlines()
    lines.append(".ends bias")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    (root / "circuits" / "bias.spice").write_text(netlist())
