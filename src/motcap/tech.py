"""SKY130 layers and the rule values that the generators draw to, in um."""

GRID = 0.005
DBU = 0.001

# LAYERS (GDS number, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)

LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# DIFFUSION AND TAP
DIFFTAP_SPACE = 0.27          # difftap.3
NWELL_NTAP_ENCLOSURE = 0.18   # difftap.10
IMPLANT_ENCLOSURE = 0.125     # nsd.5a, psd.5a
LVTN_GATE_ENCLOSURE = 0.18    # lvtn.4b

# POLY
POLY_ENDCAP = 0.13            # poly.8

# LICON
LICON_SIZE = 0.17             # licon.1
LICON_SPACE = 0.17            # licon.2
LICON_DIFF_END = 0.06         # licon.5c
LICON_POLY_ENCLOSURE = 0.05   # licon.8
LICON_POLY_END = 0.08         # licon.8a
LICON_GATE_SPACE = 0.055      # licon.11
NPC_LICON_ENCLOSURE = 0.1     # licon.15

# LOCAL INTERCONNECT
LI_WIDTH = 0.17               # li.1
LI_LICON_END = 0.08           # li.5
MCON_SIZE = 0.17              # ct.1
MCON_SPACE = 0.19             # ct.2

# METALS
MET1_WIDTH = 0.14             # m1.1
MET1_MCON_END = 0.06          # m1.5
VIA1_SIZE = 0.15              # via.1a
MET1_VIA1_END = 0.085         # via.5a
MET2_VIA1_END = 0.085         # m2.5
VIA2_SIZE = 0.2               # via2.1a
MET2_VIA2_END = 0.085         # via2.4a
MET2_VIA2_ENCLOSURE = 0.04    # via2.4
MET3_WIDTH = 0.3              # m3.1
MET3_SPACE = 0.3              # m3.2
MET3_VIA2_ENCLOSURE = 0.065   # m3.4
VIA3_SIZE = 0.2               # via3.1
VIA3_SPACE = 0.2              # via3.2
MET3_VIA3_ENCLOSURE = 0.06    # via3.4
MET3_VIA3_END = 0.09          # via3.5
MET4_WIDTH = 0.3              # m4.1
MET4_SPACE = 0.3              # m4.2
MET4_VIA3_ENCLOSURE = 0.065   # m4.3

# MIM CAPACITOR
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
CAPM_PLATE_SPACE = 1.2        # capm.2b, capm.2b_a: a bottom plate to other plates and to other met3
MET3_CAPM_ENCLOSURE = 0.14    # capm.3
CAPM_VIA3_ENCLOSURE = 0.14    # capm.4
VIA2_CAPM_SPACE = 0.14        # capm.8, Magic's 0.1 from its via2 contact
# Magic's capm.11 keeps other met3 1.34 um from the capm itself, the same edge as capm.2b_a.
CAPM_MET3_SPACE = round(CAPM_PLATE_SPACE + MET3_CAPM_ENCLOSURE, 3)
MIM_VIA3_PITCH = 0.56         # the top-plate contact pitch that the kit's cap_mim_m3_1 model assumes
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# DRAWING PITCHES
# Every stub and column sits on one of the vertical slots; tracks and buses are the horizontal grid.
STUB_WIDTH = round(VIA2_SIZE + 2 * MET3_VIA2_ENCLOSURE + 2 * GRID, 3)
SLOT_PITCH = 0.7              # stub and met3 space (0.64), rounded up
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
BUS_PITCH = 0.45
BUS_WIDTH = 0.3
GATE_BAR_PITCH = 0.6
SD_LENGTH = round(2 * LICON_GATE_SPACE + LICON_SIZE, 3)  # contacted diffusion shared by two gates
SD_END_LENGTH = round(LICON_GATE_SPACE + LICON_SIZE + LICON_DIFF_END, 3)
RING_TAP_WIDTH = 0.41
RING_CLEARANCE = 0.5          # from ring to anything it encloses

DEVICES = {
    "nfet_01v8": {"channel": "n", "lvt": False},
    "pfet_01v8": {"channel": "p", "lvt": False},
    "nfet_01v8_lvt": {"channel": "n", "lvt": True},
    "pfet_01v8_lvt": {"channel": "p", "lvt": True},
}
MIN_WIDTH = {"nfet_01v8": 0.42, "pfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8_lvt": 0.42}
MIN_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def snap(value):
    return round(value / GRID) * GRID
