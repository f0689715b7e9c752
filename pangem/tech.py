# ==================================================================
# tech.py  SKY130 layers and layout rule values
# ==================================================================
"""Layer numbers and the rule values that the primitives draw to.

Each value is in um and names the rule it comes from in the kit's Magic
technology file (libs.tech/magic/sky130A.tech) or KLayout deck
(libs.tech/klayout/drc/sky130A_mr.drc).  The rule name is the kit's.
"""

KIT = "sky130"
DBU = 0.001
GRID = 0.005

# ------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------

LAYERS = {
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "licon":       (66, 44),
    "npc":         (95, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "li":          (67, 20),
    "li_label":    (67, 5),
    "li_pin":      (67, 16),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1_label":  (68, 5),
    "met1_pin":    (68, 16),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2_label":  (69, 5),
    "met2_pin":    (69, 16),
    "boundary":    (235, 4),
}

# ------------------------------------------------------------------
# Diffusion and tap
# ------------------------------------------------------------------

FET_WIDTH           = 0.42    # difftap.2, transistor width
DIFFTAP_SPACE       = 0.27    # difftap.3

# ------------------------------------------------------------------
# Poly
# ------------------------------------------------------------------

POLY_WIDTH          = 0.15    # poly.1a, also the least gate length
POLY_SPACE          = 0.21    # poly.2
POLY_DIFF_SPACE     = 0.075   # poly.4
DIFF_GATE_OVERHANG  = 0.25    # poly.7
POLY_ENDCAP         = 0.13    # poly.8

# ------------------------------------------------------------------
# Local interconnect contact (licon) and nitride poly cut
# ------------------------------------------------------------------

LICON_SIZE          = 0.17    # licon.1
LICON_SPACE         = 0.17    # licon.2
DIFF_LICON_ENCL     = 0.04    # licon.5a
DIFF_LICON_ENCL_DIR = 0.06    # licon.5c, one direction
TAP_LICON_ENCL_DIR  = 0.12    # licon.7, one direction
POLY_LICON_ENCL     = 0.05    # licon.8
POLY_LICON_ENCL_DIR = 0.08    # licon.8a, one direction
LICON_GATE_SPACE    = 0.055   # licon.11
POLY_LICON_DIFF     = 0.19    # licon.14
NPC_LICON_ENCL      = 0.10    # licon.15
NPC_SPACE           = 0.27    # npc.2

# ------------------------------------------------------------------
# Implants
# ------------------------------------------------------------------

SDM_DIFF_ENCL       = 0.125   # nsd.5a, psd.5a

# ------------------------------------------------------------------
# li1
# ------------------------------------------------------------------

LI_WIDTH            = 0.17    # li.1
LI_SPACE            = 0.17    # li.3
LI_LICON_ENCL_DIR   = 0.08    # li.5, one direction

# ------------------------------------------------------------------
# mcon and met1
# ------------------------------------------------------------------

MCON_SIZE           = 0.17    # ct.1
MCON_SPACE          = 0.19    # ct.2
MET1_WIDTH          = 0.14    # m1.1
MET1_SPACE          = 0.14    # m1.2
MET1_MCON_ENCL      = 0.03    # m1.4
MET1_MCON_ENCL_DIR  = 0.06    # m1.5, one direction
MET1_AREA           = 0.083   # m1.6
MET1_WIDE_SPACE     = 0.28    # m1.3b, beside met1 wider than WIDE_METAL

# ------------------------------------------------------------------
# via and met2
# ------------------------------------------------------------------

VIA_SIZE            = 0.15    # via.1a
VIA_SPACE           = 0.17    # via.2
MET1_VIA_ENCL       = 0.055   # via.4a
MET1_VIA_ENCL_DIR   = 0.085   # via.5a, one direction
MET2_WIDTH          = 0.14    # m2.1
MET2_SPACE          = 0.14    # m2.2
MET2_WIDE_SPACE     = 0.28    # m2.3b, beside met2 wider than WIDE_METAL
MET2_VIA_ENCL       = 0.055   # m2.4
MET2_VIA_ENCL_DIR   = 0.085   # m2.5, one direction

WIDE_METAL          = 3.0     # m1.3b, m2.3b

# ------------------------------------------------------------------
# Resistance that Magic extracts (extract section of sky130A.tech)
# ------------------------------------------------------------------

POLY_SHEET          = 48.2    # ohm/sq, allpolynonres
LI_SHEET            = 12.8    # ohm/sq, allli
METAL_SHEET         = 0.125   # ohm/sq, met1 and met2
POLY_CONTACT        = 152.0   # ohm a cut, pc
DIFF_CONTACT        = 185.0   # ohm a cut, ndc
MCON_CUT            = 9.3     # ohm a cut, mcon
VIA_CUT             = 4.5     # ohm a cut, m2c

# ------------------------------------------------------------------
# Latch-up
# ------------------------------------------------------------------

TAP_DISTANCE        = 15.0    # LU.2, n-diffusion to p-tap


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"kit '{kit}' is not supported, only '{KIT}' is drawn here")
