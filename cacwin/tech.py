"""SKY130 layers, drawing rules and device limits"""

from __future__ import annotations

from dataclasses import dataclass

KIT = "sky130"

# Grid and units: every coordinate is an integer number of nanometres.
DBU_UM = 0.001
GRID = 5


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


DIFF = Layer("diff", 65, 20)
TAP = Layer("tap", 65, 44)
NWELL = Layer("nwell", 64, 20)
POLY = Layer("poly", 66, 20)
LICON = Layer("licon1", 66, 44)
LI = Layer("li1", 67, 20)
MCON = Layer("mcon", 67, 44)
MET1 = Layer("met1", 68, 20)
VIA1 = Layer("via", 68, 44)
MET2 = Layer("met2", 69, 20)
VIA2 = Layer("via2", 69, 44)
MET3 = Layer("met3", 70, 20)
VIA3 = Layer("via3", 70, 44)
MET4 = Layer("met4", 71, 20)
CAPM = Layer("capm", 89, 44)
HVI = Layer("hvi", 75, 20)
HVNTM = Layer("hvntm", 125, 20)
NSDM = Layer("nsdm", 93, 44)
PSDM = Layer("psdm", 94, 20)
NPC = Layer("npc", 95, 20)
BOUNDARY = Layer("prBoundary", 235, 4)

# Pin and label purposes of the routing layers
PIN_PURPOSE = 16
LABEL_PURPOSE = 5


@dataclass(frozen=True)
class Cut:
    """A contact or via: its square size, spacing and the enclosures that the layers below and above need."""

    layer: Layer
    size: int
    space: int
    below: Layer
    below_enclosure: int
    below_end: int
    above: Layer
    above_enclosure: int
    above_end: int


# Cuts between the routing layers (enclosure on all sides, and on the two ends of a line)
LICON_DIFF = Cut(LICON, 170, 170, DIFF, 40, 60, LI, 0, 80)
MCON_CUT = Cut(MCON, 170, 190, LI, 0, 0, MET1, 30, 60)
VIA1_CUT = Cut(VIA1, 150, 170, MET1, 55, 85, MET2, 55, 85)
VIA2_CUT = Cut(VIA2, 200, 200, MET2, 40, 85, MET3, 65, 65)
VIA3_CUT = Cut(VIA3, 200, 200, MET3, 60, 90, MET4, 65, 65)

# Spacings and least areas of the routing layers
SPACE = {LI: 170, MET1: 140, MET2: 140, MET3: 300, MET4: 300}
MIN_AREA = {LI: 56100, MET1: 83000, MET2: 67600, MET3: 240000, MET4: 240000}

# Thick-oxide diffusion and tap
MV_DIFF_SPACE = 300
MV_DIFF_TO_TAP = 270
MV_NDIFF_TO_PTAP = 370
NWELL_OVER_MV_DIFF = 330
TAP_WIDTH = 290
TAP_LICON_END = 120

# Latch-up: every diffusion within this distance of a tap of the other kind (LU.2, LU.3)
LATCH_UP_REACH = 15000

# Poly
POLY_SPACE = 210
POLY_TO_DIFF = 75
POLY_TO_TAP = 55
POLY_ENDCAP = 130
POLY_LICON_ENCLOSURE = 80
POLY_LICON_TO_DIFF = 235
NPC_LICON_ENCLOSURE = 100
NPC_SPACE = 270

# Implants and markers around diffusion, and their spacing where they are not merged
IMPLANT_ENCLOSURE = 125
HVI_ENCLOSURE = 185
HVNTM_ENCLOSURE = 185
IMPLANT_SPACE = 380
HVNTM_SPACE = 700

# MIM capacitor
CAPM_VIA3_ENCLOSURE = 140

# Thick-oxide devices, kit names and the range of the kit's models
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"
MOS_L_MIN_UM = 0.5
MOS_L_MAX_UM = 20.0
MOS_W_MIN_UM = 0.42
MOS_W_MAX_UM = 100.0
MIM_SIDE_MIN_UM = 1.0
MIM_SIDE_MAX_UM = 30.0
MIM_CAP_FF_UM2 = 2.0
MIM_EDGE_BIAS_UM = 0.15


def nm(um: float) -> int:
    """Round a length in micrometres to the manufacturing grid, in nanometres."""
    return int(round(um * 1000 / GRID)) * GRID


def um(value: int) -> float:
    return value / 1000
