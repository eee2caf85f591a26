"""The Palmo integrator cell, built as a flat transistor-level circuit from its sizing file."""

import tomllib
from fractions import Fraction
from pathlib import Path

from .circuit import Circuit, Port

CELLS = Path(__file__).parent / "cells"

PORTS = [
    Port("VDD", "inout", "supply"),
    Port("VSS", "inout", "supply"),
    Port("VREF", "in", "analog"),
    Port("VC", "inout", "analog"),
    Port("XIP", "in"),
    Port("XIN", "in"),
    Port("S", "in"),
    Port("CONV", "in"),
    Port("RUN", "in"),
    Port("RATE", "in"),
    Port("OUT", "out"),
]


def load_sizing(name="palmo_cell", path=None):
    path = Path(path) if path else CELLS / f"{name}.toml"
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def nearest_ratio(k, max_units):
    """(ramp units, integrating units) whose ratio is nearest k, with the integrating array at most max_units."""
    best = min(
        ((ramp, total) for total in range(1, max_units + 1) for ramp in range(1, 2 * max_units + 1)),
        key=lambda pair: (abs(Fraction(pair[0], pair[1]) - Fraction(k).limit_denominator(10**6)), pair[1]),
    )
    return best


class Builder:
    def __init__(self, circuit, sizing):
        self.circuit = circuit
        self.sizing = sizing

    def size(self, block, key):
        entry = dict(self.sizing[block][key])
        return {"w": float(entry["w"]), "l": float(entry["l"]), "mult": int(entry.get("mult", 1))}

    def mos(self, name, model, d, g, s, size, group, bulk=None):
        bulk = bulk or ("VSS" if model.startswith("nfet") else "VDD")
        self.circuit.add(name, model, (d, g, s, bulk), group=group, **size)

    def n(self, name, d, g, s, size, group):
        self.mos(name, "nfet_01v8", d, g, s, size, group)

    def p(self, name, d, g, s, size, group):
        self.mos(name, "pfet_01v8", d, g, s, size, group)

    def p_mirror(self, name, d, s, size, group):
        """A copy of the bias mirror at BY. These are low-threshold devices, because at ss, 1.62 V and
        -40 C a pfet_01v8 diode leaves the follower of the bias core no drain voltage."""
        self.mos(name, "pfet_01v8_lvt", d, "BY", s, size, group)

    # LOGIC GATES
    def inv(self, name, a, y, group, strong=False):
        n, p = (self.size("logic", "out_n"), self.size("logic", "out_p")) if strong else (self.size("logic", "n"), self.size("logic", "p"))
        self.n(f"{name}_N", y, a, "VSS", n, group)
        self.p(f"{name}_P", y, a, "VDD", p, group)

    def nand(self, name, inputs, y, group):
        n, p = self.size("logic", "n"), self.size("logic", "p")
        below = "VSS"
        for index, a in enumerate(reversed(inputs)):
            top = y if index == len(inputs) - 1 else f"{name}_n{index}"
            self.n(f"{name}_N{index}", top, a, below, n, group)
            below = top
        for index, a in enumerate(inputs):
            self.p(f"{name}_P{index}", y, a, "VDD", p, group)

    def nor(self, name, inputs, y, group):
        n, p = self.size("logic", "n"), self.size("logic", "p")
        for index, a in enumerate(inputs):
            self.n(f"{name}_N{index}", y, a, "VSS", n, group)
        above = "VDD"
        for index, a in enumerate(inputs):
            bottom = y if index == len(inputs) - 1 else f"{name}_p{index}"
            self.p(f"{name}_P{index}", bottom, a, above, p, group)
            above = bottom

    def aoi(self, name, groups, y, group):
        """y = not (the OR of the ANDs of each input group)"""
        n, p = self.size("logic", "n"), self.size("logic", "p")
        for g, inputs in enumerate(groups):
            below = "VSS"
            for index, a in enumerate(reversed(inputs)):
                top = y if index == len(inputs) - 1 else f"{name}_n{g}{index}"
                self.n(f"{name}_N{g}{index}", top, a, below, n, group)
                below = top
        above = "VDD"
        for g, inputs in enumerate(groups):
            bottom = y if g == len(groups) - 1 else f"{name}_p{g}"
            for index, a in enumerate(inputs):
                self.p(f"{name}_P{g}{index}", bottom, a, above, p, group)
            above = bottom

    def aoi22(self, name, a, b, c, d, y, group):
        """y = not (a and b or c and d)"""
        n, p = self.size("logic", "n"), self.size("logic", "p")
        self.n(f"{name}_N0", y, a, f"{name}_na", n, group)
        self.n(f"{name}_N1", f"{name}_na", b, "VSS", n, group)
        self.n(f"{name}_N2", y, c, f"{name}_nc", n, group)
        self.n(f"{name}_N3", f"{name}_nc", d, "VSS", n, group)
        self.p(f"{name}_P0", f"{name}_pm", a, "VDD", p, group)
        self.p(f"{name}_P1", f"{name}_pm", b, "VDD", p, group)
        self.p(f"{name}_P2", y, c, f"{name}_pm", p, group)
        self.p(f"{name}_P3", y, d, f"{name}_pm", p, group)

    def tgate(self, name, a, b, on, off, group, block, n_key, p_key):
        self.n(f"{name}_N", a, on, b, self.size(block, n_key), group)
        self.p(f"{name}_P", a, off, b, self.size(block, p_key), group)


