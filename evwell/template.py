import math
from dataclasses import dataclass

# KIT RULE VALUES (um), SG13G2 layout rules as the kit's KLayout deck states them
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 endcap over Cont
    "M1.d": 0.09,    # Metal1 area (um2)
    "V1.a": 0.19,    # Via1 size
    "V1.b": 0.22,    # Via1 space
    "V1.c1": 0.05,   # Metal1 endcap over Via1
    "M2.a": 0.20,    # Metal2 width
    "M2.c1": 0.05,   # Metal2 endcap over Via1
    "V2.a": 0.19,    # Via2 size
    "V2.b": 0.22,    # Via2 space
    "V2.c1": 0.05,   # Metal2 endcap over Via2
    "NW.e": 0.24,    # NWell enclosure of ntap
    "NW.f": 0.24,    # NWell space to ptap
    "pSD.b": 0.31,   # pSD space or notch
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
    "LU.d": 6.00,    # tie Activ beyond a contact
}

GRID = 0.005
FINGER_GRID = 0.01   # Magic's device generator draws each finger's width on this grid
TRACK = 0.42        # Metal1 track pitch
SITE_WIDTH = 0.48
RAIL_WIDTH = 0.44   # the kit's rail, so abutted rows share one rail
RING_WIDTH = 0.30   # ring Activ, a contact with Cnt.c on both sides
NMOS_BAND = 0.74    # widest NMOS finger, the kit inverter's
PMOS_BAND = 1.12    # widest PMOS finger
LEAST_FINGER = RULES["Act.a"]
VNW_WIDTH = 0.30
CONTACT_PITCH = 0.36
VIA_PITCH = 0.48
SLOT_PITCH = 4.80   # reserved ring contact every ten sites, well inside LU.d

# MAGIC DEVICE GEOMETRY, gate pad of sg13_lv_nmos and sg13_lv_pmos
# The generator puts the gate Cont at Cnt.e from the Activ and covers it with Metal1 of exactly the
# Cont size, so the pad Metal1 band is the Cont band.
PAD_HEIGHT = RULES["Cnt.a"]
PAD_WIDTH = 0.26
SOURCE_DRAIN = 0.34  # Activ from gate edge to device edge, one Cont wide


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


@dataclass(frozen=True)
class Band:
    bottom: float
    top: float

    @property
    def middle(self):
        return snap((self.bottom + self.top) / 2)

    @property
    def height(self):
        return round(self.top - self.bottom, 4)


@dataclass(frozen=True)
class Stack:
    tracks: int
    vss_rail: Band
    ptap_low: Band
    nmos: Band
    npad: Band
    ptap_high: Band
    nwell_bottom: float
    ntap_low: Band
    vnw: Band
    ppad: Band
    pmos: Band
    ntap_high: Band
    vdd_rail: Band

    @property
    def height(self):
        return round(self.tracks * TRACK, 4)


def ring_metal(side):
    """Metal1 over a ring side's contact row: the contact band with the endcap on both sides."""
    cont = contact_band(side)
    return Band(snap(cont.bottom - RULES["M1.c1"]), snap(cont.top + RULES["M1.c1"]))


def contact_band(side):
    half = RULES["Cnt.a"] / 2
    return Band(snap(side.middle - half), snap(side.middle + half))


def derive(rules=RULES, nmos_band=NMOS_BAND, pmos_band=PMOS_BAND):
    """The least stack that the rules allow, from the bottom edge upwards."""
    r = rules
    half_ring = RING_WIDTH / 2
    ptap_low = Band(-half_ring, half_ring)

    # NMOS gate at pSD.j from the ring's pSD
    nmos_bottom = up(ptap_low.top + r["pSD.c1"] + r["pSD.j"])
    nmos = Band(nmos_bottom, snap(nmos_bottom + nmos_band))
    npad = Band(up(nmos.top + r["Cnt.e"]), up(nmos.top + r["Cnt.e"] + PAD_HEIGHT))

    # upper ptap side: clear of the gate poly, the pad metal and the NMOS gate
    poly_top = npad.top + r["Cnt.d"]
    ring_metal_inset = (RING_WIDTH - r["Cnt.a"]) / 2 - r["M1.c1"]
    ptap_high_bottom = up(max(poly_top + r["Gat.d"],
                              npad.top + r["M1.b"] - ring_metal_inset,
                              nmos.top + r["pSD.j"] + r["pSD.c1"]))
    ptap_high = Band(ptap_high_bottom, snap(ptap_high_bottom + RING_WIDTH))

    nwell_bottom = up(ptap_high.top + r["NW.f"])
    ntap_low = Band(up(nwell_bottom + r["NW.e"]), up(nwell_bottom + r["NW.e"] + RING_WIDTH))
    vnw = Band(ntap_low.middle - VNW_WIDTH / 2, ntap_low.middle + VNW_WIDTH / 2)

    # PMOS pad clear of the lower ntap side's metal and Activ
    ppad_bottom = up(max(ring_metal(ntap_low).top + r["M1.b"],
                         ntap_low.top + r["Gat.d"] + r["Cnt.d"]))
    ppad = Band(ppad_bottom, snap(ppad_bottom + PAD_HEIGHT))
    pmos = Band(up(ppad.top + r["Cnt.e"]), up(ppad.top + r["Cnt.e"] + pmos_band))

    # upper ntap side beyond the PMOS gate's pSD and at Act.b
    ntap_high_bottom = up(max(pmos.top + r["pSD.i"] + r["pSD.d1"], pmos.top + r["Act.b"]))
    ntap_high = Band(ntap_high_bottom, snap(ntap_high_bottom + RING_WIDTH))

    # VDD rail centred on the top edge, M1.b clear of the upper ntap side's metal
    least_top = ring_metal(ntap_high).top + r["M1.b"] + RAIL_WIDTH / 2
    tracks = math.ceil(least_top / TRACK - 1e-9)
    height = round(tracks * TRACK, 4)
    return Stack(tracks=tracks,
                 vss_rail=Band(-RAIL_WIDTH / 2, RAIL_WIDTH / 2),
                 ptap_low=ptap_low, nmos=nmos, npad=npad, ptap_high=ptap_high,
                 nwell_bottom=nwell_bottom, ntap_low=ntap_low, vnw=vnw, ppad=ppad, pmos=pmos,
                 ntap_high=ntap_high,
                 vdd_rail=Band(snap(height - RAIL_WIDTH / 2), snap(height + RAIL_WIDTH / 2)))


