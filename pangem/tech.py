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
    "nwell":       (64, 20),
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
    "via2":        (69, 44),
    "met3":        (70, 20),
    "met3_label":  (70, 5),
    "met3_pin":    (70, 16),
    "capm":        (89, 44),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "met4_label":  (71, 5),
    "met4_pin":    (71, 16),
    "polyres":     (66, 13),
    "rpm":         (86, 20),
    "pnpid":       (82, 44),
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
LICON_TAP_SPACE     = 0.235   # licon.9 with psd.5a, a poly licon to a p tap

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
# via2, met3, via3 and met4
# ------------------------------------------------------------------

VIA2_SIZE           = 0.20    # via2.1a
VIA2_SPACE          = 0.20    # via2.2
MET2_VIA2_ENCL      = 0.04    # via2.4
MET2_VIA2_ENCL_DIR  = 0.085   # via2.4a, one direction
MET3_WIDTH          = 0.30    # m3.1
MET3_SPACE          = 0.30    # m3.2
MET3_VIA2_ENCL      = 0.065   # m3.4
VIA3_SIZE           = 0.20    # via3.1
VIA3_SPACE          = 0.20    # via3.2
MET3_VIA3_ENCL      = 0.06    # via3.4
MET3_VIA3_ENCL_DIR  = 0.09    # via3.5, one direction
MET4_WIDTH          = 0.30    # m4.1
MET4_SPACE          = 0.30    # m4.2
MET4_VIA3_ENCL      = 0.065   # m4.3

# ------------------------------------------------------------------
# res_high_po (xhrpoly)
# ------------------------------------------------------------------

RES_WIDTHS          = (0.35, 0.69, 1.41, 2.85, 5.73)   # the widths that the kit models
RES_HEAD            = 2.16    # licon.1c + li.5, poly head beyond the body
RES_SLOT_WIDTH      = 0.19    # licon.1b
RES_SLOT_LENGTH     = 2.0     # licon.1c
RES_SLOT_SPACE      = 0.52    # licon.2b, at the count that the kit's generator keeps
RES_SLOT_ENCL       = 0.08    # licon.8a, poly around a slot
RES_SPACE           = 0.21    # poly.2 between resistors
RES_DIFF_SPACE      = 0.48    # poly.9, resistor poly to diffusion or tap
RPM_ENCL            = 0.20    # rpm.3, rpm around the resistor poly
NPC_RES_ENCL        = 0.10    # npc around the resistor poly, as the kit grows it
PSDM_RES_ENCL       = 0.20    # psdm around the resistor poly, with rpm

# ------------------------------------------------------------------
# cap_mim_m3_1 (capm)
# ------------------------------------------------------------------

CAPM_WIDTH          = 1.0     # capm.1
CAPM_SPACE          = 0.84    # capm.2a
CAPM_PLATE_SPACE    = 1.2     # capm.2b, bottom plate to bottom plate
MET3_CAPM_ENCL      = 0.14    # capm.3
CAPM_VIA3_ENCL      = 0.14    # capm.4
CAPM_VIA3_SPACE     = 0.14    # capm.5
CAPM_MET3_SPACE     = 1.34    # capm.11 in Magic's rules, unrelated met3 to capm
CAPM_VIA2_SPACE     = 0.10    # capm.8
MAX_CAPM_SIDE       = 100.0   # no real cell comes near this

# ------------------------------------------------------------------
# Resistance that Magic extracts (extract section of sky130A.tech)
# ------------------------------------------------------------------

POLY_SHEET          = 48.2    # ohm/sq, allpolynonres
LI_SHEET            = 12.8    # ohm/sq, allli
METAL_SHEET         = 0.125   # ohm/sq, met1 and met2
THICK_METAL_SHEET   = 0.047   # ohm/sq, met3 and met4
POLY_CONTACT        = 152.0   # ohm a cut, pc
DIFF_CONTACT        = 185.0   # ohm a cut, ndc
MCON_CUT            = 9.3     # ohm a cut, mcon
VIA_CUT             = 4.5     # ohm a cut, m2c

# ------------------------------------------------------------------
# pnp_05v5
# ------------------------------------------------------------------

PNP_EMITTERS        = (0.68, 3.40)   # the emitter squares that the kit models
PNPID_ENCL          = 0.50    # pnpid around each emitter, so that Magic reads one device a well region
NWELL_TAP_ENCL      = 0.18    # nwell.5 in Magic's rules, nwell around an n tap
NWELL_PDIFF_ENCL    = 0.18    # nwell around p diffusion
PSD_NWELL_SPACE     = 0.13    # p tap to nwell

# ------------------------------------------------------------------
# n-well
# ------------------------------------------------------------------

NWELL_WIDTH         = 0.84    # nwell.1
NWELL_SPACE         = 1.27    # nwell.2a
NDIFF_NWELL_SPACE   = 0.34    # difftap.9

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