def build_circuit(sizing):
    circuit = Circuit(sizing["cell"], list(PORTS))
    build = Builder(circuit, sizing)
    caps = sizing["capacitors"]
    circuit.notes["k_programmed"] = caps["ramp_units"] / caps["int_units"]
    circuit.notes["int_units"] = caps["int_units"]
    circuit.notes["ramp_units"] = caps["ramp_units"]

    _bias(build, sizing)
    _source(build)
    _ramp(build, sizing)
    _comparator(build, "cmp_main", "VC", "main")
    _comparator(build, "cmp_zero", "VREF", "zero")
    _logic(build)

    # CAPACITORS
    unit = {"w": caps["unit_w"], "l": caps["unit_l"]}
    circuit.add("INT", "cap_mim_m3_1", ("VC", "VSS"), mult=caps["int_units"], group="caps.int", **unit)
    circuit.add("RAMP", "cap_mim_m3_1", ("RAMP", "VSS"), mult=caps["ramp_units"], group="caps.ramp", **unit)
    # the ramp node carries more wiring and gate capacitance for its size than V_C, which this balances
    trim = caps["trim_int"]
    circuit.add("TRIM", "cap_mim_m3_1", ("VC", "VSS"), w=trim["w"], l=trim["l"], group="caps.trim")
    memory = sizing["copy"]["memory"]
    circuit.add("MEM", "cap_mim_m3_1", ("CM", "VSS"), w=memory["w"], l=memory["l"], group="caps.memory")

    circuit.check()
    return circuit


def _bias(build, sizing):
    bias = sizing["bias"]
    group = "bias"

    # V_GS OVER R
    build.n("REF", "BX", "BG", "VSS", build.size("bias", "ref"), group)
    build.n("FOL", "BY", "BX", "BG", build.size("bias", "follower"), group)
    build.p_mirror("MIRD", "BY", "VDD", build.size("bias", "mirror_p"), group)
    build.p_mirror("MIRC", "BX", "VDD", build.size("bias", "mirror_p"), group)
    build.n("BXC", "VSS", "BX", "VSS", build.size("bias", "compensation"), group)

    segments, kept = bias["res_segments"], bias["rate_segments"]
    nets = ["BG"] + [f"BR{index}" for index in range(1, segments)] + ["VSS"]
    for index in range(segments):
        build.circuit.add(f"REF{index}", "res_xhigh_po_0p35", (nets[index], nets[index + 1], "VSS"),
                          w=bias["res_w"], l=bias["res_segment_l"], group="bias.res")
    build.n("RATE", nets[kept], "RATE", "VSS", build.size("bias", "rate_switch"), group)

    # START-UP
    # two long devices in series hold the pull-up near 0.35 uA
    build.p("SUP1", "BZM", "VSS", "VDD", build.size("bias", "startup_pull"), group)
    build.p("SUP2", "BZ", "VSS", "BZM", build.size("bias", "startup_pull"), group)
    build.n("SUS", "BZ", "BG", "VSS", build.size("bias", "startup_sense"), group)
    build.n("SUK", "VDD", "BZ", "BX", build.size("bias", "startup_kick"), group)


