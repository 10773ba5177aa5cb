# ----------------------------------------------------------------------------
# netlist.py    schematic netlists from topology templates
# ----------------------------------------------------------------------------

from pathlib import Path
from string import Template

from . import sizes as sizing
from .arrays import centroid
from .blocks import routing as test_cells

# ============================================================================
# Templates
# ============================================================================

# the bridge and its shifters, the same in both kits' stim_core
CORE_SWITCHES = """\
* level shifters; the top and dump switches close on a low gate
XLPA  PA    hpa   gpa   VDDL  VDDH  VSS   shifter
XLPB  PB    hpb   gpb   VDDL  VDDH  VSS   shifter
XLNA  NA    gna   lna   VDDL  VDDH  VSS   shifter
XLNB  NB    gnb   lnb   VDDL  VDDH  VSS   shifter
XLDP  DUMP  hdump gdump VDDL  VDDH  VSS   shifter
XBR   mout  EA    EB    gpa   gpb   gna   gnb   gdump VDDH  VSS   bridge
.ends stim_core
"""

# Written apart from the layout code, so that LVS compares two descriptions.
# A template is shared by both kits, or given per kit where the topology
# differs. ${units}, ${codes} and the copy counts are filled in by render().
TEMPLATES = {
    "dac_unit": """\
* dac_unit: one unit source and its steering pair
.subckt dac_unit OUT T VB VDDL VSS
XSRC  tail  VB   VSS   VSS   ${nfet_lv} ${dac_unit}
XON   OUT   T    tail  VSS   ${nfet_lv} ${dac_switch}
XDUMP VDDL  TB   tail  VSS   ${nfet_lv} ${dac_switch}
XINVN TB    T    VSS   VSS   ${nfet_lv} ${dac_inverter_n}
XINVP TB    T    VDDL  VDDL  ${pfet_lv} ${dac_inverter_p}
.ends dac_unit
""",
    "dac_bias": """\
* dac_bias: reference diode, drain brought out for the replica regulated cascode
.subckt dac_bias VB XD VDDL VSS
XDIODE diode VB   VSS   VSS  ${nfet_lv} ${dac_bias}
XREP   XD    VDDL diode VSS  ${nfet_lv} ${dac_switch}
.ends dac_bias
""",
    "dac_array": """\
* dac_array: 31 unit sources and the bias diode
.subckt dac_array OUT ${codes} VB XD VDDL VSS
${units}
XBIAS VB XD VDDL VSS dac_bias
.ends dac_array
""",
    "dac_regulator": {
        "sky130": """\
* dac_regulator: weak-inversion common source; VX is its own VGS
.subckt dac_regulator X G VP VDDL VSS
XAMP  G     X     VSS   VSS   ${nfet_lv} ${dac_regulator}
XLOAD G     VP    VDDL  VDDL  ${pfet_lv} ${dac_regulator_load}
XCOMP G     VSS   ${mim} ${dac_compensation}
.ends dac_regulator
""",
        "sg13g2": """\
* dac_regulator: two-stage OTA holding X at the reference VR
.subckt dac_regulator X G VR VP VDDL VSS
* PMOS pair on an NMOS mirror, X on the diode side
XTAIL tail  VP    VDDL  VDDL  ${pfet_lv} ${dac_amp_tail}
XINX  d1    X     tail  tail  ${pfet_lv} ${dac_amp_pair}
XINR  o1    VR    tail  tail  ${pfet_lv} ${dac_amp_pair}
XLD1  d1    d1    VSS   VSS   ${nfet_lv} ${dac_amp_load}
XLD2  o1    d1    VSS   VSS   ${nfet_lv} ${dac_amp_load}
* common-source output stage
XOUT  G     o1    VSS   VSS   ${nfet_lv} ${dac_amp_out}
XOLD  G     VP    VDDL  VDDL  ${pfet_lv} ${dac_amp_out_load}
* Miller compensation; the resistor turns the right-half-plane zero into a
* left-half-plane one below the output's pole
XCOMP o1    nz    ${mim} ${dac_compensation}
XNULL nz    G     VSS   ${res_poly} ${dac_nulling}
.ends dac_regulator
""",
    },
    "dac": {
        "sky130": """\
* dac: unit array, regulated cascode of the output, replica for the bias diode
.subckt dac OUT ${codes} VB VP VDDL VSS
XARRAY x     ${codes} VB xd VDDL VSS dac_array
XCAS   OUT   g     x     VSS   ${nfet_lv} ${dac_cascode}
XREG   x     g     VP    VDDL  VSS   dac_regulator
* VB is the reference input; the replica holds the diode's drain at VX
XREPC  VB    grep  xd    VSS   ${nfet_lv} ${dac_replica_cascode}
XREPR  xd    grep  VP    VDDL  VSS   dac_regulator
* clamp of IREF's node, off while the replica loop holds it
XCLAMP VB    VB    VDDL  VSS   ${nfet_lv} ${dac_clamp}
* standing bleed beside the units, through the LV cascode and the shield
${bleed}
.ends dac
""",
        "sg13g2": """\
* dac: unit array, regulated cascode of the output, replica for the bias diode
.subckt dac OUT ${codes} IREF VB VP VDDL VSS
XARRAY x     ${codes} VB xd VDDL VSS dac_array
XCAS   OUT   g     x     VSS   ${nfet_lv} ${dac_cascode}
XREG   x     g     vr    VP    VDDL  VSS   dac_regulator
* VB lies near VX here, so IREF enters a follower's gate a VGS above VB,
* which leaves the replica cascode its drain-source voltage
XREPC  IREF  grep  xd    VSS   ${nfet_lv} ${dac_replica_cascode}
XREPR  xd    grep  vr    VP    VDDL  VSS   dac_regulator
XFOL   VDDL  IREF  VB    VSS   ${nfet_lv} ${dac_follower}
XFOLS  VB    VB    VSS   VSS   ${nfet_lv} ${bias_sink}
* clamp of IREF's node, off while the replica loop holds it
XCLAMP IREF  IREF  VDDL  VSS   ${nfet_lv} ${dac_clamp}
* IREF's node is the dominant pole of the follower loop
XHOLD  IREF  VSS   ${mim} ${dac_reference_hold}
* VX reference shared by both regulators
XREFS  vr    VP    VDDL  VDDL  ${pfet_lv} ${bias_lv_pdiode} m=${reference_copies}
XREF   vr    vr    VSS   VSS   ${nfet_lv} ${dac_reference}
* standing bleed beside the units, through the LV cascode and the shield
${bleed}
.ends dac
""",
    },
    "stim_bias": """\
* stim_bias: unit copies of IREF for the LV PMOS, HV PMOS and HV NMOS lines
.subckt stim_bias VB VP VPH VNH ICB VDDL VDDH VSS
* LV PMOS line
XSLP  VP    VB    VSS   VSS   ${nfet_lv} ${bias_sink}
XLPD  VP    VP    VDDL  VDDL  ${pfet_lv} ${bias_lv_pdiode}
* HV PMOS line, its sink under an HV cascode
XSHP  shp   VB    VSS   VSS   ${nfet_lv} ${bias_sink}
XSHPC VPH   VDDL  shp   VSS   ${nfet_hv} ${bias_sink_cascode}
XHPD  VPH   VPH   VDDH  VDDH  ${pfet_hv} ${bias_hv_pdiode}
* HV NMOS line
XHPC  VNH   VPH   VDDH  VDDH  ${pfet_hv} ${bias_hv_pdiode}
XHND  VNH   VNH   VSS   VSS   ${nfet_hv} ${bias_hv_ndiode}
* sink of the mirror's cascode bias
XSCB  scb   VB    VSS   VSS   ${nfet_lv} ${bias_sink} m=${cascode_bias_copies}
XSCBC ICB   VDDL  scb   VSS   ${nfet_hv} ${bias_sink_cascode} m=${cascode_bias_copies}
.ends stim_bias
""",
    "mirror": """\
* mirror: 1:16 regulated-cascode mirror, shield cascode and VSH chain
.subckt mirror TOP OUT VPH VNH ICB VDDH VSS
* input unit, its cascode from the wide-swing bias, gate from the cascode's drain
XIN   nin   gate  VDDH  VDDH  ${pfet_hv} ${mirror_unit}
XINC  gate  ICB   nin   VDDH  ${pfet_hv} ${mirror_cascode}
XCB   ICB   ICB   VDDH  VDDH  ${pfet_hv} ${mirror_cascode_bias}
* output units and their cascodes
${outputs}
* OTA holding the outputs' drain at the input's, behind two followers
XFI   VDDH  nin   fin   VSS   ${nfet_hv} ${mirror_amp_follower}
XFIS  fin   VNH   VSS   VSS   ${nfet_hv} ${mirror_amp_follower_sink}
XFO   VDDH  nout  fout  VSS   ${nfet_hv} ${mirror_amp_follower}
XFOS  fout  VNH   VSS   VSS   ${nfet_hv} ${mirror_amp_follower_sink}
XPI   d1    fin   tail  VSS   ${nfet_hv} ${mirror_amp_pair}
XPO   vco   fout  tail  VSS   ${nfet_hv} ${mirror_amp_pair}
XLD1  d1    d1    VDDH  VDDH  ${pfet_hv} ${mirror_amp_load}
XLD2  vco   d1    VDDH  VDDH  ${pfet_hv} ${mirror_amp_load}
XTAIL tail  VNH   VSS   VSS   ${nfet_hv} ${mirror_amp_tail}
* shield cascode over the top of the LV stack
XSH   gate  vsh   TOP   VSS   ${nfet_hv} ${shield_device}
* VSH chain: HV diode, drain-source allowance, VX copy
XCHF  vsh   VPH   VDDH  VDDH  ${pfet_hv} ${bias_hv_pdiode} m=${chain_copies}
XCHH  vsh   vsh   cha   VSS   ${nfet_hv} ${shield_chain_hv}
XCHL  cha   cha   chb   VSS   ${nfet_lv} ${shield_chain_lv}
XCHV  chb   chb   VSS   VSS   ${nfet_lv} ${shield_chain_vx}
* overshoot capacitors on the gate and cascode lines
XHG   gate  VDDH  ${mim} ${mirror_hold_gate}
XHC   vco   VDDH  ${mim} ${mirror_hold_cascode}
.ends mirror
""",
    "shifter": """\
* shifter: VDDL logic to full VDDH swing, OUT in phase with IN
.subckt shifter IN OUT OUTB VDDL VDDH VSS
XINVN inb   IN    VSS   VSS   ${nfet_lv} ${shifter_inverter_n}
XINVP inb   IN    VDDL  VDDL  ${pfet_lv} ${shifter_inverter_p}
XDN   OUTB  IN    VSS   VSS   ${nfet_hv} ${shifter_pull_down}
XDP   OUT   inb   VSS   VSS   ${nfet_hv} ${shifter_pull_down}
XUN   OUTB  OUT   VDDH  VDDH  ${pfet_hv} ${shifter_pull_up}
XUP   OUT   OUTB  VDDH  VDDH  ${pfet_hv} ${shifter_pull_up}
XHO   OUT   VSS   ${mim} ${shifter_hold}
XHOB  OUTB  VSS   ${mim} ${shifter_hold}
.ends shifter
""",
    "bridge": """\
* bridge: H-bridge on the mirror output, dump path beside it
.subckt bridge M EA EB GPA GPB GNA GNB GDUMP VDDH VSS
* leg A and its mirror image, leg B
XPA   EA    GPA   M     VDDH  ${pfet_hv} ${bridge_top}
XNA   EA    GNA   VSS   VSS   ${nfet_hv} ${bridge_bottom}
XPB   EB    GPB   M     VDDH  ${pfet_hv} ${bridge_top}
XNB   EB    GNB   VSS   VSS   ${nfet_hv} ${bridge_bottom}
XHA   EA    VSS   ${mim} ${bridge_pin_hold}
XHB   EB    VSS   ${mim} ${bridge_pin_hold}
* dump switch into a diode near the electrode's full-scale voltage
XDUMP dump  GDUMP M     VDDH  ${pfet_hv} ${bridge_dump}
XDLD  dump  dump  VSS   VSS   ${nfet_hv} ${bridge_dump_load}
XHD   dump  VSS   ${mim} ${bridge_pin_hold}
.ends bridge
""",
    "stim_core": {
        "sky130": """\
* stim_core: DAC, bias tree, mirror, bridge and its level shifters
.subckt stim_core VDDL VDDH VSS IREF ${codes} PA PB NA NB DUMP EA EB
XBIAS IREF  vp    vph   vnh   icb   VDDL  VDDH  VSS   stim_bias
XDAC  top   ${codes} IREF vp VDDL VSS dac
XMIR  top   mout  vph   vnh   icb   VDDH  VSS   mirror
""" + CORE_SWITCHES,
        "sg13g2": """\
* stim_core: DAC, bias tree, mirror, bridge and its level shifters
.subckt stim_core VDDL VDDH VSS IREF ${codes} PA PB NA NB DUMP EA EB
XBIAS vb    vp    vph   vnh   icb   VDDL  VDDH  VSS   stim_bias
XDAC  top   ${codes} IREF vb vp VDDL VSS dac
XMIR  top   mout  vph   vnh   icb   VDDH  VSS   mirror
""" + CORE_SWITCHES,
    },
}