def violations(stack, rules=RULES):
    """Every vertical rule that a stack breaks, as 'rule: what' lines."""
    r, s, found = rules, stack, []

    def need(rule, space, least):
        if space < least - 1e-9:
            found.append(f"{rule}: {space:.3f} < {least:.3f}")

    need("pSD.j", s.nmos.bottom - (s.ptap_low.top + r["pSD.c1"]), r["pSD.j"])
    need("pSD.j", (s.ptap_high.bottom - r["pSD.c1"]) - s.nmos.top, r["pSD.j"])
    need("Cnt.e", s.npad.bottom - s.nmos.top, r["Cnt.e"])
    need("Gat.d", s.ptap_high.bottom - (s.npad.top + r["Cnt.d"]), r["Gat.d"])
    need("M1.b", ring_metal(s.ptap_high).bottom - s.npad.top, r["M1.b"])
    need("NW.f", s.nwell_bottom - s.ptap_high.top, r["NW.f"])
    need("NW.e", s.ntap_low.bottom - s.nwell_bottom, r["NW.e"])
    need("M1.b", s.ppad.bottom - ring_metal(s.ntap_low).top, r["M1.b"])
    need("Gat.d", (s.ppad.bottom - r["Cnt.d"]) - s.ntap_low.top, r["Gat.d"])
    need("Cnt.e", s.pmos.bottom - s.ppad.top, r["Cnt.e"])
    need("Act.b", s.ntap_high.bottom - s.pmos.top, r["Act.b"])
    need("pSD.d1", s.ntap_high.bottom - (s.pmos.top + r["pSD.i"]), r["pSD.d1"])
    need("M1.b", s.vdd_rail.bottom - ring_metal(s.ntap_high).top, r["M1.b"])
    need("M2.a", s.vnw.height, r["M2.a"])
    need("Act.a", s.nmos.height, r["Act.a"])
    need("Cnt.c", (s.ptap_high.height - r["Cnt.a"]) / 2, r["Cnt.c"])
    return found


STACK = derive()
HEIGHT = STACK.height
TRACKS = STACK.tracks

# HORIZONTAL RULES
# Ring sides straddle the left and right cell edges and merge with the neighbour's. Devices keep
# clear of the ring's pSD and Activ, and signal Metal1 keeps M1.b from the ring's Metal1.
EDGE_RING_HALF = RING_WIDTH / 2
EDGE_METAL_HALF = snap(RULES["Cnt.a"] / 2 + RULES["M1.c1"])
NMOS_EDGE = snap(max(EDGE_RING_HALF + RULES["pSD.c1"] + RULES["pSD.d"], EDGE_RING_HALF + RULES["Act.b"]))
PMOS_EDGE = snap(EDGE_RING_HALF + RULES["Act.b"])
GATE_EDGE = snap(EDGE_RING_HALF + RULES["pSD.c1"] + RULES["pSD.j"])
METAL_EDGE = snap(EDGE_METAL_HALF + RULES["M1.b"])

# NWell runs past the top edge so that rows flipped about VDD share one well
NWELL_TOP = snap(HEIGHT + RULES["NW.e"])
NWELL_SIDE = snap(EDGE_RING_HALF + RULES["NW.e"])

# VNW window around VDD, power-up included
VNW_WINDOW = 0.3


def width(sites):
    return round(sites * SITE_WIDTH, 4)