def _source(build):
    group = "source"
    size = lambda key: build.size("source", key)

    # SOURCE LINE, THE MASTER
    # The line diode's loop is closed through the line buffer, so the buffer's offset moves the diode's drain and
    # not its current. The capacitor on LPX makes that node the loop's dominant pole.
    build.n("LPF", "LPN", "BG", "VSS", size("line_p_feed"), group)
    build.n("LPFC", "LPX", "CN", "LPN", size("line_n_cascode"), group)
    build.p("LPC", "LPX", "CP", "LPM", size("line_p_cascode"), group)
    build.p("LPD", "LPM", "LP", "VDD", size("line_p_diode"), group)
    build.n("LPK", "VSS", "LPX", "VSS", size("line_p_compensation"), group)
    _line_buffer(build, "BP", "LPX", "LP")

    # SINK LINE, SET FROM THE MEMORY CAPACITOR
    _line_buffer(build, "BN", "CM", "LN")

    # CASCODE GATES
    build.p_mirror("CNF", "CN", "VDD", size("cascode_n_feed"), group)
    build.n("CNT", "CN", "CN", "CNM", size("cascode_n_top"), group)
    build.n("CNB", "CNM", "CN", "VSS", size("cascode_n_bottom"), group)
    build.n("CPF", "CP", "BG", "VSS", size("cascode_p_feed"), group)
    build.p("CPT", "CP", "CP", "CPM", size("cascode_p_top"), group)
    build.p("CPB", "CPM", "CP", "VDD", size("cascode_p_bottom"), group)

    # SWITCHED SOURCE AND SINK
    build.p("SRC", "SP", "GP", "VDD", size("source"), group)
    build.p("SRCC", "COM", "CP", "SP", size("cascode_p"), group)
    build.n("SNK", "SN", "GN", "VSS", size("sink"), group)
    build.n("SNKC", "COM", "CN", "SN", size("cascode_n"), group)

    # GATE SWITCHES
    # a p pass device alone barely conducts at LP's level at ss, 1.62 V and -40 C
    build.p("GPP", "LP", "PPASSB", "GP", size("gate_pass_p"), group)
    build.n("GPN", "LP", "PPASS", "GP", size("gate_pass"), group)
    build.p("GPR", "GP", "PRAIL", "VDD", size("gate_rail_p"), group)
    build.n("GNP", "LN", "NPASS", "GN", size("gate_pass"), group)
    build.n("GNR", "GN", "NRAIL", "VSS", size("gate_rail_n"), group)

    # BREAK BEFORE MAKE, P SIDE
    # PRAIL high holds the pull-up off; the pass device closes only once PRAIL is high and opens before it falls.
    build.nand("PNA", ["PON", "PRAIL"], "PPASSB", "logic.psw")
    build.inv("PIA", "PPASSB", "PPASS", "logic.psw")
    build.nor("PNO", ["PON", "PPASS"], "PRAILB", "logic.psw")
    build.inv("PIO", "PRAILB", "PRAIL", "logic.psw")

    # BREAK BEFORE MAKE, N SIDE
    build.nor("NNA", ["NONB", "NRAIL"], "NPASS", "logic.nsw")
    build.nor("NNO", ["NON", "NPASS"], "NRAIL", "logic.nsw")

    _copy(build)

    # STEERING
    # While CONV is low, COM joins V_C only while RUN is high. In between, the follower holds COM at V_C, so
    # neither a reset ramp level nor the last conversion is shared into C_INT. While CONV is high, COM joins the
    # ramp only while RUN is high and is on the copy switch in between. Each pair of enables interlocks.
    build.tgate("STI", "COM", "VC", "INTN", "INTP", "steer", "ramp", "steer_n", "steer_p")
    build.tgate("STR", "COM", "RAMP", "RAMPN", "RAMPP", "steer", "ramp", "steer_n", "steer_p")
    build.tgate("STF", "COM", "FOL", "PCHN", "PCHP", "steer", "ramp", "steer_n", "steer_p")
    build.inv("IRN", "RUN", "RUNB", "logic.steer")
    build.nor("NIN", ["CONV", "RUNB", "PCHN"], "INTN", "logic.steer")
    build.inv("IIN", "INTN", "INTP", "logic.steer")
    build.nor("NPC", ["CONV", "RUN", "INTN"], "PCHN", "logic.steer")
    build.inv("IPC", "PCHN", "PCHP", "logic.steer")
    build.nor("NRM", ["CONVB", "RUNB", "COPY"], "RAMPN", "logic.steer")
    build.inv("IRM", "RAMPN", "RAMPP", "logic.steer")
    _follower(build)