CELLS = tuple(TEMPLATES)

UNITS = 31
OUTPUTS = 16

# one device of the primitive sweep
DEVICE = """\
* ${cell}: one device of the primitive sweep
.subckt ${cell} D G S B
XM1 D G S B ${model} ${size}
.ends ${cell}
"""

# one common-centroid unit array in its guard ring
UNIT_ARRAY = """\
* ${cell}: ${model} units (${counts}) and ${dummies} dummies on B${left_out}
.subckt ${cell} ${ports}
${units}
.ends ${cell}
"""

# a ratioed current mirror, its input diode-connected
MIRROR = """\
* ${cell}: current mirror ${ratio}, ${model} units (${counts}) and ${dummies} dummies on B${left_out}
.subckt ${cell} IN OUT S B
${units}
.ends ${cell}
"""

# a differential pair over its tail source
DIFFPAIR = """\
* ${cell}: differential pair, ${model} units (${counts}) and ${dummies} dummies on B${left_out}
.subckt ${cell} DP DN INP INN VBN S B
${units}
.ends ${cell}
"""

# one MiM unit
MIM_UNIT = """\
* ${cell}: one ${model} plate of ${w} x ${l} um
.subckt ${cell} TOP BOT
XC1 TOP BOT ${model} ${size}
.ends ${cell}
"""