def _copy(build):
    """The sink copies the source in the boundary interval of a converting half: both are on into COM, which
    the copy switch joins to C_M, the input of the sink's line buffer, so the loop settles where I_n = I_p."""
    group = "copy"
    size = lambda key: build.size("copy", key)

    # COPY SWITCH, IN TWO HALVES, AND A DUMMY
    # Only p diffusions in an n-well held on LN touch C_M. LN follows C_M within the buffer's offset, so their
    # junctions leak next to nothing, where an n diffusion on the substrate drains C_M by about 0.3 pA at ss and
    # 85 C. Between copies the middle node CMID is held on LN, so neither COM's swing nor its switch reaches C_M.
    # The p half conducts weakly near an n V_GS, which the loop allows: it only carries the error current. The
    # dummy is the least width the kit draws and takes up only part of the p half's charge, so C_M keeps a step
    # of about +0.2 mV at tt as the switch opens (doc/palmo_cell.rst).
    build.n("SCP", "COM", "COPYS", "CMID", size("switch_n"), group)
    build.mos("SCM", "pfet_01v8_lvt", "CMID", "JOINB", "CM", size("switch_p"), group, bulk="LN")
    build.mos("SCD", "pfet_01v8_lvt", "CM", "JOIN", "CM", size("dummy"), group, bulk="LN")
    build.n("SCH", "CMID", "JOINB", "LN", size("hold"), group)

    # SLOT
    build.nor("NCP", ["CONVB", "RUN", "RAMPN"], "COPY", "logic.copy")

    # The n half follows COPY up at once and down only after the p half has opened, through a weak pull-down, so
    # its channel charge goes to LN through the hold switch and not into C_M: opened first, it put about -60 uV
    # on C_M at tt and twice that at ff and -40 C.
    build.inv("ICB", "COPY", "COPYB", "logic.copy")
    build.n("ISN", "COPYS", "COPYB", "VSS", size("slow_n"), "logic.copy")
    build.p("ISP", "COPYS", "COPYB", "VDD", build.size("logic", "p"), "logic.copy")

    # C_M JOINS A WHILE AFTER COPY
    # In between, COM is on CMID, which the hold switch still keeps on LN, so the charge COM brings from V_C or the
    # ramp goes into the line buffer and not into C_M. COPYD follows COPY up only after the weak pull-down has
    # discharged CDB, and down at once. The delay also keeps C_M out of the few nanoseconds of COPY between RUN
    # falling and CONV falling with S at the start of an integrating half.
    build.n("CDN", "CDB", "COPY", "VSS", size("delay_n"), "logic.copy")
    build.p("CDP", "CDB", "COPY", "VDD", build.size("logic", "p"), "logic.copy")
    build.n("CDK", "VSS", "CDB", "VSS", size("delay_cap"), "logic.copy")
    build.inv("ICD", "CDB", "COPYD", "logic.copy")
    build.aoi("AJN", [["COPY", "COPYD"], ["PCM"]], "JOINB", "logic.copy")
    build.inv("IJN", "JOINB", "JOIN", "logic.copy")

    # PRECHARGE AT POWER-UP
    # A replica of the sink, fed by a copy of the source, sets C_M through the p half of the copy switch until
    # the first copy, or until long after the bias current has risen: a mirror of the reference then pulls DET
    # below a weak pull-up, and PCM falls once a small copy of the bias current has charged PCMB. The p half
    # conducts weakly at ss and -40 C, so C_M needs many microseconds to reach the replica's level.
    # A copy ends the precharge as soon as its join delay has run, through DTC.
    build.p("RPS", "RPM", "LP", "VDD", build.size("source", "source"), group)
    build.p("RPC", "REP", "CP", "RPM", build.size("source", "cascode_p"), group)
    build.n("RNC", "REP", "CN", "RNM", build.size("source", "cascode_n"), group)
    build.n("RND", "RNM", "REP", "VSS", build.size("source", "sink"), group)
    build.n("SPR", "REP", "PCM", "CMID", size("precharge"), group)
    build.p("DTP1", "DTM", "VSS", "VDD", size("detect_pull"), "logic.copy")
    build.p("DTP2", "DET", "VSS", "DTM", size("detect_pull"), "logic.copy")
    build.n("DTN", "DET", "BG", "VSS", size("detect_sense"), "logic.copy")
    build.n("DTI", "PCMB", "DET", "VSS", build.size("logic", "n"), "logic.copy")
    build.p_mirror("DTL", "PCMB", "VDD", size("detect_delay"), "logic.copy")
    build.n("DTK", "VSS", "PCMB", "VSS", size("detect_cap"), "logic.copy")
    build.p("DTC", "PCMB", "CDB", "VDD", build.size("logic", "p"), "logic.copy")
    build.inv("IDT", "PCMB", "PCM", "logic.copy")


def _line_buffer(build, name, line_in, line_out):
    """Unity-gain buffer of a gate line. The low-threshold p input pair keeps its tail in saturation from the
    source's line at ss, 1.62 V and -40 C (about 0.55 V) to the same line at ff and 1.98 V (about 1.3 V)."""
    group = "linebuf"
    size = lambda key: build.size("line_buffer", key)
    build.mos(f"{name}1", "pfet_01v8_lvt", f"{name}_D", line_in, f"{name}_T", size("pair"), group)
    build.mos(f"{name}2", "pfet_01v8_lvt", line_out, line_out, f"{name}_T", size("pair"), group)
    build.mos(f"{name}L1", "nfet_01v8_lvt", f"{name}_D", f"{name}_D", "VSS", size("load"), group)
    build.mos(f"{name}L2", "nfet_01v8_lvt", line_out, f"{name}_D", "VSS", size("load"), group)
    build.p_mirror(f"{name}T", f"{name}_T", "VDD", size("tail"), group)


def _follower(build):
    """Unity-gain follower from V_C to FOL: an n-input and a p-input five-transistor amplifier share the output,
    so that one of them works wherever V_C lies in VREF +- 0.5 V."""
    group = "follower"
    size = lambda key: build.size("follower", key)

    # N INPUT
    build.mos("FN1", "nfet_01v8_lvt", "FO_DN", "VC", "FO_TN", size("pair_n"), group)
    build.mos("FN2", "nfet_01v8_lvt", "FOL", "FOL", "FO_TN", size("pair_n"), group)
    build.mos("FLP1", "pfet_01v8_lvt", "FO_DN", "FO_DN", "VDD", size("load_p"), group)
    build.mos("FLP2", "pfet_01v8_lvt", "FOL", "FO_DN", "VDD", size("load_p"), group)
    build.n("FTN", "FO_TN", "BG", "VSS", size("tail_n"), group)

    # P INPUT
    build.p("FP1", "FO_DP", "VC", "FO_TP", size("pair_p"), group)
    build.p("FP2", "FOL", "FOL", "FO_TP", size("pair_p"), group)
    build.mos("FLN1", "nfet_01v8_lvt", "FO_DP", "FO_DP", "VSS", size("load_n"), group)
    build.mos("FLN2", "nfet_01v8_lvt", "FOL", "FO_DP", "VSS", size("load_n"), group)
    build.p_mirror("FTP", "FO_TP", "VDD", size("tail_p"), group)