# a common-centroid MiM array in its guard ring
MIM_ARRAY = """\
* ${cell}: ${model} units (${counts}) and ${dummies} dummies on VSS${left_out}
.subckt ${cell} ${ports}
${units}
.ends ${cell}
"""

# drain, gate and source of each group
MIRROR_UNITS = {
    "a": ("IN",   "IN",  "S"),
    "b": ("OUT",  "IN",  "S"),
}
DIFFPAIR_UNITS = {
    "a": ("DP",   "INP", "TAIL"),
    "b": ("DN",   "INN", "TAIL"),
    "t": ("TAIL", "VBN", "S"),
}

# ============================================================================
# Filling
# ============================================================================


def size_text(kit, size):
    """Instance parameters in the form each kit's models and LVS take."""
    w, l, nf = size["w"], size["l"], size["nf"]
    # a MiM part's nf counts equal plates in parallel, a resistor's strips in series
    plate = size.get("role") == "mim"
    plates = f" m={nf}" if nf > 1 else ""
    if size.get("role") == "res_poly":
        if kit.name == "sg13g2":
            return f"w={w:g}u l={l:g}u b={nf - 1}"
        raise ValueError(f"no resistor form for kit {kit.name}")
    if kit.name == "sky130":
        return f"w={w:g} l={l:g}{plates}" if plate else f"w={w:g} l={l:g} nf={nf}"
    if kit.name == "sg13g2":
        return f"w={w:g}u l={l:g}u{plates}" if plate else f"w={w:g}u l={l:g}u ng={nf}"
    raise ValueError(f"no parameter form for kit {kit.name}")