def _ramp(build, sizing):
    group = "ramp"
    ramp = sizing["ramp"]

    # START LEVELS, VREF -+ VPRE
    build.p_mirror("PREP", "VH", "VDD", build.size("ramp", "pre_feed_p"), group)
    build.n("PREN", "VL", "BG", "VSS", build.size("ramp", "pre_feed_n"), group)
    # The chains are res_high_po, because the res_xhigh_po model turns negative near 100 V and the solver has
    # landed there. RATE shorts all but the first segments, as in the bias resistor, so VPRE stays put at 50 kHz.
    # The switch sits near VREF, where only a low-threshold device conducts well at 1.62 V.
    segments, kept = ramp["pre_segments"], ramp["pre_rate_segments"]
    for side, start in (("H", "VH"), ("L", "VL")):
        nets = [start] + [f"P{side}{index}" for index in range(1, segments)] + ["VREF"]
        for index in range(segments):
            build.circuit.add(f"PRE{side}{index}", ramp["pre_model"], (nets[index], nets[index + 1], "VSS"),
                              w=ramp["pre_w"], l=ramp["pre_segment_l"], group="ramp.res")
        build.mos(f"PRE{side}R", "nfet_01v8_lvt", nets[kept], "RATE", "VREF", build.size("ramp", "pre_rate_switch"),
                  group)

    # RESET SWITCHES
    # low-threshold n sides, so that the ramp settles on VREF -+ VPRE within the 50 kHz boundary interval
    for name, level, on, off in (("RSL", "VL", "RSLN", "RSLP"), ("RSH", "VH", "RSHN", "RSHP")):
        build.mos(f"{name}_N", "nfet_01v8_lvt", "RAMP", on, level, build.size("ramp", "switch_n"), group)
        build.p(f"{name}_P", "RAMP", off, level, build.size("ramp", "switch_p"), group)
    build.nor("RLN", ["RUNC", "SB"], "RSLN", "logic.ramp")
    build.inv("RLI", "RSLN", "RSLP", "logic.ramp")
    build.nor("RHN", ["RUNC", "S"], "RSHN", "logic.ramp")
    build.inv("RHI", "RSHN", "RSHP", "logic.ramp")


def _comparator(build, name, reference, tag):
    """Clamped comparator with positive feedback and complementary lvt input pairs; its output is high when RAMP is above the reference."""
    group = name
    size = lambda key: build.size("comparator", key)
    t = tag.upper()

    # INPUT PAIRS
    build.mos(f"{t}N1", "nfet_01v8_lvt", f"{t}_D1N", "RAMP", f"{t}_TN", size("pair_n"), f"{group}.pair_n")
    build.mos(f"{t}N2", "nfet_01v8_lvt", f"{t}_D2N", reference, f"{t}_TN", size("pair_n"), f"{group}.pair_n")
    build.mos(f"{t}P1", "pfet_01v8_lvt", f"{t}_D1P", "RAMP", f"{t}_TP", size("pair_p"), f"{group}.pair_p")
    build.mos(f"{t}P2", "pfet_01v8_lvt", f"{t}_D2P", reference, f"{t}_TP", size("pair_p"), f"{group}.pair_p")
    build.n(f"{t}TN", f"{t}_TN", "BG", "VSS", size("tail_n"), group)
    build.p_mirror(f"{t}TP", f"{t}_TP", "VDD", size("tail_p"), group)

    # CLAMPED LOADS WITH POSITIVE FEEDBACK
    # Loads and output mirrors are low-threshold too: with regular devices the diode loads leave the
    # pairs no drain voltage near the rails at ss, 1.62 V and -40 C.
    build.mos(f"{t}LP1", "pfet_01v8_lvt", f"{t}_D1N", f"{t}_D1N", "VDD", size("load_p"), group)
    build.mos(f"{t}LP2", "pfet_01v8_lvt", f"{t}_D2N", f"{t}_D2N", "VDD", size("load_p"), group)
    build.mos(f"{t}FP1", "pfet_01v8_lvt", f"{t}_D1N", f"{t}_D2N", "VDD", size("feedback_p"), group)
    build.mos(f"{t}FP2", "pfet_01v8_lvt", f"{t}_D2N", f"{t}_D1N", "VDD", size("feedback_p"), group)
    build.mos(f"{t}LN1", "nfet_01v8_lvt", f"{t}_D1P", f"{t}_D1P", "VSS", size("load_n"), group)
    build.mos(f"{t}LN2", "nfet_01v8_lvt", f"{t}_D2P", f"{t}_D2P", "VSS", size("load_n"), group)
    build.mos(f"{t}FN1", "nfet_01v8_lvt", f"{t}_D1P", f"{t}_D2P", "VSS", size("feedback_n"), group)
    build.mos(f"{t}FN2", "nfet_01v8_lvt", f"{t}_D2P", f"{t}_D1P", "VSS", size("feedback_n"), group)

    # OUTPUT STAGE
    build.mos(f"{t}OP1", "pfet_01v8_lvt", f"{t}_O", f"{t}_D1N", "VDD", size("out_p"), group)
    build.mos(f"{t}MP1", "pfet_01v8_lvt", f"{t}_M1", f"{t}_D2N", "VDD", size("out_p"), group)
    build.mos(f"{t}MN1", "nfet_01v8_lvt", f"{t}_M1", f"{t}_M1", "VSS", size("out_n"), group)
    build.mos(f"{t}ON1", "nfet_01v8_lvt", f"{t}_O", f"{t}_M1", "VSS", size("out_n"), group)
    build.mos(f"{t}ON2", "nfet_01v8_lvt", f"{t}_O", f"{t}_D1P", "VSS", size("out_n"), group)
    build.mos(f"{t}MN2", "nfet_01v8_lvt", f"{t}_M2", f"{t}_D2P", "VSS", size("out_n"), group)
    build.mos(f"{t}MP2", "pfet_01v8_lvt", f"{t}_M2", f"{t}_M2", "VDD", size("out_p"), group)
    build.mos(f"{t}OP2", "pfet_01v8_lvt", f"{t}_O", f"{t}_M2", "VDD", size("out_p"), group)
    build.inv(f"{t}I1", f"{t}_O", f"{tag.upper()}B", group)
    build.inv(f"{t}I2", f"{tag.upper()}B", tag.upper(), group)