def template(kit, cell):
    entry = TEMPLATES[cell]
    if isinstance(entry, dict):
        try:
            return entry[kit.name]
        except KeyError:
            raise ValueError(f"{cell}: no template for kit {kit.name}") from None
    return entry


def copies(currents, name):
    """Whole unit copies of IREF that a bias current takes."""
    try:
        count = currents[name] / currents["bias.unit"]
    except KeyError as error:
        raise ValueError(f"no current {error} in the sizing file") from None
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"{name} is {count:g} unit copies, not a whole number")
    return round(count)


def stack(name, drain, gate, source, model, size, count):
    """Equal devices in series, drain to source, bodies at VSS."""
    nodes = [drain] + [f"{name.lower()}{index}" for index in range(1, count)] + [source]
    return "\n".join(f"{name}{index + 1:<3d} {nodes[index]:<5s} {gate:<5s} {nodes[index + 1]:<5s} "
                     f"VSS   {model} {size}" for index in range(count))


def fillers(kit, parts, currents):
    """Values the templates take besides the device sizes."""
    codes = " ".join(f"T{index}" for index in range(UNITS))
    units = "\n".join(f"XU{index:<3d} OUT   T{index:<3d} VB    VDDL  VSS   dac_unit"
                      for index in range(UNITS))
    outputs = "\n".join(
        f"XO{index:<3d} nout  gate  VDDH  VDDH  ${{pfet_hv}} ${{mirror_unit}}\n"
        f"XOC{index:<2d} OUT   vco   nout  VDDH  ${{pfet_hv}} ${{mirror_cascode}}"
        for index in range(1, OUTPUTS + 1))
    bleed = parts["shield.bleed"] if "shield.bleed" in parts else None
    values = {"codes": codes, "units": units, "outputs": outputs,
              "cascode_bias_copies": copies(currents, "mirror.cascode_bias"),
              "chain_copies": copies(currents, "shield.chain")}
    if bleed:
        values["bleed"] = stack("XBL", "x", "VB", "VSS", kit.model("nfet_lv"),
                                size_text(kit, bleed), bleed.get("series", 1))
    if "dac.reference" in currents:
        values["reference_copies"] = copies(currents, "dac.reference")
    return values