def _logic(build):
    group = "logic"

    # PHASE SIGNALS
    build.inv("ICV", "CONV", "CONVB", group)
    build.inv("IS", "S", "SB", group)
    build.nand("NRC", ["CONV", "RUN"], "RUNCB", group)
    build.inv("IRC", "RUNCB", "RUNC", group)

    # SOURCE AND SINK ENABLES
    # the ramp stops once both comparators have tripped, so the next reset moves it little
    build.nand("NZM", ["ZERO", "MAIN"], "ZMB", group)
    build.nand("NZMB", ["ZEROB", "MAINB"], "ZMBB", group)
    build.aoi("APN", [["XIP", "CONVB"], ["RUNC", "S", "ZMB"], ["COPY"]], "PONB", group)
    build.inv("IPN", "PONB", "PON", group)
    build.aoi("ANN", [["XIN", "CONVB"], ["RUNC", "SB", "ZMBB"], ["COPY"]], "NONB", group)
    build.inv("INN", "NONB", "NON", group)

    # OUTPUT
    # A positive half gives OUT from the ZERO edge to the MAIN edge, a negative half the same with both inverted.
    build.nand("NOP", ["S", "ZERO", "MAINB"], "OPB", "logic.out")
    build.nand("NON3", ["SB", "ZEROB", "MAIN"], "ONB", "logic.out")
    build.nand("NOU", ["OPB", "ONB"], "OU", "logic.out")

    # ARMED ONCE THE RAMP IS BEHIND VREF
    # ARM is charged while RUN is high and CMP_ZERO still reads the start side, and is held on its own
    # capacitance until RUN falls, so OUT can start only on a ZERO edge after RUN. A ramp still settling at RUN
    # gives no pulse rather than two. ARM is dynamic on purpose: a latch here can rest on its balance point in the
    # simulator at long time steps.
    build.aoi22("AST", "S", "ZEROB", "SB", "ZERO", "STARTB", "logic.out")
    build.p("ARC1", "ARMM", "RUNCB", "VDD", build.size("logic", "p"), "logic.out")
    build.p("ARC2", "ARM", "STARTB", "ARMM", build.size("logic", "p"), "logic.out")
    build.n("ARD", "ARM", "RUNCB", "VSS", build.size("logic", "arm_clear"), "logic.out")
    build.nand("NOR2", ["OU", "ARM"], "OUTB", "logic.out")
    build.inv("IOUT", "OUTB", "OUT", "logic.out", strong=True)