def render(kit, cell, parts=None, currents=None):
    parts = parts if parts is not None else sizing.load(kit)
    currents = currents if currents is not None else sizing.currents(kit)
    values = {role: kit.model(role) for role in kit.devices}
    values.update({name.replace(".", "_"): size_text(kit, size)
                   for name, size in parts.items()})
    text = template(kit, cell)
    try:
        # the fillers hold placeholders of their own, so fill twice
        text = Template(text).safe_substitute(fillers(kit, parts, currents))
        body = Template(text).substitute(values)
    except KeyError as error:
        raise ValueError(f"{cell}: no value for {error} in the sizing file") from None
    generator = "mould_stim.netlist"
    return f"* generated by {generator} from design/{kit.name}/sizes.toml; do not edit\n{body}"


def render_device(kit, cell, role, size):
    body = Template(DEVICE).substitute(cell=cell, model=kit.model(role),
                                       size=size_text(kit, size))
    generator = "mould_stim.netlist"
    return f"* generated by {generator} from design/{kit.name}/sweep.toml; do not edit\n{body}"


def render_array(kit, cell, role, size, groups, dummies=True):
    """A unit array from its groups: each group's units in parallel, every dummy on B."""
    nets = {group: tuple(f"{terminal}{group.upper()}" for terminal in "DGS")
            for group in groups}
    ports = [item for group in groups for item in nets[group]]
    values = array_values(kit, role, size, groups, nets, dummies)
    body = Template(UNIT_ARRAY).substitute(cell=cell, ports=" ".join(ports + ["B"]), **values)
    generator = "mould_stim.netlist"
    return f"* generated by {generator} from mould_stim/arrays/unit.py; do not edit\n{body}"


def render_primitive(kit, cell, kind, role, size, options, dummies=True):
    """A current mirror (options: ratio) or differential pair (units, tail) as a unit array."""
    if kind == "mirror":
        ratio = options["ratio"]
        groups = dict(zip(MIRROR_UNITS, ratio))
        values = array_values(kit, role, size, groups, MIRROR_UNITS, dummies)
        body = Template(MIRROR).substitute(cell=cell, ratio=f"{ratio[0]}:{ratio[1]}", **values)
    elif kind == "diffpair":
        counts = (options["units"], options["units"], options["tail"])
        groups = dict(zip(DIFFPAIR_UNITS, counts))
        values = array_values(kit, role, size, groups, DIFFPAIR_UNITS, dummies)
        body = Template(DIFFPAIR).substitute(cell=cell, **values)
    else:
        raise ValueError(f"{cell}: no array template '{kind}'")
    generator = "mould_stim.netlist"
    return f"* generated by {generator} from mould_stim/arrays/primitives.py; do not edit\n{body}"


def array_values(kit, role, size, groups, nets, dummies):
    """Unit lines and title values of an array, each group's units on its nets.

    The counts are the common-centroid pattern's, padding included, and the
    dummies fill its own gaps and a ring one unit wide around it. With
    dummies false they are counted in the title but not listed.
    """
    pattern = centroid.pattern(list(groups.values()))
    spare = (pattern.rows + 2) * (pattern.columns + 2) - sum(pattern.placed)
    model = kit.model(role)
    text = size_text(kit, size)
    rows = []
    for group, count in zip(groups, pattern.placed):
        name = group.upper()
        rows += [[f"X{name}_{index}", *nets[group], "B"] for index in range(1, count + 1)]
    if dummies:
        rows += [[f"XDUMMY{index}", "B", "B", "B", "B"] for index in range(1, spare + 1)]
    counts = ", ".join(f"{group} {count}" for group, count in zip(groups, pattern.placed))
    return {"counts": counts, "model": model, "dummies": spare,
            "left_out": "" if dummies else ", not listed",
            "units": aligned(rows, f"{model} {text}")}


def aligned(rows, tail):
    """Instance lines with their nodes in columns, each ending in tail."""
    widths = [max(len(row[place]) for row in rows) + 1 for place in range(len(rows[0]))]
    return "\n".join("".join(f"{field:<{width}s}" for field, width in zip(row, widths)) + tail
                     for row in rows)


def render_mim(kit, cell, size, groups, dummies=True):
    """A MiM array: each group's units from its top plate to BOT, every dummy on VSS.

    With groups None, one unit between TOP and BOT.
    """
    if groups is None:
        body = Template(MIM_UNIT).substitute(
            cell=cell, model=kit.model("mim"), w=f"{size['w']:g}", l=f"{size['l']:g}",
            size=size_text(kit, {"role": "mim", "w": size["w"], "l": size["l"], "nf": 1}))
        generator = "mould_stim.netlist"
        return f"* generated by {generator} from mould_stim/arrays/mim.py; do not edit\n{body}"
    pattern = centroid.pattern(list(groups.values()))
    spare = (pattern.rows + 2) * (pattern.columns + 2) - sum(pattern.placed)
    model = kit.model("mim")
    text = size_text(kit, {"role": "mim", "w": size["w"], "l": size["l"], "nf": 1})
    rows = []
    for group, count in zip(groups, pattern.placed):
        name = group.upper()
        rows += [[f"X{name}_{index}", f"T{name}", "BOT"] for index in range(1, count + 1)]
    if dummies:
        rows += [[f"XDUMMY{index}", "VSS", "VSS"] for index in range(1, spare + 1)]
    counts = ", ".join(f"{group} {count}" for group, count in zip(groups, pattern.placed))
    ports = " ".join([f"T{group.upper()}" for group in groups] + ["BOT", "VSS"])
    body = Template(MIM_ARRAY).substitute(
        cell=cell, model=model, counts=counts, dummies=spare, ports=ports,
        left_out="" if dummies else ", not listed", units=aligned(rows, f"{model} {text}"))
    generator = "mould_stim.netlist"
    return f"* generated by {generator} from mould_stim/arrays/mim.py; do not edit\n{body}"


# ============================================================================
# CDL view
# ============================================================================

# The kit's KLayout LVS deck takes its transistors as M elements and its MiM
# plates as C elements; as X lines it reads them as unknown subcircuits. It
# extracts a poly resistor with two terminals, so the body node is dropped.
CDL_ELEMENTS = {"nfet_lv": "M", "pfet_lv": "M", "nfet_hv": "M", "pfet_hv": "M",
                "mim": "C", "res_poly": "R"}
TWO_TERMINALS = ("res_poly",)


def instance_model(fields):
    """The model or subcircuit of an instance line: the field before its parameters."""
    for index, field in enumerate(fields[1:], start=1):
        if "=" in field:
            return fields[index - 1] if index > 1 else None
    return fields[-1] if len(fields) > 1 else None


def cdl_body(kit, text):
    """A rendered netlist with the kit's devices as CDL elements."""
    elements = {kit.devices[role]: letter for role, letter in CDL_ELEMENTS.items()
                if role in kit.devices}
    two = {kit.devices[role] for role in TWO_TERMINALS if role in kit.devices}
    lines = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            model = instance_model(fields)
            if model is None:
                raise ValueError(f"no model on the instance line '{line}'")
            if model in two:
                at = fields.index(model)
                if at != 4:
                    raise ValueError(f"'{line}' is not a resistor with two ends and a body")
                line = " ".join([elements[model] + fields[0][1:]] + fields[1:3] + fields[4:])
            elif model in elements:
                line = elements[model] + line[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


def subcircuits(text):
    """Names of the subcircuits a netlist instantiates, in order of use."""
    names = []
    for line in text.splitlines():
        if line.startswith("X"):
            model = instance_model(line.split())
            if model not in names:
                names.append(model)
    return names


def cdl(kit, cell, rendered):
    """One self-contained CDL file: the cell after every subcircuit it uses."""
    bodies = {}

    def visit(name, path):
        if name in bodies:
            return
        if name in path:
            raise ValueError(f"{cell}: {name} instantiates itself")
        if name not in rendered:
            raise ValueError(f"{cell}: no netlist of the subcircuit {name}")
        body = cdl_body(kit, rendered[name])
        for child in subcircuits(body):
            visit(child, path + (name,))
        bodies[name] = "\n".join(line for line in body.splitlines()
                                 if not line.startswith("* generated by"))

    visit(cell, ())
    header = (f"* generated by mould_stim.netlist from design/{kit.name}; CDL view "
              f"for the kit's LVS deck; do not edit")
    return header + "\n" + "\n".join(bodies.values()) + "\n"


def render_routing(kit, cell):
    """A router test cell from its template beside the layout code."""
    source = test_cells.TEMPLATES / f"{cell}.spice"
    body = Template(source.read_text()).substitute(
        nfet_lv=kit.model("nfet_lv"), unit=size_text(kit, test_cells.UNIT))
    generator = "mould_stim.netlist"
    return (f"* generated by {generator} from mould_stim/blocks/{source.name}; "
            f"do not edit\n{body}")


def texts(kit, sweep=None, arrays=None, dummies=True, primitives=None, routing=None,
          capacitors=None):
    """Every block's netlist, one per device of the sweep (cell -> (role, size)),
    one per unit array (cell -> (role, size, groups)), one per mirror or
    pair (cell -> (kind, role, size, options)), one per router test cell
    named in routing and one per MiM array or unit (cell -> (size, groups),
    groups None for a unit), arrays with or without their dummies."""
    parts = sizing.load(kit)
    currents = sizing.currents(kit)
    rendered = {cell: render(kit, cell, parts, currents) for cell in CELLS}
    for cell, (role, size) in (sweep or {}).items():
        rendered[cell] = render_device(kit, cell, role, size)
    for cell, (role, size, groups) in (arrays or {}).items():
        rendered[cell] = render_array(kit, cell, role, size, groups, dummies)
    for cell, (kind, role, size, options) in (primitives or {}).items():
        rendered[cell] = render_primitive(kit, cell, kind, role, size, options, dummies)
    for cell in routing or ():
        rendered[cell] = render_routing(kit, cell)
    for cell, (size, groups) in (capacitors or {}).items():
        rendered[cell] = render_mim(kit, cell, size, groups, dummies)
    return rendered


def write_cdl(kit, folder, sweep=None, arrays=None, primitives=None, routing=None,
              capacitors=None):
    """A CDL file of every cell that write() gives a SPICE netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The deck drops a drawn dummy, every terminal on one net, from the
    # extracted netlist but keeps a listed one, so the arrays go without.
    rendered = texts(kit, sweep, arrays, dummies=False, primitives=primitives,
                     routing=routing, capacitors=capacitors)
    written = []
    for cell in rendered:
        target = folder / f"{cell}.cdl"
        target.write_text(cdl(kit, cell, rendered))
        written.append(target)
    return written


def write(kit, folder, sweep=None, arrays=None, primitives=None, routing=None,
          capacitors=None):
    """Every block's netlist, one per device of the sweep (cell -> (role, size)),
    one per unit array (cell -> (role, size, groups)) and one per mirror or
    pair (cell -> (kind, role, size, options))."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts(kit, sweep, arrays, primitives=primitives, routing=routing,
                            capacitors=capacitors).items():
        target = folder / f"{cell}.spice"
        target.write_text(text)
        written.append(target)
    return written
